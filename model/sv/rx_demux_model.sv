// ------------------------------------------------------------------------------
// rx_demux_model.sv    1:8 demultiplexers of the nine RX lanes
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_demux_model (
  input  logic [8:0]  even,
  input  logic [8:0]  odd,
  input  logic        c2,
  input  logic        c4,
  input  real         stage_delay_ps,
  output logic [71:0] q
);

  import towstack_bitorder_pkg::*;

  // 500 MHz stage: even and odd streams taken on both edges of c2, all
  // outputs changing as c2 falls
  logic [8:0] even_rise = '0, odd_rise = '0;
  logic [8:0] e0 = '0, e1 = '0, o0 = '0, o1 = '0;

  always @(posedge c2) begin
    even_rise = even;
    odd_rise  = odd;
  end

  always @(negedge c2) begin
    e0 <= #(stage_delay_ps) even_rise;
    o0 <= #(stage_delay_ps) odd_rise;
    e1 <= #(stage_delay_ps) even;
    o1 <= #(stage_delay_ps) odd;
  end

  // 250 MHz stage: serial slots 0 to 3 on the rising edge of c4, 4 to 7 on
  // the falling edge, all outputs changing as c4 falls
  logic [8:0]  slot_0, slot_1, slot_2, slot_3;
  logic [71:0] word     = '0;
  logic [71:0] word_out = '0;

  always @(posedge c4) begin
    slot_0 = e0;
    slot_1 = o0;
    slot_2 = e1;
    slot_3 = o1;
  end

  always @(negedge c4) begin
    for (int n = 0; n < 9; n++)
      word[8 * n +: 8] = {o1[n], e1[n], o0[n], e0[n], slot_3[n], slot_2[n], slot_1[n], slot_0[n]};
    word_out <= #(stage_delay_ps) word;
  end

  // Demux output of slot k: demux_output(k). The table is the identity today,
  // and a plain copy then saves 72 bit events a word.
  function automatic bit in_order();
    for (int k = 0; k < WORD; k++)
      if (demux_output(k) != k)
        return 0;
    return 1;
  endfunction

  if (in_order()) begin : copy
    assign q = word_out;
  end else begin : reorder
    for (genvar n = 0; n < 9; n++) begin : lane
      for (genvar k = 0; k < WORD; k++) begin : slot
        assign q[8 * n + demux_output(k)] = word_out[8 * n + k];
      end
    end
  end

endmodule
