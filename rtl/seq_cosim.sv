// Sequencer wrapper for ngspice d_cosim

// A 1 ns precision keeps ngspice's retraction of a rejected timestep (0.4 ns at most here) from
// reading as time reversal in the Icarus shim, which prints it as an error.
`timescale 1ns / 1ns

module seq_cosim (
  input  wire [2:0] pins,
  output wire [10:0] phase
);

  // pins = {range_in, rst_n, clk}
  seq sequencer (
    .clk(pins[0]),
    .rst_n(pins[1]),
    .range_in(pins[2]),
    .phase(phase)
  );

endmodule
