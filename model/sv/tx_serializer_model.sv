// ------------------------------------------------------------------------------
// tx_serializer_model.sv    8:1 trees of the nine TX lanes
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_serializer_model (
  input  logic        ck1,
  input  logic        ck2,
  input  logic        ck4,
  input  logic [71:0] d,
  input  logic [35:0] skew_ui,
  input  real         mux_delay_ps,
  output logic [8:0]  y
);

  import towstack_bitorder_pkg::*;

  // Word in serial order: slot k of lane n from tree input tree_input(k). The
  // table is the identity today, and a plain copy then saves 72 bit events a
  // word.
  function automatic bit in_order();
    for (int k = 0; k < WORD; k++)
      if (tree_input(k) != k)
        return 0;
    return 1;
  endfunction

  logic [71:0] ordered;

  if (in_order()) begin : copy
    assign ordered = d;
  end else begin : reorder
    for (genvar n = 0; n < 9; n++) begin : lane
      for (genvar k = 0; k < WORD; k++) begin : slot
        assign ordered[8 * n + k] = d[8 * n + tree_input(k)];
      end
    end
  end

  logic [71:0] captured = '0;
  logic [71:0] group    = '0;
  int          slot     = 0;

  // A lane skewed by k unit intervals sends the bit of k slots before; the
  // last sixteen slot vectors are kept for it.
  logic [8:0] sent [0:15];
  logic [8:0] bits;
  int         sent_count = 0;

  initial begin
    y = '0;
    for (int k = 0; k < 16; k++)
      sent[k] = '0;
  end

  // 250 MHz stage takes the word on the falling edge of ck4
  always @(negedge ck4)
    captured <= ordered;

  // The 1 GHz stage reads the 500 and 250 MHz levels just ahead of its I edge,
  // as the transistor tree's latches do: ck4 and ck2 both low marks serial
  // slot 0 of the word taken on the last falling edge of ck4.
  always @(posedge ck1) begin
    case ({ck4, ck2})
      2'b00: begin
        group = captured;
        slot  = 0;
      end
      2'b11:   slot = 2;
      2'b10:   slot = 4;
      default: slot = 6;
    endcase
    launch(slot);
  end

  always @(negedge ck1)
    launch(slot + 1);

  task launch(input int k);
    bits = {group[64 + k], group[56 + k], group[48 + k], group[40 + k], group[32 + k],
            group[24 + k], group[16 + k], group[8 + k],  group[k]};
    sent[sent_count % 16] = bits;
    if (skew_ui != '0)
      for (int n = 0; n < 9; n++)
        bits[n] = sent[(sent_count - skew_ui[4 * n +: 4] + 16) % 16][n];
    sent_count++;
    y <= #(mux_delay_ps) bits;
  endtask

endmodule
