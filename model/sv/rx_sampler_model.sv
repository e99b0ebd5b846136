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
  // All lanes share the leaf edges, so each edge judges every lane at once:
  // d_early is d as it was setup_ps ago, and hold_open marks the lanes whose
  // hold time is running.
  logic [LANES-1:0] d_early        = '0;
  logic [LANES-1:0] d_last         = '0;
  logic [LANES-1:0] listening_long = '0;
  logic [LANES-1:0] hold_open      = '0;
  logic [LANES-1:0] arm, late, changed;
  string            edge_name;

  always @(listening)
    listening_long <= #(GUARD_PS) listening;

  always @(d) begin
    d_early <= #(setup_ps) d;
    changed  = d ^ d_last;
    d_last   = d;
    late     = changed & hold_open;
    if (late != '0)
      report(late, $sformatf("data changed within the %0.1f ps hold after the %s edge", hold_ps, edge_name));
  end

  task judge(input string name);
    edge_name = name;
    arm = rstb === 1'b1 ? listening & listening_long & ~sampler_window_disarm[LANES-1:0] : '0;
    if (arm != '0) begin
      sampler_window_armed += $countones(arm);
      late = (d ^ d_early) & arm;
      if (late != '0)
        report(late, $sformatf("data changed within the %0.1f ps setup before the %s edge", setup_ps, name));
    end
    hold_open = arm;
    if (arm != '0)
      hold_open <= #(hold_ps) '0;
  endtask

  task report(input logic [LANES-1:0] lanes, input string detail);
    for (int n = 0; n < LANES; n++)
      if (lanes[n])
        checks_fire(SAMPLER_WINDOW, n, $realtime, detail);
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
    judge("rising");
    rise_q <= #(flop_delay_ps) d;
  end

  always @(negedge clk) begin
    judge("falling");
    odd <= #(flop_delay_ps) d;
  end

  // retiming latch, transparent while clk is low
  always @(clk, rise_q)
    if (clk === 1'b0)
      even <= #(latch_delay_ps) rise_q;

endmodule
