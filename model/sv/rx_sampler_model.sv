// ------------------------------------------------------------------------------
// rx_sampler_model.sv    samplers and retiming latches of the nine RX lanes
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_sampler_model #(
  parameter int LANES = 9
) (
  input  logic [LANES-1:0] d,
  input  logic [LANES-1:0] listening,
  input  logic             clk,
  input  logic             rstb,
  input  real              setup_ps,
  input  real              hold_ps,
  input  real              flop_delay_ps,
  input  real              latch_delay_ps,
  output logic [LANES-1:0] even,
  output logic [LANES-1:0] odd
);

  import towstack_checks::*;

  localparam real GUARD_PS = 1000.0;

  // ------------------------------------------------------------------------------
  // Window check
  // ------------------------------------------------------------------------------
  // Armed for a lane while the reset at the leaf is released and its
  // converter has followed the pad for a whole 1 GHz period, since the first
  // edges after cal is released meet the converter leaving its static level.
  // All lanes share the leaf edges, so each edge judges every lane at once.
  // The window runs from setup_ps before the edge to hold_ps after it, and
  // either may be negative (the flop's hold is), so each edge is judged once
  // the later end of its window has passed, from the last two data changes
  // of every lane.
  realtime          last_change  [LANES];
  realtime          prior_change [LANES];
  logic [LANES-1:0] d_last         = '0;
  logic [LANES-1:0] listening_long = '0;
  logic [LANES-1:0] arm;
  logic [LANES-1:0] judged_arm  [2];
  realtime          judged_edge [2];
  logic [1:0]       judge_now      = '0;

  initial
    for (int n = 0; n < LANES; n++) begin
      last_change[n]  = -1.0e9;
      prior_change[n] = -1.0e9;
    end

  always @(listening)
    listening_long <= #(GUARD_PS) listening;

  always @(d) begin
    for (int n = 0; n < LANES; n++)
      if (d[n] !== d_last[n]) begin
        prior_change[n] = last_change[n];
        last_change[n]  = $realtime;
      end
    d_last = d;
  end

  // The rising (0) and falling (1) edges keep their own pending judgement,
  // since a large duty error brings them closer than a window.
  task judge(input int side);
    arm = rstb === 1'b1 ? listening & listening_long & ~sampler_window_disarm[LANES-1:0] : '0;
    if (arm != '0) begin
      sampler_window_armed += $countones(arm);
      judged_edge[side]   = $realtime;
      judged_arm[side]    = arm;
      judge_now[side]    <= #(hold_ps > 0.0 ? hold_ps : 0.0) ~judge_now[side];
    end
  endtask

  always @(judge_now[0]) judge_lanes(0);
  always @(judge_now[1]) judge_lanes(1);

  task judge_lanes(input int side);
    for (int n = 0; n < LANES; n++)
      if (judged_arm[side][n]) begin
        judge_change(n, side, last_change[n]);
        judge_change(n, side, prior_change[n]);
      end
  endtask

  task judge_change(input int n, input int side, input realtime change);
    string name;
    realtime edge_time;
    name      = side == 0 ? "rising" : "falling";
    edge_time = judged_edge[side];
    if (change >= edge_time - setup_ps && change < edge_time && change <= edge_time + hold_ps)
      checks_fire(SAMPLER_WINDOW, n, $realtime,
                  $sformatf("data changed within the %0.1f ps setup before the %s edge", setup_ps, name));
    else if (change >= edge_time && change >= edge_time - setup_ps && change <= edge_time + hold_ps)
      checks_fire(SAMPLER_WINDOW, n, $realtime,
                  $sformatf("data changed within the %0.1f ps hold after the %s edge", hold_ps, name));
  endtask

  // ------------------------------------------------------------------------------
  // Samplers
  // ------------------------------------------------------------------------------
  // The falling sampler's clock inverter is mirrored in the replica, so both
  // samplers see the leaf edges directly.
  logic [LANES-1:0] rise_q = '0;

  initial begin
    even = '0;
    odd  = '0;
  end

  always @(posedge clk) begin
    judge(0);
    rise_q <= #(flop_delay_ps) d;
  end

  always @(negedge clk) begin
    judge(1);
    odd <= #(flop_delay_ps) d;
  end

  // retiming latch, transparent while clk is low
  always @(clk, rise_q)
    if (clk === 1'b0)
      even <= #(latch_delay_ps) rise_q;

endmodule
