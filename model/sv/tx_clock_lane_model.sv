// ------------------------------------------------------------------------------
// tx_clock_lane_model.sv    Q-clocked final mux sending 1010
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_clock_lane_model (
  input  logic ckq,
  input  real  mux_delay_ps,
  output logic y
);

  // inputs tied high and low: high while Q is high
  always @(ckq)
    y <= #(mux_delay_ps) ckq;

endmodule
