// ==============================================================================
// lpf_model.sv  Real-number model of the tuned Gm-C filter
// ==============================================================================

`timescale 1ns/1ps

module lpf_model #(
  parameter real STEP_NS = 2.0
) (
  input  logic ph1_start,
  input  logic ph1_end,
  input  logic ph2,
  input  logic ph3,
  input  logic pre,
  input  real  vin,
  output real  vout,
  output real  vtune
);

  localparam int TableMax  = 128;
  localparam int TableVt   = 0;
  localparam int TableG1   = 1;
  localparam int TableG    = 2;
  localparam int TableGrep = 3;

  // ---- Parameters --------------------------------------------------------------
  // Defaults are the model bench's figures at tt (blocks as schematics, the drawn
  // array extracted). A file named by +lpf_params=FILE overrides them.
  real c1     = 23.54e-12;   // node capacitances, differential, at 500 kHz (F)
  real c2     = 16.37e-12;
  real c3     = 23.64e-12;
  real go1    = 0.617e-6;    // node conductances less the terminating unit (S)
  real go2    = 0.079e-6;
  real go3    = 0.342e-6;
  real g3     = -1.346e-6;   // cubic term of a plain unit (A/V^3)
  real g3_1   = -1.449e-6;   // cubic term of a Gm1 unit
  real cff    = 0.209e-12;   // input-to-output feedthrough of a plain unit (F)
  real cff_1  = 0.227e-12;   // of a Gm1 unit
  real ib1    = 41.26e-6;    // replica reference current (A)
  real ib2    = 3.440e-6;    // timing current, each side (A)
  real c_t    = 6.650e-12;   // timing capacitor, each side (F)
  real c_h    = 1.394e-12;   // hold capacitor with the replica gate, each side
  real c_i    = 6.045e-12;   // integrator capacitor
  real rz     = 8.0e3;       // drawn values, not extracted (Ohm, F)
  real r_lag1 = 840.0e3;
  real r_lag2 = 210.0e3;
  real c_lag  = 6.03e-12;
  real vcm    = 1.601;       // common-mode reference (V)
  real vtune0 = 0.9485;      // preset of vtune

  // G against vtune, piecewise linear between the sweep points (A/V)
  int  tab_points = 14;
  real tab_vt   [TableMax];
  real tab_g1   [TableMax];
  real tab_g    [TableMax];
  real tab_grep [TableMax];

  real vt_default   [14] = '{0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15,
                             1.25, 1.35, 1.45, 1.55, 1.65, 1.75, 1.85};
  real g1_default   [14] = '{0.985e-6, 5.267e-6, 15.18e-6, 29.70e-6, 45.74e-6, 62.21e-6, 78.84e-6,
                             95.28e-6, 110.6e-6, 123.3e-6, 132.3e-6, 137.7e-6, 140.7e-6, 142.3e-6};
  real g_default    [14] = '{0.918e-6, 4.903e-6, 14.13e-6, 27.64e-6, 42.58e-6, 57.91e-6, 73.41e-6,
                             88.74e-6, 103.0e-6, 114.9e-6, 123.3e-6, 128.4e-6, 131.2e-6, 132.6e-6};
  real grep_default [14] = '{1.861e-6, 9.823e-6, 28.19e-6, 55.03e-6, 84.75e-6, 115.3e-6, 145.8e-6,
                             175.3e-6, 201.9e-6, 223.7e-6, 239.8e-6, 250.8e-6, 257.5e-6, 261.4e-6};

  initial begin : defaults
    for (int k = 0; k < 14; k++) begin
      tab_vt[k]   = vt_default[k];
      tab_g1[k]   = g1_default[k];
      tab_g[k]    = g_default[k];
      tab_grep[k] = grep_default[k];
    end
    load_parameters();
  end

  // ---- Parameter file ----------------------------------------------------------
  task automatic load_parameters();
    string path;
    string name;
    real   value;
    int    fd;
    int    index;
    int    points;

    if (!$value$plusargs("lpf_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lpf_model: cannot open %s", path);
    points = -1;
    while (!$feof(fd)) begin
      if ($fscanf(fd, "%s %f\n", name, value) != 2)
        $fatal(1, "lpf_model: %s: line not of the form 'name value'", path);
      if ($sscanf(name, "tab_vt_%d", index) == 1)        set_entry(TableVt, index, value, name);
      else if ($sscanf(name, "tab_g1_%d", index) == 1)   set_entry(TableG1, index, value, name);
      else if ($sscanf(name, "tab_grep_%d", index) == 1) set_entry(TableGrep, index, value, name);
      else if ($sscanf(name, "tab_g_%d", index) == 1)    set_entry(TableG, index, value, name);
      else if (name == "c1")         c1 = value;
      else if (name == "c2")         c2 = value;
      else if (name == "c3")         c3 = value;
      else if (name == "go1")        go1 = value;
      else if (name == "go2")        go2 = value;
      else if (name == "go3")        go3 = value;
      else if (name == "g3")         g3 = value;
      else if (name == "g3_1")       g3_1 = value;
      else if (name == "cff")        cff = value;
      else if (name == "cff_1")      cff_1 = value;
      else if (name == "ib1")        ib1 = value;
      else if (name == "ib2")        ib2 = value;
      else if (name == "c_t")        c_t = value;
      else if (name == "c_h")        c_h = value;
      else if (name == "c_i")        c_i = value;
      else if (name == "rz")         rz = value;
      else if (name == "r_lag1")     r_lag1 = value;
      else if (name == "r_lag2")     r_lag2 = value;
      else if (name == "c_lag")      c_lag = value;
      else if (name == "vcm")        vcm = value;
      else if (name == "vtune0")     vtune0 = value;
      else if (name == "tab_points") points = int'(value);
      else $fatal(1, "lpf_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    if (points >= 0) begin
      if (points < 2 || points > TableMax)
        $fatal(1, "lpf_model: %s: tab_points %0d outside 2 to %0d", path, points, TableMax);
      tab_points = points;
    end
    for (int k = 1; k < tab_points; k++)
      if (tab_vt[k] <= tab_vt[k-1])
        $fatal(1, "lpf_model: %s: tab_vt does not rise at point %0d", path, k);
  endtask

  task automatic set_entry(input int kind, input int index, input real value, input string name);
    if (index < 0 || index >= TableMax) $fatal(1, "lpf_model: index of %s out of range", name);
    case (kind)
      TableVt:   tab_vt[index]   = value;
      TableG1:   tab_g1[index]   = value;
      TableG:    tab_g[index]    = value;
      TableGrep: tab_grep[index] = value;
    endcase
  endtask

  // ---- Unit equations ------------------------------------------------------------
  function automatic real entry(input int kind, input int index);
    case (kind)
      TableG1: return tab_g1[index];
      TableG:  return tab_g[index];
      default: return tab_grep[index];
    endcase
  endfunction

  function automatic real lookup(input int kind, input real vt);
    int k;
    if (vt <= tab_vt[0]) return entry(kind, 0);
    if (vt >= tab_vt[tab_points-1]) return entry(kind, tab_points - 1);
    k = 1;
    while (tab_vt[k] < vt) k++;
    return entry(kind, k - 1) + (entry(kind, k) - entry(kind, k - 1))
           * (vt - tab_vt[k-1]) / (tab_vt[k] - tab_vt[k-1]);
  endfunction

  function automatic real unit_current(input real gain, input real cubic, input real v);
    return gain * v + cubic * v * v * v;
  endfunction

  // ---- Tuning master -------------------------------------------------------------
  // v_t and v_h are the differential voltages of the timing and hold pairs, v_ci
  // the voltage across C_I and v_lag the lag capacitor of the follower gate.
  real v_t   = 0.0;
  real v_h   = 0.0;
  real v_ci  = 0.0;
  real v_lag = 0.0;
  real v_gate;
  real error;
  real t_set;
  logic ph1 = 1'b0;

  // ph1 stands for the vdda latch, set by ph1_start and cleared by ph1_end, so
  // C_T charges for exactly the window that the logic makes.
  always @(posedge ph1_start) begin
    ph1   = 1'b1;
    t_set = $realtime;
  end

  always @(posedge ph1_end) begin
    if (ph1) v_t = v_t + 2.0 * ib2 * ($realtime - t_set) * 1.0e-9 / c_t;
    ph1 = 1'b0;
  end

  always @(posedge ph3) v_t = 0.0;

  always @(posedge ph2) begin
    v_h = (c_t * v_t + c_h * v_h) / (c_t + c_h);
    v_t = v_h;
  end

  // ---- Ladder --------------------------------------------------------------------
  // A unit's current is G v + g3 v^3 less the feedthrough cff dv/dt of its
  // input. Gm4 and Gm5 are two units each. c1 and c3 already hold the
  // feedthrough of their terminating unit, so the node equations read
  // M dv/dt = i(v) + b dvin/dt with
  //   M = [c1 2cff 0; -cff c2 0; 0 2cff c3] and b = [3 cff_1; 0; 0].
  // The states are the charges q = M v - b vin, which stay smooth across a step
  // of vin.
  real q1 = 0.0;
  real q2 = 0.0;
  real q3 = 0.0;
  real v1 = 0.0;
  real v2 = 0.0;
  real v3 = 0.0;
  real g1_now;
  real g_now;

  function automatic real current1(input real x1, input real x2, input real u);
    return -3.0 * unit_current(g1_now, g3_1, u) - unit_current(g_now, g3, x1)
           + 2.0 * unit_current(g_now, g3, x2) - go1 * x1;
  endfunction

  function automatic real current2(input real x1, input real x2);
    return -unit_current(g_now, g3, x1) - go2 * x2;
  endfunction

  function automatic real current3(input real x2, input real x3);
    return 2.0 * unit_current(g_now, g3, x2) - unit_current(g_now, g3, x3) - go3 * x3;
  endfunction

  task automatic node_voltages(input real x1, input real x2, input real x3, input real u,
                               output real y1, output real y2, output real y3);
    real charge1;
    real det;
    charge1 = x1 + 3.0 * cff_1 * u;
    det     = c1 * c2 + 2.0 * cff * cff;
    y1 = (c2 * charge1 - 2.0 * cff * x2) / det;
    y2 = (cff * charge1 + c1 * x2) / det;
    y3 = (x3 - 2.0 * cff * y2) / c3;
  endtask

  // ---- Time step -----------------------------------------------------------------
  // Heun's method for the ladder. The master is one step behind the ladder,
  // which is far below its own time constants.
  initial begin
    vtune = 0.0;
    vout  = 0.0;
  end

  always #(STEP_NS) begin : step
    real dt;
    real k1 [3];
    real k2 [3];
    real p1, p2, p3;
    real w1, w2, w3;
    dt = STEP_NS * 1.0e-9;

    if (pre) begin
      v_ci  = vcm - vtune0;
      v_lag = vtune0;
      vtune = vtune0;
      error = 0.0;
    end else begin
      v_gate = v_lag + (vtune - v_lag) * r_lag2 / (r_lag1 + r_lag2);
      error  = lookup(TableGrep, v_gate) * v_h - ib1;
      v_ci   = v_ci + dt * error / c_i;
      vtune  = vcm - rz * error - v_ci;
      v_lag  = v_lag + dt * (vtune - v_lag) / ((r_lag1 + r_lag2) * c_lag);
    end
    v_gate = v_lag + (vtune - v_lag) * r_lag2 / (r_lag1 + r_lag2);
    g1_now = lookup(TableG1, v_gate);
    g_now  = lookup(TableG, v_gate);

    node_voltages(q1, q2, q3, vin, v1, v2, v3);
    k1[0] = current1(v1, v2, vin);
    k1[1] = current2(v1, v2);
    k1[2] = current3(v2, v3);
    p1 = q1 + dt * k1[0];
    p2 = q2 + dt * k1[1];
    p3 = q3 + dt * k1[2];
    node_voltages(p1, p2, p3, vin, w1, w2, w3);
    k2[0] = current1(w1, w2, vin);
    k2[1] = current2(w1, w2);
    k2[2] = current3(w2, w3);
    q1 = q1 + 0.5 * dt * (k1[0] + k2[0]);
    q2 = q2 + 0.5 * dt * (k1[1] + k2[1]);
    q3 = q3 + 0.5 * dt * (k1[2] + k2[2]);
    node_voltages(q1, q2, q3, vin, v1, v2, v3);
    vout = v3;
  end

endmodule
