// ==============================================================================
// logic_tb.sv  Self-checking bench of the phase logic and model
// ==============================================================================

`timescale 1ns/1ps

module logic_tb;

  // ---- Settings ----------------------------------------------------------------
  localparam real Period      = 500.0;       // ns
  localparam real MinGap      = 20.0;        // ns
  localparam real WindowTol   = 1.0;         // ns
  localparam int  CycleClocks = 4;
  localparam int  ReadyClocks = 128;
  localparam int  SyncClocks  = 2;
  localparam int  PreShares   = 4;
  localparam int  StartClocks = 8;
  localparam real SettleAt    = 118_000.0;   // ns after release
  localparam real SettleSpan  = 10_000.0;    // ns
  localparam real DriftMax    = 0.1;         // %

  // The span of vtune over which the model's G is tabulated.
  localparam real VtuneMin    = 0.55;        // V
  localparam real VtuneMax    = 1.85;        // V

  // Both releases and the second assertion sit between clock edges, and the
  // assertion falls inside a ph1 window.
  localparam real Release1 = 2_100.0;
  localparam real Reset2   = 130_100.0;
  localparam real Release2 = 133_100.0;
  localparam real RunEnd   = 263_100.0;

  // Releases of rst_n against a rising clock edge: well before, a little
  // before, coincident, a little after and well after.
  real release_offset [5] = '{-100.0, -0.1, 0.0, 0.1, 100.0};   // ns

  // Outputs that change at one instant are read this long after it.
  localparam real Settle = 0.001;   // ns

  // ---- Design and model --------------------------------------------------------
  logic clk = 1'b0;
  logic rst_n;
  wire  ph1_start, ph1_end, ph2, ph3, pre, tune_ready;
  real  vin = 0.0;
  real  vout, vtune;

  lpf_phases dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .ph1_start  (ph1_start),
    .ph1_end    (ph1_end),
    .ph2_logic  (ph2),
    .ph3_logic  (ph3),
    .pre_logic  (pre),
    .tune_ready (tune_ready)
  );

  lpf_model model (
    .ph1_start (ph1_start),
    .ph1_end   (ph1_end),
    .ph2       (ph2),
    .ph3       (ph3),
    .pre       (pre),
    .vin       (vin),
    .vout      (vout),
    .vtune     (vtune)
  );

  always #(Period / 2.0) clk = ~clk;

  // A nonblocking start gives the flip-flops a negedge of rst_n at time 0.
  // A declared initial value would leave them unreset until the first clock.
  initial rst_n <= 1'b0;

  // ---- ph1 window latch --------------------------------------------------------
  // Clear wins while both inputs are high, as in the NOR latch of phase_drv,
  // so the window is held low under reset.
  logic ph1 = 1'b0;

  always @(ph1_start or ph1_end)
    if (ph1_end !== 1'b0)        ph1 = 1'b0;
    else if (ph1_start === 1'b1) ph1 = 1'b1;

  wire [2:0] phase = {ph3, ph2, ph1};

  // ---- Failure log -------------------------------------------------------------
  int failures = 0;

  task automatic fail(input string check, input string detail);
    failures++;
    $display("FAIL %-10s at %12.3f ns  %s", check, $realtime, detail);
  endtask

  function automatic string phase_name(input int k);
    case (k)
      0:       return "ph1";
      1:       return "ph2";
      default: return "ph3";
    endcase
  endfunction

  // ---- Sequence state ----------------------------------------------------------
  // Cleared at every reset assertion, so each release starts a fresh sequence.
  int  clocks;
  int  pulses [3];
  real rise_at [3];
  real fall_at [3];
  bit  ph3_since_ph1, ph1_since_ph2, ph2_since_ph3;
  int  ph2_after_ph1;
  int  pre_clock, ready_clock;
  real pre_fall_at;

  real gap_min    = 1.0e9;
  real pre_gap    = 1.0e9;
  real window_min = 1.0e9;
  real window_max = 0.0;

  task automatic clear_sequence();
    clocks        = 0;
    ph3_since_ph1 = 1'b0;
    ph1_since_ph2 = 1'b0;
    ph2_since_ph3 = 1'b0;
    ph2_after_ph1 = 0;
    pre_clock     = -1;
    ready_clock   = -1;
    pre_fall_at   = -1.0;
    for (int k = 0; k < 3; k++) begin
      pulses[k]  = 0;
      rise_at[k] = -1.0;
      fall_at[k] = -1.0;
    end
  endtask

  initial clear_sequence();

  always @(negedge rst_n) begin
    clear_sequence();
    #10;
    if (phase !== 3'b000)   fail("reset", $sformatf("phases %b under reset", phase));
    if (pre !== 1'b1)       fail("reset", "pre low under reset");
    if (tune_ready !== 1'b0) fail("reset", "tune_ready high under reset");
  end

  // ---- Phase edges -------------------------------------------------------------
  task automatic phase_rise(input int k);
    real last_fall;
    real gap;

    if (rst_n !== 1'b1) begin
      fail("reset", {phase_name(k), " rose under reset"});
      return;
    end

    // overlap and gap, pre's fall counted as a phase's
    last_fall = -1.0;
    for (int j = 0; j < 3; j++)
      if (j != k) begin
        if (phase[j] !== 1'b0)
          fail("overlap", {phase_name(k), " rose while ", phase_name(j), " high"});
        if (fall_at[j] > last_fall) last_fall = fall_at[j];
      end
    if (pre_fall_at >= last_fall && pre_fall_at >= 0.0) begin
      last_fall = pre_fall_at;
      if ($realtime - pre_fall_at < pre_gap) pre_gap = $realtime - pre_fall_at;
    end
    if (last_fall >= 0.0) begin
      gap = $realtime - last_fall;
      if (gap < gap_min) gap_min = gap;
      if (gap < MinGap)
        fail("gap", $sformatf("%s rose %.3f ns after the last phase or pre fell", phase_name(k), gap));
    end

    // order ph3, ph1, ph2
    case (k)
      0: begin
        if (!ph3_since_ph1) fail("order", "ph1 without a ph3 before it");
        ph3_since_ph1 = 1'b0;
        ph1_since_ph2 = 1'b1;
      end
      1: begin
        if (!ph1_since_ph2) fail("order", "ph2 without a ph1 before it");
        ph1_since_ph2 = 1'b0;
        ph2_since_ph3 = 1'b1;
      end
      default: begin
        if (pulses[2] > 0 && !ph2_since_ph3) fail("order", "ph3 without a ph2 before it");
        ph2_since_ph3 = 1'b0;
        ph3_since_ph1 = 1'b1;
      end
    endcase

    // tuning cycle
    if (pulses[k] > 0 && (($realtime - rise_at[k]) - CycleClocks * Period > WindowTol ||
                          CycleClocks * Period - ($realtime - rise_at[k]) > WindowTol))
      fail("cycle", $sformatf("%s again after %.3f ns", phase_name(k), $realtime - rise_at[k]));

    rise_at[k] = $realtime;
    pulses[k]++;
  endtask

  task automatic phase_fall(input int k);
    real width;

    // A pulse cut short by reset is expected.
    if (rst_n !== 1'b1) return;

    fall_at[k] = $realtime;

    if (k == 0) begin
      width = $realtime - rise_at[0];
      if (width < window_min) window_min = width;
      if (width > window_max) window_max = width;
      if (width - Period > WindowTol || Period - width > WindowTol)
        fail("window", $sformatf("ph1 lasted %.3f ns", width));
    end

    if (k == 1 && ph2_since_ph3 && pulses[0] > 0) ph2_after_ph1++;
  endtask

  always @(posedge phase[0]) phase_rise(0);
  always @(posedge phase[1]) phase_rise(1);
  always @(posedge phase[2]) phase_rise(2);
  always @(negedge phase[0]) phase_fall(0);
  always @(negedge phase[1]) phase_fall(1);
  always @(negedge phase[2]) phase_fall(2);

  always @(ph1_start or ph1_end or ph2 or ph3 or pre or tune_ready)
    if ((^{ph1_start, ph1_end, ph2, ph3, pre, tune_ready}) === 1'bx && $realtime > 0)
      fail("unknown", $sformatf("outputs %b%b%b%b%b%b",
                                ph1_start, ph1_end, ph2, ph3, pre, tune_ready));

  // ---- Preset and ready flag ---------------------------------------------------
  // Each rising edge sets what pre and tune_ready must read once it has passed.
  // rst_n is released between edges here, except in the offset sweep, which
  // makes its own checks.
  bit edge_checks = 1'b1;

  always @(posedge clk) begin : edge_check
    bit   held;
    logic pre_expected, ready_expected;

    held = (rst_n !== 1'b1);
    if (!held) clocks++;
    pre_expected   = held || ph2_after_ph1 < PreShares;
    ready_expected = !held && clocks >= SyncClocks + ReadyClocks;

    #(Period / 4.0);
    if (edge_checks && held == (rst_n !== 1'b1)) begin
      if (pre !== pre_expected)
        fail("pre", $sformatf("pre %b after clock %0d, %0d ph2 after a ph1", pre, clocks, ph2_after_ph1));
      if (tune_ready !== ready_expected)
        fail("ready", $sformatf("tune_ready %b after clock %0d", tune_ready, clocks));
    end
  end

  // pre falls with the fourth ph2 after a ph1 and rises only with reset.
  task automatic pre_fell();
    real at;

    at          = $realtime;
    pre_clock   = clocks;
    pre_fall_at = at;
    #(Settle);
    if (phase !== 3'b000)
      fail("overlap", $sformatf("pre fell with phases %b high", phase));
    if (ph2_after_ph1 != PreShares || fall_at[1] != at)
      fail("pre", $sformatf("pre fell %.3f ns after ph2, %0d ph2 after a ph1",
                            at - fall_at[1], ph2_after_ph1));
  endtask

  always @(negedge pre)        if (rst_n === 1'b1) pre_fell();
  always @(posedge pre)        if (rst_n === 1'b1) fail("pre", "pre rose without reset");
  always @(posedge tune_ready) if (rst_n === 1'b1) ready_clock = clocks;

  // ---- Sequence checks ---------------------------------------------------------
  task automatic check_start(input real release_at);
    #(release_at + StartClocks * Period - $realtime);
    for (int k = 0; k < 3; k++)
      if (pulses[k] == 0)
        fail("start", $sformatf("no %s within %0d clocks of release", phase_name(k), StartClocks));
  endtask

  task automatic check_running();
    for (int k = 0; k < 3; k++)
      if (rise_at[k] < 0.0 || $realtime - rise_at[k] > CycleClocks * Period + WindowTol)
        fail("stalled", {phase_name(k), " not seen in the last tuning cycle"});
  endtask

  task automatic check_vtune(input real release_at);
    real early, late, drift;

    #(release_at + SettleAt - SettleSpan - $realtime);
    early = vtune;
    #(SettleSpan);
    late  = vtune;

    if (late != late || early != early) begin
      fail("vtune", "vtune is not a number");
      return;
    end
    drift = 100.0 * (late - early) / late;
    if (drift < 0.0) drift = -drift;
    $display("vtune %.6f V at %.1f us, %.2e %% over %.0f us, tune_ready after clock %0d, pre after clock %0d",
             late, $realtime / 1000.0, drift, SettleSpan / 1000.0, ready_clock, pre_clock);
    if (drift >= DriftMax)
      fail("settle", $sformatf("vtune moved %.4f %% over %.0f us", drift, SettleSpan / 1000.0));
    if (late < VtuneMin || late > VtuneMax)
      fail("range", $sformatf("vtune %.4f V outside %.2f V to %.2f V", late, VtuneMin, VtuneMax));
  endtask

  // ---- Release offset sweep ----------------------------------------------------
  // Edge k is the k-th rising edge after edge 0, which rst_n is released
  // against. A release before edge 0 is synchronised at edge 1 and one after it
  // at edge 2. A coincident release may take either. ph1_start falls on the
  // first edge after the synchronised release, and tune_ready must rise exactly
  // ReadyClocks edges after that release and stay high.
  task automatic release_at_offset(input real offset);
    real edge_at;
    int  first_low, first_ready, released, earliest, latest;

    @(posedge clk);
    #(Period / 5.0) rst_n = 1'b0;
    edge_at = $realtime - Period / 5.0 + 3.0 * Period;
    #(edge_at + offset - $realtime) rst_n = 1'b1;

    first_low   = -1;
    first_ready = -1;
    for (int k = 0; k <= SyncClocks + ReadyClocks + 2; k++) begin
      #(edge_at + k * Period + Period / 4.0 - $realtime);
      if (first_low < 0 && ph1_start === 1'b0) first_low = k;
      if (first_ready < 0 && tune_ready === 1'b1) first_ready = k;
      if (first_ready >= 0 && tune_ready !== 1'b1)
        fail("release", $sformatf("tune_ready fell after edge %0d, release %+.3f ns", k, offset));
    end

    released = first_low - 1;
    earliest = (offset > 0.0) ? 2 : 1;
    latest   = (offset < 0.0) ? 1 : 2;
    $display("release %+8.3f ns from edge 0: synchronised at edge %0d, tune_ready at edge %0d",
             offset, released, first_ready);
    if (first_low < 0 || released < earliest || released > latest)
      fail("release", $sformatf("release %+.3f ns synchronised at edge %0d, expected %0d to %0d",
                                offset, released, earliest, latest));
    if (first_ready < 0 || first_ready - released != ReadyClocks)
      fail("release", $sformatf("release %+.3f ns: tune_ready %0d edges after the synchronised release",
                                offset, first_ready - released));
  endtask

  // ---- Run ---------------------------------------------------------------------
  initial begin
    #(Release1) rst_n = 1'b1;
    check_start(Release1);
    check_vtune(Release1);
    #(Reset2 - $realtime);
    check_running();
    rst_n = 1'b0;

    #(Release2 - $realtime) rst_n = 1'b1;
    check_start(Release2);
    check_vtune(Release2);
    #(RunEnd - $realtime);
    check_running();

    edge_checks = 1'b0;
    foreach (release_offset[i]) release_at_offset(release_offset[i]);

    $display("ph1 window %.3f ns to %.3f ns, least phase gap %.3f ns, pre to the next phase %.3f ns",
             window_min, window_max, gap_min, pre_gap);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
