// ------------------------------------------------------------------------------
// tsv_channel_model.sv    far-pad voltage of one tier-to-tier path
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module tsv_channel_model #(
  parameter bit LEFT_HALF_UI  = 0,
  parameter bit RIGHT_HALF_UI = 0
) (
  input  logic tick,
  input  real  near_mv,
  input  real  left_mv,
  input  real  right_mv,
  input  logic open,
  input  real  centre_mv,
  input  real  delay_ps,
  input  real  pre_cursor,
  input  real  main_cursor,
  input  real  post_cursor,
  input  real  crosstalk,
  input  real  open_pad_mv,
  output real  far_mv
);

  localparam real UI_PS   = 500.0;
  localparam real TICK_PS = 1.0;

  // Near-pad history, one entry a unit interval, taken on each edge of tick
  // just after the lane's bit has changed at the driver. The far pad holds one
  // level a unit interval: precursor, main cursor and postcursor of the bit
  // before the newest, due delay_ps after that bit left the driver. A
  // neighbour's edge steps it for the rest of the interval, at its start for a
  // neighbour on the same bit grid and in its middle for one on the other grid
  // (the clock lane and its two data neighbours). Only the sum of each kind of
  // neighbour is kept.
  real own_0, own_1, own_2;
  real same_0, same_1, same_2, half_0, half_1;
  real same_mv, half_mv, base_mv, start_ps;
  real level_mv, middle_mv;
  real scheduled_mv = 0.0;

  initial far_mv = 0.0;

  assign same_mv  = (LEFT_HALF_UI ? 0.0 : left_mv) + (RIGHT_HALF_UI ? 0.0 : right_mv);
  assign half_mv  = (LEFT_HALF_UI ? left_mv : 0.0) + (RIGHT_HALF_UI ? right_mv : 0.0);
  assign base_mv  = centre_mv * (1.0 - pre_cursor - main_cursor - post_cursor);
  assign start_ps = delay_ps > UI_PS + TICK_PS ? delay_ps - UI_PS - TICK_PS : 0.0;

  // The two forms differ only in the middle step; the plain one serves the
  // seven lanes that need none.
  if (LEFT_HALF_UI || RIGHT_HALF_UI) begin : with_middle_step
    always @(tick) begin
      own_2     = own_1;
      own_1     = own_0;
      own_0     = near_mv;
      same_2    = same_1;
      same_1    = same_0;
      same_0    = same_mv;
      half_1    = half_0;
      half_0    = half_mv;
      level_mv  = base_mv + pre_cursor * own_0 + main_cursor * own_1 + post_cursor * own_2
                + crosstalk * (same_1 - same_2);
      middle_mv = crosstalk * (half_0 - half_1);
      if (open === 1'b1) begin
        level_mv  = open_pad_mv;
        middle_mv = 0.0;
      end
      if (level_mv != scheduled_mv)
        far_mv <= #(start_ps) level_mv;
      scheduled_mv = level_mv;
      if (middle_mv != 0.0) begin
        scheduled_mv = level_mv + middle_mv;
        far_mv <= #(start_ps + UI_PS / 2.0) scheduled_mv;
      end
    end
  end else begin : plain
    always @(tick) begin
      own_2    = own_1;
      own_1    = own_0;
      own_0    = near_mv;
      same_2   = same_1;
      same_1   = same_0;
      same_0   = same_mv;
      level_mv = base_mv + pre_cursor * own_0 + main_cursor * own_1 + post_cursor * own_2
               + crosstalk * (same_1 - same_2);
      if (open === 1'b1)
        level_mv = open_pad_mv;
      if (level_mv != scheduled_mv)
        far_mv <= #(start_ps) level_mv;
      scheduled_mv = level_mv;
    end
  end

endmodule
