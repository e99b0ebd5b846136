// ------------------------------------------------------------------------------
// towstack_rx_datapath.sv    deserialisers, word alignment, checkers, unsteering
// ------------------------------------------------------------------------------
module towstack_rx_datapath
  import towstack_pkg::*;
  import towstack_bitorder_pkg::*;
(
  input  logic           rx_ck250,
  input  logic           rst_n,         // sb_rst_n and rx_div_rstb, released on rx_ck250
  input  logic [71:0]    demux_q,
  output logic           rx_word_clk,
  output logic [127:0]   rx_data,

  // requests are toggles from sb_clk, already synchronised
  input  logic           align_request,
  input  logic           lane_check_request,
  input  logic           check_request,
  output logic           align_ack,
  output logic           lane_check_ack,
  output logic           check_ack,
  input  logic           repair_enable,
  input  logic [3:0]     repair_lane,

  output logic           align_found,
  output logic [3:0]     common_rotation,
  output logic [8:0]     align_error,
  output logic [8:0]     prbs_error,
  output logic [143:0]   error_count
);

  typedef enum logic [2:0] {IDLE, ALIGN, DECIDE, FLUSH_CHECK, CHECK} state_t;

  // ----------------------------------------------------------------------------
  // Deserialisers
  // ----------------------------------------------------------------------------
  state_t            state;
  logic              keep_rotation;
  logic [8:0]        word_count;
  logic [8:0]        zero_seen;
  logic              half;
  logic              word_edge;
  logic [7:0]        group   [LANES];
  logic [31:0]       history [LANES];

  assign rx_word_clk = half;
  assign word_edge   = half;          // rx_word_clk falls at this edge

  always_ff @(posedge rx_ck250 or negedge rst_n)
    if (!rst_n) begin
      half <= 1'b0;
      for (int p = 0; p < LANES; p++) begin
        group[p]   <= '0;
        history[p] <= '0;
      end
    end else begin
      half <= !half;
      for (int p = 0; p < LANES; p++) begin
        for (int k = 0; k < WORD; k++)
          group[p][k] <= demux_q[8 * p + demux_output(k)];
        history[p] <= {group[p], history[p][31:8]};
      end
    end

  // ----------------------------------------------------------------------------
  // Training word search, every rotation of every lane
  // ----------------------------------------------------------------------------
  logic        detected     [LANES];
  logic [3:0]  detected_rot [LANES];
  logic [3:0]  detected_id  [LANES];
  logic [15:0] aligned_next [LANES];

  // The search's result is held at the word edge and counted at the next one,
  // because search and count together took more than one rx_ck250 period at the
  // slow corner. ALIGN flushes its first words, so the count covers as many words,
  // one word earlier.
  logic        seen         [LANES];
  logic [3:0]  seen_rot     [LANES];
  logic [3:0]  seen_id      [LANES];

  // The search is gated to the alignment state, the only one that reads it. It
  // is the costliest logic to simulate, and the gate cuts the bench's time by
  // more than half.
  always_comb
    for (int p = 0; p < LANES; p++) begin
      detected[p]     = 1'b0;
      detected_rot[p] = '0;
      detected_id[p]  = '0;
      if (state == ALIGN)
        for (int r = 15; r >= 0; r--)
          if (training_valid(history[p][r +: 16])) begin
            detected[p]     = 1'b1;
            detected_rot[p] = 4'(r);
            detected_id[p]  = history[p][r + 7 +: 4];
          end
      aligned_next[p] = history[p][common_rotation +: 16];
    end

  // ----------------------------------------------------------------------------
  // Majority rotation
  // ----------------------------------------------------------------------------
  logic [3:0] lane_rot  [LANES];
  logic [3:0] lane_id   [LANES];
  logic [3:0] steady    [LANES];
  logic       majority_found;
  logic [3:0] majority_rot;

  always_comb begin
    logic [3:0] votes;
    majority_found = 1'b0;
    majority_rot   = '0;
    for (int r = 0; r < 16; r++) begin
      votes = '0;
      for (int p = 0; p < LANES; p++)
        votes = votes + 4'(steady[p] == 4'(STEADY) && lane_rot[p] == 4'(r));
      if (votes >= 4'd5) begin
        majority_found = 1'b1;
        majority_rot   = 4'(r);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Unsteering
  // ----------------------------------------------------------------------------
  logic        map_enable;
  logic [3:0]  map_lane;
  logic [15:0] aligned  [LANES];
  logic [15:0] logical  [LANES];
  logic [15:0] previous [LANES];

  function automatic int source_of(input int lane, input logic enable, input logic [3:0] dead);
    return (enable && lane < SPARE && dead == 4'(lane)) ? SPARE : lane;
  endfunction

  // ----------------------------------------------------------------------------
  // Lane numbers after unsteering
  // ----------------------------------------------------------------------------
  // A lane fails when it shows no steady rotation, another rotation than the
  // common one, or another lane's number. The spare carrying a repaired lane is
  // judged as that lane.
  logic       found;
  logic [3:0] rotation;
  logic [8:0] lane_wrong;

  always_comb begin
    found    = keep_rotation ? align_found : majority_found;
    rotation = keep_rotation ? common_rotation : majority_rot;
    for (int l = 0; l < LANES; l++)
      if (l == SPARE && map_enable)
        lane_wrong[l] = 1'b0;
      else
        lane_wrong[l] = !(found && steady[source_of(l, map_enable, map_lane)] == 4'(STEADY) &&
                          lane_rot[source_of(l, map_enable, map_lane)] == rotation &&
                          lane_id[source_of(l, map_enable, map_lane)] == 4'(l));
  end

  // ----------------------------------------------------------------------------
  // PRBS7 error counts
  // ----------------------------------------------------------------------------
  logic [4:0]   word_errors [LANES];
  logic [143:0] count_next;

  always_comb
    for (int l = 0; l < LANES; l++) begin
      word_errors[l] = prbs7_errors(previous[l][15:9], logical[l]);
      count_next[16 * l +: 16] = error_count[16 * l +: 16] > 16'hFFFF - 16'(word_errors[l])
                               ? 16'hFFFF : error_count[16 * l +: 16] + 16'(word_errors[l]);
    end

  // ----------------------------------------------------------------------------
  // Sequencing of the commands
  // ----------------------------------------------------------------------------

  always_ff @(posedge rx_ck250 or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      keep_rotation   <= 1'b0;
      word_count      <= '0;
      align_ack       <= 1'b0;
      lane_check_ack  <= 1'b0;
      check_ack       <= 1'b0;
      map_enable      <= 1'b0;
      map_lane        <= '0;
      align_found     <= 1'b0;
      common_rotation <= '0;
      align_error     <= '1;
      prbs_error      <= '1;
      error_count     <= '0;
      zero_seen       <= '0;
      rx_data         <= '0;
      for (int p = 0; p < LANES; p++) begin
        seen[p]     <= 1'b0;
        seen_rot[p] <= '0;
        seen_id[p]  <= '0;
        lane_rot[p] <= '0;
        lane_id[p]  <= '0;
        steady[p]   <= '0;
        aligned[p]  <= '0;
        logical[p]  <= '0;
        previous[p] <= '0;
      end
    end else if (word_edge) begin

      // search results of this word
      for (int p = 0; p < LANES; p++) begin
        seen[p]     <= detected[p];
        seen_rot[p] <= detected_rot[p];
        seen_id[p]  <= detected_id[p];
      end

      // aligned and unsteered words
      for (int p = 0; p < LANES; p++)
        aligned[p] <= aligned_next[p];
      for (int l = 0; l < LANES; l++) begin
        logical[l]  <= aligned[source_of(l, map_enable, map_lane)];
        previous[l] <= logical[l];
      end
      for (int l = 0; l < SPARE; l++)
        rx_data[16 * l +: 16] <= logical[l];

      case (state)
        IDLE: begin
          word_count <= '0;
          if (align_request != align_ack || lane_check_request != lane_check_ack) begin
            keep_rotation <= lane_check_request != lane_check_ack;
            map_enable    <= repair_enable;
            map_lane      <= repair_lane;
            for (int p = 0; p < LANES; p++)
              steady[p] <= '0;
            state <= ALIGN;
          end else if (check_request != check_ack) begin
            map_enable <= repair_enable;
            map_lane   <= repair_lane;
            state      <= FLUSH_CHECK;
          end
        end

        // a lane's rotation and number count once seen STEADY times in a row
        ALIGN: begin
          word_count <= word_count + 9'd1;
          for (int p = 0; p < LANES; p++) begin
            lane_rot[p] <= seen_rot[p];
            lane_id[p]  <= seen_id[p];
            if (!seen[p])
              steady[p] <= '0;
            else if (seen_rot[p] != lane_rot[p] || seen_id[p] != lane_id[p])
              steady[p] <= 4'd1;
            else if (steady[p] != 4'(STEADY))
              steady[p] <= steady[p] + 4'd1;
          end
          if (word_count == 9'(FLUSH + ALIGN_WORDS - 1))
            state <= DECIDE;
          else if (word_count < 9'(FLUSH))
            for (int p = 0; p < LANES; p++)
              steady[p] <= '0;
        end

        DECIDE: begin
          align_found     <= found;
          common_rotation <= rotation;
          align_error     <= lane_wrong;
          if (keep_rotation)
            lane_check_ack <= lane_check_request;
          else
            align_ack <= align_request;
          state <= IDLE;
        end

        // the counts are cleared only once the words after the map change are gone
        FLUSH_CHECK: begin
          word_count <= word_count + 9'd1;
          if (word_count == 9'(FLUSH - 1)) begin
            word_count  <= '0;
            error_count <= '0;
            zero_seen   <= '0;
            state       <= CHECK;
          end
        end

        // An all-zero word never occurs in PRBS7, so it marks a stuck lane that a
        // self-seeding checker would pass.
        CHECK: begin
          word_count <= word_count + 9'd1;
          error_count <= count_next;
          for (int l = 0; l < LANES; l++)
            if (logical[l] == 16'h0000)
              zero_seen[l] <= 1'b1;
          if (word_count == 9'(CHECK_WORDS - 1)) begin
            state <= IDLE;
            for (int l = 0; l < LANES; l++)
              prbs_error[l] <= count_next[16 * l +: 16] != 16'd0 || zero_seen[l] ||
                               logical[l] == 16'h0000;
            check_ack <= check_request;
          end
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
