// ------------------------------------------------------------------------------
// towstack_bitorder_permuted_pkg.sv    bit-order package with permuted tables
// ------------------------------------------------------------------------------
// Stands in for the generated towstack_bitorder_pkg in a test of the models'
// reordering path: tree input (3k + 1) mod 8 and demux output (5k + 2) mod 8,
// neither of which is its own inverse.

package towstack_bitorder_pkg;

  localparam int WORD = 8;

  function automatic int tree_input(input int k);
    return (3 * k + 1) % WORD;
  endfunction

  function automatic int demux_output(input int k);
    return (5 * k + 2) % WORD;
  endfunction

endpackage
