// ------------------------------------------------------------------------------
// towstack_rx.sv    upper tier: sideband slave, calibration, receive lanes
// ------------------------------------------------------------------------------
module towstack_rx
  import towstack_pkg::*;
(
  input  logic           sb_clk,
  input  logic           sb_rst_n,
  input  logic           sb_down,
  output logic           sb_up,

  output logic [9:0]     fe_cal,
  output logic [49:0]    fe_trim,
  input  logic [9:0]     fe_dout,

  output logic           rx_div_rstb,
  input  logic           rx_ck250,
  input  logic [71:0]    demux_q,
  output logic           rx_word_clk,
  output logic [127:0]   rx_data
);

  // ----------------------------------------------------------------------------
  // Sideband slave
  // ----------------------------------------------------------------------------
  logic        write_strobe;
  logic [7:0]  address;
  logic [15:0] write_data;
  logic [15:0] read_data;

  towstack_sb_slave u_slave (
    .sb_clk, .sb_rst_n, .sb_down, .sb_up,
    .write_strobe, .address, .write_data, .read_data);

  logic       command_cal, command_align, command_lane_check, command_check;
  logic       trim_write;

  assign command_cal        = write_strobe && address == ADDR_RX_CTRL && write_data[RXC_CAL];
  assign command_align      = write_strobe && address == ADDR_RX_CTRL && write_data[RXC_ALIGN];
  assign command_lane_check = write_strobe && address == ADDR_RX_CTRL && write_data[RXC_LANE_CHECK];
  assign command_check      = write_strobe && address == ADDR_RX_CTRL && write_data[RXC_PRBS_CHECK];
  assign trim_write         = write_strobe && address >= ADDR_TRIM && address < ADDR_TRIM + 8'd10;

  // ----------------------------------------------------------------------------
  // Calibration
  // ----------------------------------------------------------------------------
  logic [9:0] cal_fail;
  logic       cal_done;

  towstack_calibration u_calibration (
    .sb_clk, .sb_rst_n,
    .start      (command_cal),
    .trim_write,
    .trim_lane  (4'(address - ADDR_TRIM)),
    .trim_code  (write_data[4:0]),
    .fe_dout, .fe_cal, .fe_trim, .cal_fail,
    .done       (cal_done),
    .rx_div_rstb);

  // ----------------------------------------------------------------------------
  // Receive lanes on the forwarded clock
  // ----------------------------------------------------------------------------
  // The forwarded clock stops while sb_rst_n or rx_div_rstb is low, so its
  // registers are reset asynchronously and released on their own clock.
  logic rx_rst_n;

  towstack_reset_sync u_rx_reset (
    .clk(rx_ck250), .rst_n(sb_rst_n && rx_div_rstb), .rst_sync_n(rx_rst_n));

  logic          align_request, lane_check_request, check_request;
  logic          align_request_rx, lane_check_request_rx, check_request_rx;
  logic          align_ack, lane_check_ack, check_ack;
  logic          align_ack_sb, lane_check_ack_sb, check_ack_sb;
  logic          repair_enable;
  logic [3:0]    repair_lane;
  logic          align_found;
  logic [3:0]    common_rotation;
  logic [8:0]    align_error, prbs_error;
  logic [LANES * ERRCNT_BITS - 1:0] error_count;

  towstack_sync #(.WIDTH(3)) u_request_sync (
    .clk(rx_ck250), .rst_n(rx_rst_n),
    .d({align_request, lane_check_request, check_request}),
    .q({align_request_rx, lane_check_request_rx, check_request_rx}));

  towstack_rx_datapath u_datapath (
    .rx_ck250, .rst_n(rx_rst_n), .demux_q, .rx_word_clk, .rx_data,
    .align_request      (align_request_rx),
    .lane_check_request (lane_check_request_rx),
    .check_request      (check_request_rx),
    .align_ack, .lane_check_ack, .check_ack,
    .repair_enable, .repair_lane,
    .align_found, .common_rotation, .align_error, .prbs_error, .error_count);

  towstack_sync #(.WIDTH(3)) u_ack_sync (
    .clk(sb_clk), .rst_n(sb_rst_n),
    .d({align_ack, lane_check_ack, check_ack}),
    .q({align_ack_sb, lane_check_ack_sb, check_ack_sb}));

  // ----------------------------------------------------------------------------
  // Forwarded clock presence
  // ----------------------------------------------------------------------------
  // The counter's top bit toggles every 32 ns, slow enough for sb_clk to see.
  logic [2:0] beat;
  logic       beat_sb, beat_last;
  logic [3:0] quiet;
  logic       clock_present;

  // The counter's clock leaves the divider through a gate, so that its tree is
  // built apart from the divider's output, which also enables every word
  // register. sb_rst_n holds the divider low, so the gate passes it unchanged.
  logic beat_clk;
  assign beat_clk = rx_word_clk && sb_rst_n;

  always_ff @(posedge beat_clk or negedge rx_rst_n)
    if (!rx_rst_n)
      beat <= '0;
    else
      beat <= beat + 3'd1;

  towstack_sync u_beat_sync (.clk(sb_clk), .rst_n(sb_rst_n), .d(beat[2]), .q(beat_sb));

  always_ff @(posedge sb_clk or negedge sb_rst_n)
    if (!sb_rst_n) begin
      beat_last     <= 1'b0;
      quiet         <= '1;
      clock_present <= 1'b0;
    end else begin
      beat_last <= beat_sb;
      if (beat_sb != beat_last)
        quiet <= '0;
      else if (quiet != 4'hF)
        quiet <= quiet + 4'd1;
      clock_present <= quiet < 4'd8;
    end

  // ----------------------------------------------------------------------------
  // Upper-tier registers
  // ----------------------------------------------------------------------------
  logic         align_pending, lane_check_pending, check_pending;
  logic         align_done, checked;
  logic [8:0]   lane_error;
  logic         align_found_sb;
  logic [3:0]   rotation_sb;

  always_ff @(posedge sb_clk or negedge sb_rst_n)
    if (!sb_rst_n) begin
      align_request      <= 1'b0;
      lane_check_request <= 1'b0;
      check_request      <= 1'b0;
      align_pending      <= 1'b0;
      lane_check_pending <= 1'b0;
      check_pending      <= 1'b0;
      align_done         <= 1'b0;
      checked            <= 1'b0;
      lane_error         <= '1;
      align_found_sb     <= 1'b0;
      rotation_sb        <= '0;
      repair_enable      <= 1'b0;
      repair_lane        <= '0;
    end else begin

      // commands
      if (command_cal) begin
        align_request      <= 1'b0;
        lane_check_request <= 1'b0;
        check_request      <= 1'b0;
        align_pending      <= 1'b0;
        lane_check_pending <= 1'b0;
        check_pending      <= 1'b0;
        align_done         <= 1'b0;
        checked            <= 1'b0;
        align_found_sb     <= 1'b0;
        lane_error         <= '1;
      end
      if (command_align && !align_pending) begin
        align_request <= !align_request;
        align_pending <= 1'b1;
        align_done    <= 1'b0;
        checked       <= 1'b0;
      end
      if (command_lane_check && !lane_check_pending) begin
        lane_check_request <= !lane_check_request;
        lane_check_pending <= 1'b1;
        align_done         <= 1'b0;
        checked            <= 1'b0;
      end
      if (command_check && !check_pending) begin
        check_request <= !check_request;
        check_pending <= 1'b1;
        checked       <= 1'b0;
      end
      if (write_strobe && address == ADDR_RX_REPAIR) begin
        repair_enable <= write_data[0];
        repair_lane   <= write_data[4:1];
      end

      // results, steady once the acknowledge has crossed
      if (align_pending && align_ack_sb == align_request) begin
        align_pending  <= 1'b0;
        align_done     <= 1'b1;
        align_found_sb <= align_found;
        rotation_sb    <= common_rotation;
        lane_error     <= lane_error | align_error;
      end
      if (lane_check_pending && lane_check_ack_sb == lane_check_request) begin
        lane_check_pending <= 1'b0;
        align_done         <= 1'b1;
        align_found_sb     <= align_found;
        lane_error         <= lane_error | align_error;
      end
      if (check_pending && check_ack_sb == check_request) begin
        check_pending  <= 1'b0;
        checked        <= 1'b1;
        lane_error     <= align_error | prbs_error;
      end
    end

  // ----------------------------------------------------------------------------
  // Read mux
  // ----------------------------------------------------------------------------
  logic [15:0] rx_state;

  always_comb begin
    rx_state                    = '0;
    rx_state[RXS_CAL_DONE]      = cal_done;
    rx_state[RXS_CLOCK_PRESENT] = clock_present;
    rx_state[RXS_RELEASED]      = rx_div_rstb;
    rx_state[RXS_ALIGN_DONE]    = align_done;
    rx_state[RXS_ALIGN_FOUND]   = align_found_sb;
    rx_state[RXS_CHECKED]       = checked;
    rx_state[RXS_REPAIRED]      = repair_enable;
    rx_state[RXS_CLOCK_CAL_BAD] = cal_fail[CLOCK_LANE];
    rx_state[11:8]              = rotation_sb;
  end

  // The error counts are read straight from the forwarded clock's domain.
  // They count only between a check command and its acknowledge, and read as
  // zero while check_pending covers that span, so the crossing is quasi-static.
  // Each TRIM_n and ERRCNT_n address is decoded on its own, which keeps a
  // multiplier out of the index.
  always_comb begin
    read_data = '0;
    case (address)
      ADDR_CAL_FAIL:  read_data = 16'(cal_fail);
      ADDR_LANE_ERR:  read_data = 16'(lane_error);
      ADDR_RX_STATE:  read_data = rx_state;
      ADDR_RX_ID:     read_data = RX_ID_CODE;
      ADDR_RX_REPAIR: read_data = {11'd0, repair_lane, repair_enable};
      default: begin
        for (int n = 0; n < FRONT_ENDS; n++)
          if (address == ADDR_TRIM + 8'(n))
            read_data = 16'(fe_trim[5 * n +: 5]);
        for (int n = 0; n < LANES; n++)
          if (address == ADDR_ERRCNT + 8'(n) && !check_pending)
            read_data = 16'(error_count[ERRCNT_BITS * n +: ERRCNT_BITS]);
      end
    endcase
  end

endmodule
