// ------------------------------------------------------------------------------
// rx_divider_model.sv    RX divide-by-two pair with synchronous release
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_divider_model (
  input  logic clk,
  input  logic rstb,
  input  real  delay_ps,
  output logic c2,
  output logic c4
);

  initial begin
    c2 = 1'b0;
    c4 = 1'b0;
  end

  // Held at 0 while rstb is low, whatever the clock does; the release takes
  // effect at the next rising edge of each stage's clock.
  always @(posedge clk or negedge rstb)
    if (rstb !== 1'b1)
      c2 <= #(delay_ps) 1'b0;
    else
      c2 <= #(delay_ps) ~c2;

  always @(posedge c2 or negedge rstb)
    if (rstb !== 1'b1)
      c4 <= #(delay_ps) 1'b0;
    else
      c4 <= #(delay_ps) ~c4;

endmodule
