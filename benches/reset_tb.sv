// ==============================================================================
// reset_tb.sv  Unknown-output test of the phase logic after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

  // ---- Settings ----------------------------------------------------------------
  localparam real Period      = 500.0;   // ns
  localparam real SampleDelay = 1.0;     // ns after each edge
  localparam int  HeldClocks  = 8;
  localparam int  CheckClocks = 300;

  // ---- Design ------------------------------------------------------------------
  logic clk = 1'b0;
  logic rst_n;
  wire  ph1_start, ph1_end, ph2_logic, ph3_logic, pre_logic, tune_ready;

  lpf_phases dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .ph1_start  (ph1_start),
    .ph1_end    (ph1_end),
    .ph2_logic  (ph2_logic),
    .ph3_logic  (ph3_logic),
    .pre_logic  (pre_logic),
    .tune_ready (tune_ready)
  );

  // ---- Sampling ----------------------------------------------------------------
  int unknown_outputs = 0;
  int samples         = 0;

  task automatic sample();
    logic [5:0] outputs;
    outputs = {ph1_start, ph1_end, ph2_logic, ph3_logic, pre_logic, tune_ready};
    samples++;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("UNKNOWN at %12.3f ns  rst_n %b  outputs %b", $realtime, rst_n, outputs);
      end
  endtask

  bit running  = 1'b0;
  bit sampling = 1'b0;

  always #(Period / 2.0) if (running) clk = ~clk;

  always @(clk) if (sampling) #(SampleDelay) sample();

  // ---- Run ---------------------------------------------------------------------
  // rst_n starts low through a nonblocking assignment, so the flip-flops see
  // it fall at time 0 as they would at power-up.
  initial begin
    bit stopped;
    stopped = $test$plusargs("stopped");
    rst_n <= 1'b0;

    if (stopped) begin
      // clock held low under reset and after release, then started
      repeat (2 * HeldClocks) #(Period / 2.0) sample();
      #(Period / 5.0) rst_n = 1'b1;
      repeat (4) #(Period / 2.0) sample();
    end
    running  = 1'b1;
    sampling = 1'b1;

    // release between edges
    if (!stopped) #(HeldClocks * Period + Period / 5.0) rst_n = 1'b1;
    #(CheckClocks * Period);

    $display("%s clock under reset, %0d samples", stopped ? "stopped" : "running", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
