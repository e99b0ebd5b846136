// ------------------------------------------------------------------------------
// towstack_phy_model.sv    full-width real-number model of the link
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module towstack_phy_model (
  output logic        ck250,
  input  logic [71:0] tree_d,
  input  logic [9:0]  fe_cal,
  input  logic [49:0] fe_trim,
  output logic [9:0]  fe_dout,
  input  logic        rx_div_rstb,
  output logic        rx_ck250,
  output logic [71:0] demux_q,
  input  logic [9:0]  lane_open,
  input  logic [8:0]  lane_stuck,
  input  logic [8:0]  stuck_value
);

  localparam int DATA_LANES = 9;
  localparam int CLOCK_LANE = 9;

  // ------------------------------------------------------------------------------
  // Nominal parameters
  // ------------------------------------------------------------------------------
  // Each knob is read from the plusarg of its own name at time zero and may be
  // set by hierarchical assignment before it is used; the TX divider's start
  // state is taken at 1 ps. The values below are the model's nominal ones, not
  // the result of a block run at any corner. +phy_model_knobs prints them.
  int  tx_div_state        = 0;        // TX divider start state, 2 * ck4 + ck2
  real quadrature_error_ps = 0.0;      // Q later than a quarter period
  real tx_div_delay_ps     = 245.0;    // tx_div2 clock to output
  real tx_mux_delay_ps     = 100.0;    // final mux clock to output
  real swing_mv            = 400.0;    // pad swing at the driver
  real vdrv_mv             = 400.0;    // lower-tier driver rail
  real vref_mv             = 200.0;    // front-end reference
  real path_delay_ps       = 900.0;    // driver input to front-end dout
  real channel_delay_ps    = 600.0;    // driver input to the far pad's level, part of path_delay_ps
  real pre_cursor          = 0.01;     // far-pad share of the next bit
  real main_cursor         = 0.92;     // far-pad share of the bit
  real post_cursor         = 0.07;     // far-pad share of the bit before
  real crosstalk           = 0.01;     // share of a neighbour's edge, for the rest of the bit
  real open_pad_mv         = 0.0;      // far pad of an open channel
  real trim_step_mv        = 3.125;    // input-referred trim step
  real trim_zero_code      = 15.5;     // code at which the trim adds nothing
  real fe_settle_ns        = 50.0;     // dout settling after a trim or cal change
  real tree_delay_ps       = 350.0;    // clock-lane dout to leaf clock
  real replica_delay_ps    = 350.0;    // data dout to sampler input
  real duty_error_ps       = 0.0;      // leaf high time minus 500 ps
  real pattern_ps          = 0.0;      // clock crossing ahead of the data eye centre
  real release_delay_ps    = 0.0;      // rx_div_rstb ahead of the tree-root retime
  real retime_delay_ps     = 280.0;    // release at the dividers after the leaf rising edge
  real flop_setup_ps       = 30.0;
  real flop_hold_ps        = 20.0;
  real flop_delay_ps       = 60.0;     // sampler clock to output
  real latch_delay_ps      = 40.0;     // retiming latch
  real rx_div_delay_ps     = 80.0;     // rx_div2 clock to output
  real demux_delay_ps      = 100.0;    // rx_demux2 clock to output
  real clock_stop_ns       = 4.0;      // clock-stop check window

  // per lane, nominal 0 (a real or int array starts at zero)
  real fe_offset_mv [0:9];             // input-referred offset of front end N
  int  lane_skew_ui [0:8];             // lane N's serial stream that many UI late, 0 to 15

  initial begin
    string name;
    real   offset;
    int    skew;

    void'($value$plusargs("tx_div_state=%d",        tx_div_state));
    void'($value$plusargs("quadrature_error_ps=%f", quadrature_error_ps));
    void'($value$plusargs("tx_div_delay_ps=%f",     tx_div_delay_ps));
    void'($value$plusargs("tx_mux_delay_ps=%f",     tx_mux_delay_ps));
    void'($value$plusargs("swing_mv=%f",            swing_mv));
    void'($value$plusargs("vdrv_mv=%f",             vdrv_mv));
    void'($value$plusargs("vref_mv=%f",             vref_mv));
    void'($value$plusargs("path_delay_ps=%f",       path_delay_ps));
    void'($value$plusargs("channel_delay_ps=%f",    channel_delay_ps));
    void'($value$plusargs("pre_cursor=%f",          pre_cursor));
    void'($value$plusargs("main_cursor=%f",         main_cursor));
    void'($value$plusargs("post_cursor=%f",         post_cursor));
    void'($value$plusargs("crosstalk=%f",           crosstalk));
    void'($value$plusargs("open_pad_mv=%f",         open_pad_mv));
    void'($value$plusargs("trim_step_mv=%f",        trim_step_mv));
    void'($value$plusargs("trim_zero_code=%f",      trim_zero_code));
    void'($value$plusargs("fe_settle_ns=%f",        fe_settle_ns));
    void'($value$plusargs("tree_delay_ps=%f",       tree_delay_ps));
    void'($value$plusargs("replica_delay_ps=%f",    replica_delay_ps));
    void'($value$plusargs("duty_error_ps=%f",       duty_error_ps));
    void'($value$plusargs("pattern_ps=%f",          pattern_ps));
    void'($value$plusargs("release_delay_ps=%f",    release_delay_ps));
    void'($value$plusargs("retime_delay_ps=%f",     retime_delay_ps));
    void'($value$plusargs("flop_setup_ps=%f",       flop_setup_ps));
    void'($value$plusargs("flop_hold_ps=%f",        flop_hold_ps));
    void'($value$plusargs("flop_delay_ps=%f",       flop_delay_ps));
    void'($value$plusargs("latch_delay_ps=%f",      latch_delay_ps));
    void'($value$plusargs("rx_div_delay_ps=%f",     rx_div_delay_ps));
    void'($value$plusargs("demux_delay_ps=%f",      demux_delay_ps));
    void'($value$plusargs("clock_stop_ns=%f",       clock_stop_ns));
    for (int n = 0; n <= CLOCK_LANE; n++) begin
      name = $sformatf("fe_offset_mv_%0d=%%f", n);
      if ($value$plusargs(name, offset))
        fe_offset_mv[n] = offset;
    end
    for (int n = 0; n < DATA_LANES; n++) begin
      name = $sformatf("lane_skew_ui_%0d=%%d", n);
      if ($value$plusargs(name, skew))
        lane_skew_ui[n] = skew;
    end
    #1;
    if ($test$plusargs("phy_model_knobs"))
      print_knobs();
  end

  task print_knobs();
    $display("towstack_phy_model: tx_div_state = %0d", tx_div_state);
    $display("towstack_phy_model: quadrature_error_ps = %0g", quadrature_error_ps);
    $display("towstack_phy_model: tx_div_delay_ps = %0g", tx_div_delay_ps);
    $display("towstack_phy_model: tx_mux_delay_ps = %0g", tx_mux_delay_ps);
    $display("towstack_phy_model: swing_mv = %0g", swing_mv);
    $display("towstack_phy_model: vdrv_mv = %0g", vdrv_mv);
    $display("towstack_phy_model: vref_mv = %0g", vref_mv);
    $display("towstack_phy_model: path_delay_ps = %0g", path_delay_ps);
    $display("towstack_phy_model: channel_delay_ps = %0g", channel_delay_ps);
    $display("towstack_phy_model: pre_cursor = %0g", pre_cursor);
    $display("towstack_phy_model: main_cursor = %0g", main_cursor);
    $display("towstack_phy_model: post_cursor = %0g", post_cursor);
    $display("towstack_phy_model: crosstalk = %0g", crosstalk);
    $display("towstack_phy_model: open_pad_mv = %0g", open_pad_mv);
    $display("towstack_phy_model: trim_step_mv = %0g", trim_step_mv);
    $display("towstack_phy_model: trim_zero_code = %0g", trim_zero_code);
    $display("towstack_phy_model: fe_settle_ns = %0g", fe_settle_ns);
    $display("towstack_phy_model: tree_delay_ps = %0g", tree_delay_ps);
    $display("towstack_phy_model: replica_delay_ps = %0g", replica_delay_ps);
    $display("towstack_phy_model: duty_error_ps = %0g", duty_error_ps);
    $display("towstack_phy_model: pattern_ps = %0g", pattern_ps);
    $display("towstack_phy_model: release_delay_ps = %0g", release_delay_ps);
    $display("towstack_phy_model: retime_delay_ps = %0g", retime_delay_ps);
    $display("towstack_phy_model: flop_setup_ps = %0g", flop_setup_ps);
    $display("towstack_phy_model: flop_hold_ps = %0g", flop_hold_ps);
    $display("towstack_phy_model: flop_delay_ps = %0g", flop_delay_ps);
    $display("towstack_phy_model: latch_delay_ps = %0g", latch_delay_ps);
    $display("towstack_phy_model: rx_div_delay_ps = %0g", rx_div_delay_ps);
    $display("towstack_phy_model: demux_delay_ps = %0g", demux_delay_ps);
    $display("towstack_phy_model: clock_stop_ns = %0g", clock_stop_ns);
    for (int n = 0; n <= CLOCK_LANE; n++)
      $display("towstack_phy_model: fe_offset_mv_%0d = %0g", n, fe_offset_mv[n]);
    for (int n = 0; n < DATA_LANES; n++)
      $display("towstack_phy_model: lane_skew_ui_%0d = %0d", n, lane_skew_ui[n]);
  endtask

  // ------------------------------------------------------------------------------
  // TSV row
  // ------------------------------------------------------------------------------
  // s d0 d1 d2 d3 c d4 d5 d6 d7 as lane indices
  function automatic int row_lane(input int position);
    case (position)
      0:       return 8;
      1:       return 0;
      2:       return 1;
      3:       return 2;
      4:       return 3;
      5:       return 9;
      6:       return 4;
      7:       return 5;
      8:       return 6;
      9:       return 7;
      default: return -1;
    endcase
  endfunction

  function automatic int row_position(input int lane);
    for (int position = 0; position <= CLOCK_LANE; position++)
      if (row_lane(position) == lane)
        return position;
    return -1;
  endfunction

  // ------------------------------------------------------------------------------
  // TX clocks
  // ------------------------------------------------------------------------------
  logic ck1, ckq, ck2, ck4;

  tx_clocks_model u_clocks (
    .start_state         (tx_div_state),
    .quadrature_error_ps (quadrature_error_ps),
    .divider_delay_ps    (tx_div_delay_ps),
    .ck1                 (ck1),
    .ckq                 (ckq),
    .ck2                 (ck2),
    .ck4                 (ck4)
  );

  assign ck250 = ck4;

  // ------------------------------------------------------------------------------
  // TX trees and clock-lane mux
  // ------------------------------------------------------------------------------
  logic [9:0] serial;

  logic [4*DATA_LANES-1:0] skew_ui;

  for (genvar lane_index = 0; lane_index < DATA_LANES; lane_index++) begin : skew_bits
    assign skew_ui[4 * lane_index +: 4] = lane_skew_ui[lane_index];
  end

  tx_serializer_model u_trees (
    .ck1          (ck1),
    .ck2          (ck2),
    .ck4          (ck4),
    .d            (tree_d),
    .skew_ui      (skew_ui),
    .mux_delay_ps (tx_mux_delay_ps),
    .y            (serial[DATA_LANES-1:0])
  );

  tx_clock_lane_model u_clock_mux (
    .ckq          (ckq),
    .mux_delay_ps (tx_mux_delay_ps),
    .y            (serial[CLOCK_LANE])
  );

  // Channel ticks, 1 ps after each bit leaves the final mux
  logic data_tick  = 1'b0;
  logic clock_tick = 1'b0;
  real  quiet_mv;

  always @(ck1)
    data_tick <= #(tx_mux_delay_ps + 1.0) ck1;

  always @(ckq)
    clock_tick <= #(tx_mux_delay_ps + 1.0) ckq;

  assign quiet_mv = vdrv_mv / 2.0;

  // The channel takes its part of the path delay and the front end the rest.
  real far_delay_ps, converter_delay_ps;

  assign far_delay_ps       = channel_delay_ps < path_delay_ps ? channel_delay_ps : path_delay_ps;
  assign converter_delay_ps = path_delay_ps - far_delay_ps;

  // ------------------------------------------------------------------------------
  // Lanes: driver, channel, front end
  // ------------------------------------------------------------------------------
  logic [9:0] listening;

  genvar n;
  for (n = 0; n <= CLOCK_LANE; n++) begin : lane
    localparam int POSITION = row_position(n);
    localparam int LEFT     = POSITION > 0 ? row_lane(POSITION - 1) : n;
    localparam int RIGHT    = POSITION < CLOCK_LANE ? row_lane(POSITION + 1) : n;

    real near_mv, far_mv;

    if (n < DATA_LANES) begin : tx
      tx_driver_model u_driver (
        .din         (serial[n]),
        .stuck       (lane_stuck[n]),
        .stuck_value (stuck_value[n]),
        .swing_mv    (swing_mv),
        .vdrv_mv     (vdrv_mv),
        .pad_mv      (near_mv)
      );
    end else begin : tx
      tx_driver_model u_driver (
        .din         (serial[n]),
        .stuck       (1'b0),
        .stuck_value (1'b0),
        .swing_mv    (swing_mv),
        .vdrv_mv     (vdrv_mv),
        .pad_mv      (near_mv)
      );
    end

    // The row's end lanes have one neighbour. The clock lane's edges fall half
    // a unit interval from the data lanes'.
    tsv_channel_model #(
      .LEFT_HALF_UI  ((n == CLOCK_LANE) != (LEFT == CLOCK_LANE)),
      .RIGHT_HALF_UI ((n == CLOCK_LANE) != (RIGHT == CLOCK_LANE))
    ) u_channel (
      .tick        (n == CLOCK_LANE ? clock_tick : data_tick),
      .near_mv     (near_mv),
      .left_mv     (LEFT != n ? lane[LEFT].near_mv : quiet_mv),
      .right_mv    (RIGHT != n ? lane[RIGHT].near_mv : quiet_mv),
      .open        (lane_open[n]),
      .centre_mv   (quiet_mv),
      .delay_ps    (far_delay_ps),
      .pre_cursor  (pre_cursor),
      .main_cursor (main_cursor),
      .post_cursor (post_cursor),
      .crosstalk   (crosstalk),
      .open_pad_mv (open_pad_mv),
      .far_mv      (far_mv)
    );

    rx_frontend_model #(.LANE(n)) u_frontend (
      .pad_mv         (far_mv),
      .cal            (fe_cal[n]),
      .trim           (fe_trim[5 * n +: 5]),
      .vref_mv        (vref_mv),
      .offset_mv      (fe_offset_mv[n]),
      .trim_step_mv   (trim_step_mv),
      .trim_zero_code (trim_zero_code),
      .settle_ns      (fe_settle_ns),
      .delay_ps       (converter_delay_ps),
      .dout           (fe_dout[n]),
      .listening      (listening[n])
    );
  end

  // ------------------------------------------------------------------------------
  // RX clock tree and data lanes
  // ------------------------------------------------------------------------------
  logic                  leaf, leaf_rstb, c2, c4;
  logic [DATA_LANES-1:0] data, data_listening, even, odd;

  rx_clock_tree_model #(.CLOCK_LANE(CLOCK_LANE)) u_tree (
    .root             (fe_dout[CLOCK_LANE]),
    .root_listening   (listening[CLOCK_LANE]),
    .rstb             (rx_div_rstb),
    .tree_delay_ps    (tree_delay_ps),
    .duty_error_ps    (duty_error_ps),
    .pattern_ps       (pattern_ps),
    .release_delay_ps (release_delay_ps),
    .retime_delay_ps  (retime_delay_ps),
    .stop_window_ns   (clock_stop_ns),
    .leaf             (leaf),
    .leaf_rstb        (leaf_rstb)
  );

  rx_replica_model #(.LANES(DATA_LANES)) u_replicas (
    .din          (fe_dout[DATA_LANES-1:0]),
    .listening_in (listening[DATA_LANES-1:0]),
    .delay_ps     (replica_delay_ps),
    .dout         (data),
    .listening    (data_listening)
  );

  rx_sampler_model #(.LANES(DATA_LANES)) u_samplers (
    .d              (data),
    .listening      (data_listening),
    .clk            (leaf),
    .rstb           (leaf_rstb),
    .setup_ps       (flop_setup_ps),
    .hold_ps        (flop_hold_ps),
    .flop_delay_ps  (flop_delay_ps),
    .latch_delay_ps (latch_delay_ps),
    .even           (even),
    .odd            (odd)
  );

  // The nine lanes' dividers share the leaf edges and the retimed reset, so
  // one pair stands for them all.
  rx_divider_model u_dividers (
    .clk      (leaf),
    .rstb     (leaf_rstb),
    .delay_ps (rx_div_delay_ps),
    .c2       (c2),
    .c4       (c4)
  );

  rx_demux_model u_demux (
    .even           (even),
    .odd            (odd),
    .c2             (c2),
    .c4             (c4),
    .stage_delay_ps (demux_delay_ps),
    .q              (demux_q)
  );

  assign rx_ck250 = c4;

endmodule
