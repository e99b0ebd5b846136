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
  output logic [LANES * ERRCNT_BITS - 1:0] error_count
);

  typedef enum logic [2:0] {IDLE, SEARCH, VOTE, VERIFY, FLUSH_CHECK, CHECK} state_t;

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
  logic [23:0]       history [LANES];
  logic [15:0]       aligned [LANES];

  assign rx_word_clk = half;
  assign word_edge   = half;          // rx_word_clk falls at this edge

  // A rotation of 8 or more is taken one rx_ck250 period after the word edge,
  // once the word has moved down by a group, so the shifter spans 8 rotations
  // and the history three groups. aligned therefore loads on either edge.
  always_ff @(posedge rx_ck250 or negedge rst_n)
    if (!rst_n) begin
      half <= 1'b0;
      for (int p = 0; p < LANES; p++) begin
        group[p]   <= '0;
        history[p] <= '0;
        aligned[p] <= '0;
      end
    end else begin
      half <= !half;
      for (int p = 0; p < LANES; p++) begin
        for (int k = 0; k < WORD; k++)
          group[p][k] <= demux_q[8 * p + demux_output(k)];
        history[p] <= {group[p], history[p][23:8]};
        if (half != common_rotation[3])
          aligned[p] <= history[p][common_rotation[2:0] +: 16];
      end
    end

  // ----------------------------------------------------------------------------
  // Header search over the 16 rotations
  // ----------------------------------------------------------------------------
  // The header holds the training word's only run of five ones, so exactly one
  // rotation of a training stream matches it and the match is one-hot. It is
  // registered at the word edge before it is encoded, which keeps the path
  // from the history, one rx_ck250 period, to a single comparison.
  logic [15:0] match    [LANES];
  logic        seen     [LANES];
  logic [3:0]  seen_rot [LANES];

  always_comb
    for (int p = 0; p < LANES; p++) begin
      seen[p]     = |match[p];
      seen_rot[p] = '0;
      for (int r = 0; r < 16; r++)
        if (match[p][r])
          seen_rot[p] = seen_rot[p] | 4'(r);
    end

  // ----------------------------------------------------------------------------
  // Majority rotation
  // ----------------------------------------------------------------------------
  // A rotation that five of the nine lanes hold is held by one of lanes 0 to 4,
  // so their rotations are tried in turn, one a word.
  logic [3:0] lane_rot [LANES];
  logic [3:0] steady   [LANES];
  logic [3:0] candidate;
  logic [3:0] agree;

  always_comb begin
    candidate = lane_rot[word_count[2:0]];
    agree     = '0;
    for (int p = 0; p < LANES; p++)
      agree = agree + 4'(steady[p] == 4'(STEADY) && lane_rot[p] == candidate);
  end

  // ----------------------------------------------------------------------------
  // Unsteering
  // ----------------------------------------------------------------------------
  logic        map_enable;
  logic [3:0]  map_lane;
  logic [15:0] logical  [LANES];
  logic [15:0] previous [LANES];

  function automatic int source_of(input int lane, input logic enable, input logic [3:0] dead);
    return (enable && lane < SPARE && dead == 4'(lane)) ? SPARE : lane;
  endfunction

  // ----------------------------------------------------------------------------
  // PRBS7 error counts
  // ----------------------------------------------------------------------------
  logic [4:0] word_errors [LANES];

  always_comb
    for (int l = 0; l < LANES; l++)
      word_errors[l] = prbs7_errors(previous[l][15:9], logical[l]);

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
        match[p]    <= '0;
        lane_rot[p] <= '0;
        steady[p]   <= '0;
        logical[p]  <= '0;
        previous[p] <= '0;
      end
    end else if (word_edge) begin

      // unsteered words
      for (int l = 0; l < LANES; l++) begin
        logical[l]  <= aligned[source_of(l, map_enable, map_lane)];
        previous[l] <= logical[l];
      end
      for (int l = 0; l < SPARE; l++)
        rx_data[16 * l +: 16] <= logical[l];

      case (state)
        IDLE: begin
          word_count <= '0;
          if (lane_check_request != lane_check_ack) begin
            keep_rotation <= 1'b1;
            map_enable    <= repair_enable;
            map_lane      <= repair_lane;
            state         <= VERIFY;
          end else if (align_request != align_ack) begin
            keep_rotation   <= 1'b0;
            map_enable      <= repair_enable;
            map_lane        <= repair_lane;
            align_found     <= 1'b0;
            common_rotation <= '0;
            state           <= SEARCH;
          end else if (check_request != check_ack) begin
            map_enable <= repair_enable;
            map_lane   <= repair_lane;
            state      <= FLUSH_CHECK;
          end
        end

        // a lane's rotation counts once seen STEADY times in a row
        SEARCH: begin
          word_count <= word_count + 9'd1;
          for (int p = 0; p < LANES; p++) begin
            for (int r = 0; r < 16; r++)
              match[p][r] <= history[p][r +: 7] == TRAIN_HEADER;
            lane_rot[p] <= seen_rot[p];
            if (word_count < 9'(FLUSH) || !seen[p])
              steady[p] <= '0;
            else if (seen_rot[p] != lane_rot[p])
              steady[p] <= 4'd1;
            else if (steady[p] != 4'(STEADY))
              steady[p] <= steady[p] + 4'd1;
          end
          if (word_count == 9'(FLUSH + ALIGN_WORDS - 1)) begin
            word_count <= '0;
            state      <= VOTE;
          end
        end

        VOTE: begin
          word_count <= word_count + 9'd1;
          if (agree >= 4'd5) begin
            align_found     <= 1'b1;
            common_rotation <= candidate;
          end
          if (word_count == 9'(VOTE_WORDS - 1)) begin
            word_count <= '0;
            state      <= VERIFY;
          end
        end

        // A lane fails unless its word at the common rotation, after
        // unsteering, is its own training word in each of STEADY words, which
        // catches no steady rotation, another rotation and another lane's
        // number alike. The spare carrying a repaired lane is judged as that lane.
        VERIFY: begin
          word_count <= word_count + 9'd1;
          for (int l = 0; l < LANES; l++)
            if (l == SPARE && map_enable)
              align_error[l] <= 1'b0;
            else if (word_count == 9'd0)
              align_error[l] <= !align_found;
            else if (word_count >= 9'(FLUSH))
              align_error[l] <= align_error[l] || logical[l] != training_word(4'(l));
          if (word_count == 9'(VERIFY_WORDS - 1)) begin
            if (keep_rotation)
              lane_check_ack <= lane_check_request;
            else
              align_ack <= align_request;
            state <= IDLE;
          end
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

        // The counts are saturating in meaning: CHECK_WORDS words of 16 bits
        // give at most 4,096 errors, which 13 bits hold, so no count reaches
        // its limit within a check. An all-zero word never occurs in PRBS7, so
        // it marks a stuck lane that a self-seeding checker would pass.
        CHECK: begin
          word_count <= word_count + 9'd1;
          for (int l = 0; l < LANES; l++) begin
            error_count[ERRCNT_BITS * l +: ERRCNT_BITS] <=
              error_count[ERRCNT_BITS * l +: ERRCNT_BITS] + ERRCNT_BITS'(word_errors[l]);
            if (logical[l] == 16'h0000)
              zero_seen[l] <= 1'b1;
          end
          if (word_count == 9'(CHECK_WORDS - 1)) begin
            state <= IDLE;
            for (int l = 0; l < LANES; l++)
              prbs_error[l] <= error_count[ERRCNT_BITS * l +: ERRCNT_BITS] != '0 ||
                               word_errors[l] != '0 || zero_seen[l] || logical[l] == 16'h0000;
            check_ack <= check_request;
          end
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
