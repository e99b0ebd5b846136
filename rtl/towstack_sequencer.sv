// ------------------------------------------------------------------------------
// towstack_sequencer.sv    bring-up sequencer with step time-outs
// ------------------------------------------------------------------------------
module towstack_sequencer
  import towstack_pkg::*;
(
  input  logic        clk,                  // word_clk
  input  logic        rst_n,
  input  logic        start,
  input  logic        force_repair,
  input  logic [3:0]  force_lane,

  output logic        sb_request,
  output logic        sb_write,
  output logic [7:0]  sb_address,
  output logic [15:0] sb_write_data,
  input  logic        sb_busy,
  input  logic        sb_done,
  input  logic        sb_failed,
  input  logic [15:0] sb_read_data,

  output logic        sb_hold,              // keeps sb_rst_n asserted
  output logic [1:0]  mode,
  output logic        repair_enable,
  output logic [3:0]  repair_lane,
  output logic [15:0] status,
  output logic        running,
  output logic        finished
);

  localparam logic [1:0] MODE_DATA  = 2'd0;
  localparam logic [1:0] MODE_TRAIN = 2'd1;
  localparam logic [1:0] MODE_PRBS  = 2'd2;

  // ----------------------------------------------------------------------------
  // Step lengths in word-clock cycles
  // ----------------------------------------------------------------------------
  // A read frame is 10 bits down and a start bit with 16 data bits up, a write
  // 26 bits down and a start bit up, each with its turnaround; the counts are
  // the ones the logic bench measures.
  localparam int SB_READ    = 58;
  localparam int SB_WRITE   = 56;
  localparam int HOLD       = 16;           // sb_rst_n low
  localparam int SETTLE     = 8;            // after the release
  localparam int CROSSING   = 16;           // command and acknowledge crossings, slave latency
  localparam int WAIT_CAL   = 2 * (6 * CAL_SLOT + CAL_EXIT + 2) + CROSSING;
  localparam int WAIT_ALIGN = FLUSH + ALIGN_WORDS + VOTE_WORDS + VERIFY_WORDS + 2 + CROSSING;
  localparam int WAIT_LANES = VERIFY_WORDS + 2 + CROSSING;
  localparam int WAIT_CHECK = FLUSH + CHECK_WORDS + 2 + CROSSING;

  localparam int STEP1 = 2 + SETTLE;
  localparam int STEP2 = SB_READ + SB_WRITE;
  localparam int STEP3 = WAIT_CAL + SB_READ;
  localparam int STEP4 = SB_WRITE + WAIT_ALIGN + SB_READ;
  localparam int STEP5 = SB_WRITE + WAIT_CHECK + SB_READ;
  localparam int STEP6 = 3 * SB_READ;
  localparam int STEP7 = 2 * SB_WRITE + WAIT_LANES + SB_READ;
  localparam int STEP8 = SB_WRITE + WAIT_CHECK + 2 * SB_READ;

  // each time-out is its step plus a quarter
  function automatic int timeout_of(input logic [3:0] step);
    case (step)
      4'd1:    return STEP1 + STEP1 / 4;
      4'd2:    return STEP2 + STEP2 / 4;
      4'd3:    return STEP3 + STEP3 / 4;
      4'd4:    return STEP4 + STEP4 / 4;
      4'd5:    return STEP5 + STEP5 / 4;
      4'd6:    return STEP6 + STEP6 / 4;
      4'd7:    return STEP7 + STEP7 / 4;
      4'd8:    return STEP8 + STEP8 / 4;
      default: return 0;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------
  typedef enum logic [4:0] {
    IDLE,
    S0_HOLD,
    S1_RELEASE, S1_SETTLE,
    S2_ID, S2_CAL,
    S3_WAIT, S3_POLL,
    S4_ALIGN, S4_WAIT, S4_POLL,
    S5_CHECK, S5_WAIT, S5_POLL,
    S6_STATE, S6_CAL_FAIL, S6_LANE_ERR, S6_DECIDE,
    S7_REPAIR, S7_CHECK, S7_WAIT, S7_POLL,
    S8_CHECK, S8_WAIT, S8_POLL, S8_LANE_ERR,
    READY, FAILED
  } state_t;

  function automatic logic [3:0] step_of(input state_t state);
    case (state)
      S1_RELEASE, S1_SETTLE:                            return 4'd1;
      S2_ID, S2_CAL:                                    return 4'd2;
      S3_WAIT, S3_POLL:                                 return 4'd3;
      S4_ALIGN, S4_WAIT, S4_POLL:                       return 4'd4;
      S5_CHECK, S5_WAIT, S5_POLL:                       return 4'd5;
      S6_STATE, S6_CAL_FAIL, S6_LANE_ERR, S6_DECIDE:    return 4'd6;
      S7_REPAIR, S7_CHECK, S7_WAIT, S7_POLL:            return 4'd7;
      S8_CHECK, S8_WAIT, S8_POLL, S8_LANE_ERR:          return 4'd8;
      default:                                          return 4'd0;
    endcase
  endfunction

  state_t      state;
  logic [3:0]  step;
  logic [10:0] timer;
  logic [8:0]  wait_count;
  logic        issued;
  logic [15:0] rx_state;
  logic [9:0]  dead;
  logic        ready;
  logic        failed;
  logic [2:0]  error_code;

  assign running = state != IDLE && state != READY && state != FAILED;

  // ----------------------------------------------------------------------------
  // Sideband operation of each state
  // ----------------------------------------------------------------------------
  logic        operation;

  always_comb begin
    operation     = 1'b1;
    sb_write      = 1'b0;
    sb_address    = ADDR_RX_STATE;
    sb_write_data = '0;
    case (state)
      S2_ID:                 sb_address = ADDR_RX_ID;
      S2_CAL:      begin sb_write = 1'b1; sb_address = ADDR_RX_CTRL; sb_write_data[RXC_CAL]        = 1'b1; end
      S4_ALIGN:    begin sb_write = 1'b1; sb_address = ADDR_RX_CTRL; sb_write_data[RXC_ALIGN]      = 1'b1; end
      S5_CHECK,
      S8_CHECK:    begin sb_write = 1'b1; sb_address = ADDR_RX_CTRL; sb_write_data[RXC_PRBS_CHECK] = 1'b1; end
      S7_REPAIR:   begin sb_write = 1'b1; sb_address = ADDR_RX_REPAIR; sb_write_data = {11'd0, repair_lane, repair_enable}; end
      S7_CHECK:    begin sb_write = 1'b1; sb_address = ADDR_RX_CTRL; sb_write_data[RXC_LANE_CHECK] = 1'b1; end
      S6_CAL_FAIL:           sb_address = ADDR_CAL_FAIL;
      S6_LANE_ERR,
      S8_LANE_ERR:           sb_address = ADDR_LANE_ERR;
      S3_POLL, S4_POLL, S5_POLL, S6_STATE, S7_POLL, S8_POLL:
                             sb_address = ADDR_RX_STATE;
      default:               operation  = 1'b0;
    endcase
    sb_request = operation && !issued && !sb_busy;
  end

  // ----------------------------------------------------------------------------
  // Dead lanes
  // ----------------------------------------------------------------------------
  logic [3:0] dead_count;
  logic [3:0] first_dead;

  always_comb begin
    dead_count = '0;
    first_dead = 4'hF;
    for (int n = FRONT_ENDS - 1; n >= 0; n--)
      if (dead[n]) begin
        first_dead = 4'(n);
      end
    for (int n = 0; n < LANES; n++)
      dead_count = dead_count + 4'(dead[n]);
  end

  assign status = {dead_count > 4'd7 ? 3'd7 : dead_count[2:0], first_dead,
                   error_code, failed, ready, step};

  // ----------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------
  state_t     next;
  logic [2:0] code;
  logic       complete;
  logic       clock_lost;

  assign complete = sb_done && issued;

  // a poll that finds no forwarded clock ends the bring-up at once
  assign clock_lost = !sb_read_data[RXS_CLOCK_PRESENT] || !sb_read_data[RXS_RELEASED];

  always_comb begin
    next = state;
    code = ERR_TIMEOUT;

    case (state)
      // before step 1: upper tier held in reset, repair map cleared at both ends
      S0_HOLD:
        if (wait_count == 9'(HOLD - 1))
          next = S1_RELEASE;

      // step 1: upper tier released on sb_clk
      S1_RELEASE:
        next = S1_SETTLE;
      S1_SETTLE:
        if (timer == 11'(2 + SETTLE - 1))
          next = S2_ID;

      // step 2: identification, then calibration started
      S2_ID:
        if (complete) begin
          code = ERR_SIDEBAND;
          if (sb_read_data != RX_ID_CODE)
            next = FAILED;
          else
            next = S2_CAL;
        end
      S2_CAL:
        if (complete)
          next = S3_WAIT;

      // step 3: ten front ends calibrated
      S3_WAIT:
        if (wait_count == 9'(WAIT_CAL - 1))
          next = S3_POLL;
      S3_POLL:
        if (complete && sb_read_data[RXS_CLOCK_CAL_BAD]) begin
          code = ERR_CLOCK_CAL;
          next = FAILED;
        end else if (complete && sb_read_data[RXS_CAL_DONE]) begin
          next = S4_ALIGN;
        end

      // step 4: clock present, dividers released, alignment on training words
      S4_ALIGN:
        if (complete)
          next = S4_WAIT;
      S4_WAIT:
        if (wait_count == 9'(WAIT_ALIGN - 1))
          next = S4_POLL;
      S4_POLL:
        if (complete && clock_lost) begin
          code = ERR_NO_CLOCK;
          next = FAILED;
        end else if (complete && sb_read_data[RXS_ALIGN_DONE]) begin
          code = ERR_ALIGN;
          if (sb_read_data[RXS_ALIGN_FOUND])
            next = S5_CHECK;
          else
            next = FAILED;
        end

      // step 5: PRBS check of nine lanes
      S5_CHECK:
        if (complete)
          next = S5_WAIT;
      S5_WAIT:
        if (wait_count == 9'(WAIT_CHECK - 1))
          next = S5_POLL;
      S5_POLL:
        if (complete && clock_lost) begin
          code = ERR_NO_CLOCK;
          next = FAILED;
        end else if (complete && sb_read_data[RXS_CHECKED]) begin
          next = S6_STATE;
        end

      // step 6: status read and the repair rule
      S6_STATE:
        if (complete && clock_lost) begin
          code = ERR_NO_CLOCK;
          next = FAILED;
        end else if (complete) begin
          next = S6_CAL_FAIL;
        end
      S6_CAL_FAIL:
        if (complete)
          next = S6_LANE_ERR;
      S6_LANE_ERR:
        if (complete)
          next = S6_DECIDE;
      S6_DECIDE:
        if (dead[CLOCK_LANE]) begin
          code = ERR_CLOCK_CAL;
          next = FAILED;
        end else if (dead_count > 4'd1) begin
          code = ERR_TWO_DEAD;
          next = FAILED;
        end else if (dead_count == 4'd0 || dead[SPARE]) begin
          next = READY;
        end else begin
          next = S7_REPAIR;
        end

      // step 7: both ends switched, lane numbers checked again
      S7_REPAIR:
        if (complete)
          next = S7_CHECK;
      S7_CHECK:
        if (complete)
          next = S7_WAIT;
      S7_WAIT:
        if (wait_count == 9'(WAIT_LANES - 1))
          next = S7_POLL;
      S7_POLL:
        if (complete && clock_lost) begin
          code = ERR_NO_CLOCK;
          next = FAILED;
        end else if (complete && sb_read_data[RXS_ALIGN_DONE]) begin
          next = S8_CHECK;
        end

      // step 8: PRBS check on the repaired link
      S8_CHECK:
        if (complete)
          next = S8_WAIT;
      S8_WAIT:
        if (wait_count == 9'(WAIT_CHECK - 1))
          next = S8_POLL;
      S8_POLL:
        if (complete && clock_lost) begin
          code = ERR_NO_CLOCK;
          next = FAILED;
        end else if (complete && sb_read_data[RXS_CHECKED]) begin
          next = S8_LANE_ERR;
        end
      S8_LANE_ERR:
        if (complete) begin
          code = ERR_REPAIR;
          if (sb_read_data[8:0] != 9'd0)
            next = FAILED;
          else
            next = READY;
        end

      default: ;
    endcase

    // failed frame or time-out of the running step
    if (complete && sb_failed) begin
      code = ERR_SIDEBAND;
      next = FAILED;
    end else if (step_of(state) != 4'd0 && next == state && timer == 11'(timeout_of(step) - 1)) begin
      code = (rx_state[RXS_RELEASED] && !rx_state[RXS_CLOCK_PRESENT]) ? ERR_NO_CLOCK : ERR_TIMEOUT;
      next = FAILED;
    end

    // a start restarts from any state
    if (start)
      next = S0_HOLD;
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      step          <= '0;
      timer         <= '0;
      wait_count    <= '0;
      issued        <= 1'b0;
      rx_state      <= '0;
      dead          <= '0;
      ready         <= 1'b0;
      failed        <= 1'b0;
      error_code    <= ERR_NONE;
      sb_hold       <= 1'b0;
      mode          <= MODE_DATA;
      repair_enable <= 1'b0;
      repair_lane   <= '0;
      finished      <= 1'b0;
    end else if (start) begin
      state         <= next;
      step          <= '0;
      timer         <= '0;
      wait_count    <= '0;
      issued        <= 1'b0;
      rx_state      <= '0;
      dead          <= '0;
      ready         <= 1'b0;
      failed        <= 1'b0;
      error_code    <= ERR_NONE;
      sb_hold       <= 1'b1;
      mode          <= MODE_TRAIN;
      repair_enable <= 1'b0;
      repair_lane   <= '0;
      finished      <= 1'b0;
    end else begin
      state <= next;

      // frames
      if (sb_request)
        issued <= 1'b1;
      if (complete) begin
        issued <= 1'b0;
        if (!sb_write)
          rx_state <= sb_read_data;
      end

      // step timer and waits within a step
      if (step_of(next) != step_of(state)) begin
        timer <= '0;
        if (step_of(next) != 4'd0)
          step <= step_of(next);
      end else begin
        timer <= timer + 11'd1;
      end
      if (next != state)
        wait_count <= '0;
      else
        wait_count <= wait_count + 9'd1;

      // sideband reset, lane words and the repair map
      if (state == S0_HOLD && next == S1_RELEASE)
        sb_hold <= 1'b0;
      if ((next == S5_CHECK && state == S4_POLL) || (next == S8_CHECK && state == S7_POLL))
        mode <= MODE_PRBS;
      if (next == S7_REPAIR) begin
        repair_enable <= 1'b1;
        repair_lane   <= first_dead;
        mode          <= MODE_TRAIN;
      end
      if (next == READY)
        mode <= MODE_DATA;

      // Dead lanes. A forced repair names one of the nine lanes and never the
      // clock lane, whose bit would read as a failed clock calibration.
      if (complete && state == S6_CAL_FAIL)
        dead <= dead | sb_read_data[9:0] | {1'b0, force_repair ? 9'(1) << force_lane : 9'd0};
      if (complete && (state == S6_LANE_ERR || state == S8_LANE_ERR))
        dead <= dead | {1'b0, sb_read_data[8:0]};
      if (next == FAILED && (code == ERR_NO_CLOCK || code == ERR_CLOCK_CAL))
        dead[CLOCK_LANE] <= 1'b1;

      // end of bring-up
      if (next == FAILED && state != FAILED)
        error_code <= code;
      if ((next == FAILED || next == READY) && next != state) begin
        ready    <= next == READY;
        failed   <= next == FAILED;
        finished <= 1'b1;
      end
    end

endmodule
