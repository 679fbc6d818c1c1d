// ==============================================================================
// model_tb.sv  Step and two-tone runs of the real-number model
// ==============================================================================

`timescale 1ns/1ps

module model_tb;

  localparam real ClockHalfNs = 250.0;
  localparam real ResetNs     = 2000.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic ph1_start, ph1_end, ph2_logic, ph3_logic, pre_logic, tune_ready;
  real  vin = 0.0;
  real  vout;
  real  vtune;

  lpf_phases phases (
    .clk        (clk),
    .rst_n      (rst_n),
    .ph1_start  (ph1_start),
    .ph1_end    (ph1_end),
    .ph2_logic  (ph2_logic),
    .ph3_logic  (ph3_logic),
    .pre_logic  (pre_logic),
    .tune_ready (tune_ready)
  );

  lpf_model model (
    .ph1_start (ph1_start),
    .ph1_end   (ph1_end),
    .ph2       (ph2_logic),
    .ph3       (ph3_logic),
    .pre       (pre_logic),
    .vin       (vin),
    .vout      (vout),
    .vtune     (vtune)
  );

  always #(ClockHalfNs) clk = ~clk;

  // ---- Stimulus --------------------------------------------------------------------
  string mode;
  string record;
  real   step_v    = 0.01;
  real   tone1_v   = 0.0;
  real   tone2_v   = 0.0;
  real   tone1_hz  = 300.0e3;
  real   tone2_hz  = 400.0e3;
  real   settle_ns = 20000.0;
  real   sample_ns = 10.0;
  real   length_ns = 40000.0;
  logic  tones_on  = 1'b0;

  always #1 if (tones_on)
    vin = tone1_v * $sin(2.0 * 3.14159265358979 * tone1_hz * $realtime * 1.0e-9)
        + tone2_v * $sin(2.0 * 3.14159265358979 * tone2_hz * $realtime * 1.0e-9);

  initial begin
    int  fd;
    real start_ns;
    int  samples;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode=step or +mode=tones");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_tb: +record=FILE");
    void'($value$plusargs("step_v=%f", step_v));
    void'($value$plusargs("tone1_v=%f", tone1_v));
    void'($value$plusargs("tone2_v=%f", tone2_v));
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", record);

    #(ResetNs) rst_n = 1'b1;
    @(posedge tune_ready);

    // The tones start at tune_ready and the record at a whole 10 us after the
    // settling time, so both tones fit it in whole periods.
    if (mode == "tones") begin
      tones_on  = 1'b1;
      length_ns = 1.0e6;
      sample_ns = 20.0;
      start_ns  = 10000.0 * $ceil(($realtime + settle_ns) / 10000.0);
    end else if (mode == "step") begin
      start_ns = $realtime + 2000.0;
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    #(start_ns - $realtime);
    $display("vtune_tuned = %.9e", vtune);

    samples = int'(length_ns / sample_ns);
    for (int k = 0; k <= samples; k++) begin
      if (mode == "step" && k == 100) vin = step_v;
      if (mode == "tones")
        $fwrite(fd, "%.9e %.9e\n", $realtime * 1.0e-9, vout);
      else
        $fwrite(fd, "%.9e %.9e %.9e\n", $realtime * 1.0e-9, vin, vout);
      #(sample_ns);
    end
    $fclose(fd);
    $display("model_tb: done");
    $finish;
  end

endmodule
