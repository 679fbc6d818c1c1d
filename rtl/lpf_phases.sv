// ==============================================================================
// lpf_phases.sv  Tuning phase sequencer of the frequency loop
// ==============================================================================

module lpf_phases (
  input  logic clk,
  input  logic rst_n,
  output logic ph1_start,
  output logic ph1_end,
  output logic ph2_logic,
  output logic ph3_logic,
  output logic pre_logic,
  output logic tune_ready
);

  // The cycle is four clock periods, one per step:
  //   step 0  ph3 in the first half
  //   step 1  ph1 window, set and cleared in the vdda domain
  //   step 2  ph2 from the falling edge
  //   step 3  ph2 until the falling edge
  localparam logic [6:0] TickReset = 7'd1;
  localparam logic [6:0] PreEnd    = 7'd19;

  logic [1:0] reset_sync;
  logic       sync_rst_n;
  logic [6:0] tick;
  logic [1:0] step;
  logic       armed;
  logic       ph3_rise;
  logic       ph3_fall;

  assign step = tick[1:0];

  // ---- Reset synchroniser ------------------------------------------------------
  // rst_n may rise at any time. It clears both stages at once, and its release
  // reaches every other flop only after two rising edges, just after the second.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign sync_rst_n = reset_sync[1];

  // ---- Tick counter ------------------------------------------------------------
  // Reset parks the sequence in step 1 so that the first edge after release
  // lowers ph1_start while ph1_end stays high, which clears the ph1 latch
  // before any set.
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) tick <= TickReset;
    else             tick <= tick + 7'd1;

  // ---- ph1 window edges --------------------------------------------------------
  // Both edges of the window are rising edges of twin registers on the rising
  // clock edge. Keep each output free of any other load so that their
  // clock-to-output delays stay matched.
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) ph1_start <= 1'b1;
    else             ph1_start <= (step == 2'd0);

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) ph1_end <= 1'b1;
    else             ph1_end <= (step == 2'd1) || (step == 2'd2);

  // ---- ph2 ---------------------------------------------------------------------
  // The step 2 that follows release has had no ph1, so ph2 waits for armed.
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n)        armed <= 1'b0;
    else if (step == 2'd0)  armed <= 1'b1;

  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n) ph2_logic <= 1'b0;
    else             ph2_logic <= armed && (step == 2'd2);

  // ---- ph3 ---------------------------------------------------------------------
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) ph3_rise <= 1'b0;
    else             ph3_rise <= (step == 2'd3);

  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n) ph3_fall <= 1'b0;
    else             ph3_fall <= ph3_rise;

  // The two registers change on opposite clock edges, so the gate never sees
  // both inputs move at once and the pulse is free of glitches.
  assign ph3_logic = ph3_rise && !ph3_fall;

  // ---- Preset ------------------------------------------------------------------
  // Released on the falling edge that ends the fourth ph2 after a ph1, half a
  // clock before ph3 rises, when four shares have brought the hold pair within
  // 0.1% of its level. A release on a rising edge would meet a phase edge.
  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n)         pre_logic <= 1'b1;
    else if (tick == PreEnd) pre_logic <= 1'b0;

  // ---- Ready flag --------------------------------------------------------------
  // tick returns to zero just before the 128th rising edge after release.
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n)     tune_ready <= 1'b0;
    else if (tick == '0) tune_ready <= 1'b1;

endmodule
