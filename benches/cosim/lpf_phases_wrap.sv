// ==============================================================================
// lpf_phases_wrap.sv  Vector ports of lpf_phases for d_cosim
// ==============================================================================

// The RTL carries no timescale, so this file must come first on the iverilog
// command line. The precision also sets the co-simulation time step.
`timescale 1ns / 1ps

module lpf_phases_wrap (
  input  logic [1:0] inputs,
  output logic [5:0] outputs
);

  // ---- Bit order ---------------------------------------------------------------
  // d_cosim hands out vector bits from the MSB down, so the instance's first
  // digital node is the top bit of each vector.
  lpf_phases phases (
    .clk        (inputs[1]),
    .rst_n      (inputs[0]),
    .ph1_start  (outputs[5]),
    .ph1_end    (outputs[4]),
    .ph2_logic  (outputs[3]),
    .ph3_logic  (outputs[2]),
    .pre_logic  (outputs[1]),
    .tune_ready (outputs[0])
  );

endmodule
