// ------------------------------------------------------------------------------
// rx_replica_model.sv    data paths through the clock-tree replicas
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_replica_model #(
  parameter int LANES = 9
) (
  input  logic [LANES-1:0] din,
  input  logic [LANES-1:0] listening_in,
  input  real              delay_ps,
  output logic [LANES-1:0] dout,
  output logic [LANES-1:0] listening
);

  // The replica's inversion is undone ahead of the retiming latch, so the
  // model keeps the data's polarity.
  initial begin
    dout      = '0;
    listening = '0;
  end

  always @(din)
    dout <= #(delay_ps) din;

  always @(listening_in)
    listening <= #(delay_ps) listening_in;

endmodule
