// ------------------------------------------------------------------------------
// rx_clock_tree_model.sv    clock tree, divider release and clock-stop check
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_clock_tree_model #(
  parameter int CLOCK_LANE = 9
) (
  input  logic root,
  input  logic root_listening,
  input  logic rstb,
  input  real  tree_delay_ps,
  input  real  duty_error_ps,
  input  real  pattern_ps,
  input  real  release_delay_ps,
  input  real  retime_delay_ps,
  input  real  stop_window_ns,
  output logic leaf,
  output logic leaf_rstb
);

  import towstack_checks::*;

  // ------------------------------------------------------------------------------
  // Leaf clock
  // ------------------------------------------------------------------------------
  // The tree's three stages invert, so the leaf falls after the converter
  // output rises. The pattern term moves both leaf edges early and the duty
  // term splits between them, so the high time is 500 ps plus duty_error_ps.
  realtime last_edge_ps = 0.0;

  initial leaf = 1'b1;

  always @(posedge root) begin
    leaf <= #(tree_delay_ps - pattern_ps + duty_error_ps / 2.0) 1'b0;
    last_edge_ps = $realtime;
  end

  always @(negedge root) begin
    leaf <= #(tree_delay_ps - pattern_ps - duty_error_ps / 2.0) 1'b1;
    last_edge_ps = $realtime;
  end

  // ------------------------------------------------------------------------------
  // Divider release
  // ------------------------------------------------------------------------------
  // Two flops at the tree root retime rstb, both cleared at once while it is
  // low. Their clock is the tree's root node, the output of its first
  // inverting stage, so they take the falling edge of root here and a release
  // takes two of those edges.
  // The second flop's output runs beside the tree and reaches the leaves
  // retime_delay_ps after the leaf rising edge made by its own root edge. The
  // dividers therefore start on the following leaf rising edge.
  logic rstb_late  = 1'b0;
  logic root_first = 1'b0;
  logic root_rstb  = 1'b0;

  always @(rstb)
    rstb_late <= #(release_delay_ps) rstb;

  always @(negedge root or negedge rstb_late)
    if (rstb_late !== 1'b1) begin
      root_first <= 1'b0;
      root_rstb  <= 1'b0;
    end else begin
      root_first <= 1'b1;
      root_rstb  <= root_first;
    end

  // Both edges take the leaf rising edge's delay, pattern and duty terms
  // included, plus retime_delay_ps. The release then keeps its distance from
  // that edge at any knob setting, and a clear cannot overtake a release
  // still on its way.
  initial leaf_rstb = 1'b0;

  always @(root_rstb)
    leaf_rstb <= #(tree_delay_ps - pattern_ps - duty_error_ps / 2.0 + retime_delay_ps) root_rstb;

  // ------------------------------------------------------------------------------
  // Clock-stop check
  // ------------------------------------------------------------------------------
  // Armed while the reset at the tree root is released and the clock lane's
  // converter has followed its pad for a whole window, since the forwarded
  // clock stops in calibration by design. It fires once a stop.
  realtime listening_since_ps = 0.0;
  bit      stopped            = 0;
  real     window_ps;

  always @(posedge root_listening)
    listening_since_ps = $realtime;

  initial begin
    #1;
    forever begin
      window_ps = stop_window_ns > 0.0 ? stop_window_ns * 1000.0 : 4000.0;
      #(window_ps);
      if (root_rstb === 1'b1 && root_listening === 1'b1
          && $realtime - listening_since_ps >= window_ps
          && checks_evaluate(CLOCK_STOP, CLOCK_LANE)) begin
        if ($realtime - last_edge_ps > window_ps) begin
          if (!stopped)
            checks_fire(CLOCK_STOP, CLOCK_LANE, $realtime,
                        $sformatf("no forwarded clock edge for %0.1f ns", ($realtime - last_edge_ps) / 1000.0));
          stopped = 1;
        end else
          stopped = 0;
      end else
        stopped = 0;
    end
  end

endmodule
