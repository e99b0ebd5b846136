// ------------------------------------------------------------------------------
// towstack_pkg.sv    register map, training word and PRBS7 of the link
// ------------------------------------------------------------------------------
package towstack_pkg;

  localparam int LANES      = 9;     // d0..d7 and the spare
  localparam int FRONT_ENDS = 10;    // nine lanes and the clock lane
  localparam int SPARE      = 8;
  localparam int CLOCK_LANE = 9;

  // ----------------------------------------------------------------------------
  // Register map
  // ----------------------------------------------------------------------------
  localparam logic [7:0] ADDR_CTRL      = 8'h00;
  localparam logic [7:0] ADDR_STATUS    = 8'h01;
  localparam logic [7:0] ADDR_REPAIR    = 8'h02;
  localparam logic [7:0] ADDR_CAL_FAIL  = 8'h03;
  localparam logic [7:0] ADDR_LANE_ERR  = 8'h04;
  localparam logic [7:0] ADDR_RX_STATE  = 8'h05;
  localparam logic [7:0] ADDR_RX_ID     = 8'h06;
  localparam logic [7:0] ADDR_RX_CTRL   = 8'h07;
  localparam logic [7:0] ADDR_RX_REPAIR = 8'h08;
  localparam logic [7:0] ADDR_TRIM      = 8'h10;
  localparam logic [7:0] ADDR_ERRCNT    = 8'h20;

  localparam logic [15:0] RX_ID_CODE = 16'h7A51;

  // ----------------------------------------------------------------------------
  // Upper-tier timing known to the sequencer
  // ----------------------------------------------------------------------------
  localparam int CAL_SLOT     = 8;              // sb_clk cycles per comparison
  localparam int CAL_EXIT     = 8;              // sb_clk cycles from cal low to the release
  localparam int FLUSH        = 4;              // words dropped after a command
  localparam int ALIGN_WORDS  = 16;             // words watched for a steady rotation
  localparam int STEADY       = 8;              // equal detections that make a rotation
  localparam int VOTE_WORDS   = 5;              // lanes whose rotations are tried for the majority
  localparam int VERIFY_WORDS = FLUSH + STEADY; // lane numbers checked after a flush
  localparam int CHECK_WORDS  = 256;            // words of one PRBS check
  localparam int ERRCNT_BITS  = 13;             // holds the 4,096 errors of a whole check

  // RX_STATE bits
  localparam int RXS_CAL_DONE      = 0;
  localparam int RXS_CLOCK_PRESENT = 1;
  localparam int RXS_RELEASED      = 2;
  localparam int RXS_ALIGN_DONE    = 3;
  localparam int RXS_ALIGN_FOUND   = 4;
  localparam int RXS_CHECKED       = 5;
  localparam int RXS_REPAIRED      = 6;
  localparam int RXS_CLOCK_CAL_BAD = 7;

  // RX_CTRL command bits, each a write-one pulse
  localparam int RXC_CAL        = 0;
  localparam int RXC_ALIGN      = 1;
  localparam int RXC_LANE_CHECK = 2;
  localparam int RXC_PRBS_CHECK = 3;

  // error codes in STATUS
  localparam logic [2:0] ERR_NONE      = 3'd0;
  localparam logic [2:0] ERR_SIDEBAND  = 3'd1;
  localparam logic [2:0] ERR_TIMEOUT   = 3'd2;
  localparam logic [2:0] ERR_NO_CLOCK  = 3'd3;
  localparam logic [2:0] ERR_CLOCK_CAL = 3'd4;
  localparam logic [2:0] ERR_ALIGN     = 3'd5;
  localparam logic [2:0] ERR_TWO_DEAD  = 3'd6;
  localparam logic [2:0] ERR_REPAIR    = 3'd7;

  // ----------------------------------------------------------------------------
  // Training word
  // ----------------------------------------------------------------------------
  // Serial bits 0..6 are the header 0111110, the only run of five ones in the
  // word, so each of its 16 rotations differs. The lane number follows with its
  // complement.
  localparam logic [6:0] TRAIN_HEADER = 7'b0111110;

  function automatic logic [15:0] training_word(input logic [3:0] lane);
    return {1'b0, ~lane, lane, TRAIN_HEADER};
  endfunction

  function automatic logic training_valid(input logic [15:0] word);
    return word[6:0] == TRAIN_HEADER && word[14:11] == ~word[10:7] && !word[15];
  endfunction

  // ----------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1, bit j of a word is serial position j
  // ----------------------------------------------------------------------------
  // history holds the last seven bits, bit 0 the oldest
  function automatic logic [22:0] prbs7_extend(input logic [6:0] history);
    logic [22:0] bits;
    bits       = '0;
    bits[6:0]  = history;
    for (int j = 0; j < 16; j++)
      bits[7 + j] = bits[j] ^ bits[j + 1];
    return bits;
  endfunction

  function automatic logic [4:0] prbs7_errors(input logic [6:0] history, input logic [15:0] word);
    logic [22:0] bits;
    logic [4:0]  count;
    bits  = {word, history};
    count = '0;
    for (int j = 0; j < 16; j++)
      count = count + 5'(bits[7 + j] ^ bits[j] ^ bits[j + 1]);
    return count;
  endfunction

endpackage
