// ------------------------------------------------------------------------------
// towstack_serializer.sv    nine 16:8 serialisers at 250 MHz
// ------------------------------------------------------------------------------
module towstack_serializer
  import towstack_pkg::*;
  import towstack_bitorder_pkg::*;
(
  input  logic         ck250,
  input  logic         rst_n,
  input  logic         word_phase,       // word_clk before this edge
  input  logic [143:0] words,            // from word_clk, lane n in [16n+15:16n]
  output logic [71:0]  tree_d
);

  logic [71:0] upper;

  // The low group leaves at the edge that raises word_clk, so the words are read
  // a whole word_clk period, two ck250 periods, after word_clk launched them.
  always_ff @(posedge ck250 or negedge rst_n)
    if (!rst_n) begin
      tree_d <= '0;
      upper  <= '0;
    end else if (!word_phase) begin
      for (int p = 0; p < LANES; p++)
        for (int k = 0; k < WORD; k++) begin
          tree_d[8 * p + tree_input(k)] <= words[16 * p + k];
          upper[8 * p + tree_input(k)]  <= words[16 * p + WORD + k];
        end
    end else begin
      tree_d <= upper;
    end

endmodule
