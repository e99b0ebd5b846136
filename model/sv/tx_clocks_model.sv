// ------------------------------------------------------------------------------
// tx_clocks_model.sv    bench quadrature clocks and TX divider chain
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_clocks_model #(
  parameter real FIRST_RISE_PS = 250.0
) (
  input  int   start_state,
  input  real  quadrature_error_ps,
  input  real  divider_delay_ps,
  output logic ck1,
  output logic ckq,
  output logic ck2,
  output logic ck4
);

  localparam real HALF_PERIOD_PS = 500.0;

  // Bench I and Q, Q a quarter period behind I. Knobs are read from 1 ps on,
  // once the plusargs and any assignment at time zero have reached the ports.
  initial begin
    ck1 = 1'b0;
    #(FIRST_RISE_PS);
    forever begin
      ck1 = ~ck1;
      #(HALF_PERIOD_PS);
    end
  end

  initial begin
    ckq = 1'b0;
    #1;
    #(FIRST_RISE_PS - 1.0 + HALF_PERIOD_PS / 2.0 + quadrature_error_ps);
    forever begin
      ckq = ~ckq;
      #(HALF_PERIOD_PS);
    end
  end

  // divider start state: bit 0 for ck2, bit 1 for ck4
  initial begin
    ck2 = 1'b0;
    ck4 = 1'b0;
    #1;
    ck2 = start_state[0];
    ck4 = start_state[1];
  end

  // 500 MHz on ck1, 250 MHz on ck2
  always @(posedge ck1)
    ck2 <= #(divider_delay_ps) ~ck2;

  always @(posedge ck2)
    ck4 <= #(divider_delay_ps) ~ck4;

endmodule
