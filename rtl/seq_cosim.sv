// Sequencer wrapper for ngspice d_cosim

// A 1 ns precision keeps ngspice's retraction of a rejected timestep (0.4 ns at most here) from
// reading as time reversal in the Icarus shim, which prints it as an error.
`timescale 1ns / 1ns

module seq_cosim (
  input  wire [3:0] pins,
  output wire [11:0] phase
);

  // pins = {settle_in, range_in, rst_n, clk}
  seq sequencer (
    .clk(pins[0]),
    .rst_n(pins[1]),
    .range_in(pins[2]),
    .settle_in(pins[3]),
    .phase(phase)
  );

endmodule
