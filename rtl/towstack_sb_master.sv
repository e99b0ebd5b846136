// ------------------------------------------------------------------------------
// towstack_sb_master.sv    sideband master on the lower word clock
// ------------------------------------------------------------------------------
module towstack_sb_master #(
  parameter int REPLY_TIMEOUT = 16          // sb_clk cycles without a start bit
) (
  input  logic        clk,                  // word_clk
  input  logic        rst_n,

  input  logic        abort,                // drops the frame in flight
  input  logic        request,
  input  logic        write,
  input  logic [7:0]  address,
  input  logic [15:0] write_data,
  output logic        busy,
  output logic        done,
  output logic        failed,
  output logic [15:0] read_data,

  output logic        sb_clk,
  output logic        sb_down,
  input  logic        sb_up
);

  typedef enum logic [1:0] {IDLE, SEND, REPLY, RECEIVE} state_t;

  state_t      state;
  logic [25:0] frame;
  logic [4:0]  bits_left;
  logic [4:0]  timer;
  logic        write_frame;

  // sb_clk falls at a word edge where it is high and rises where it is low
  logic launch, take;
  assign launch = sb_clk;
  assign take   = !sb_clk;
  assign busy   = state != IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sb_clk      <= 1'b0;
      sb_down     <= 1'b0;
      state       <= IDLE;
      frame       <= '0;
      bits_left   <= '0;
      timer       <= '0;
      write_frame <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      read_data   <= '0;
    end else begin
      sb_clk <= !sb_clk;
      done   <= 1'b0;

      case (state)
        IDLE:
          if (request) begin
            state       <= SEND;
            write_frame <= write;
            frame       <= {1'b1, write, address, write ? write_data : 16'h0000};
            bits_left   <= write ? 5'd26 : 5'd10;
            failed      <= 1'b0;
          end

        SEND:
          if (launch) begin
            if (bits_left != 0) begin
              sb_down   <= frame[25];
              frame     <= frame << 1;
              bits_left <= bits_left - 5'd1;
            end else begin
              sb_down <= 1'b0;
              timer   <= '0;
              state   <= REPLY;
            end
          end

        // start bit of the reply
        REPLY:
          if (take) begin
            if (sb_up) begin
              if (write_frame) begin
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                bits_left <= 5'd16;
                state     <= RECEIVE;
              end
            end else if (timer == 5'(REPLY_TIMEOUT)) begin
              failed <= 1'b1;
              done   <= 1'b1;
              state  <= IDLE;
            end else begin
              timer <= timer + 5'd1;
            end
          end

        RECEIVE:
          if (take) begin
            read_data <= {read_data[14:0], sb_up};
            bits_left <= bits_left - 5'd1;
            if (bits_left == 5'd1) begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end

        default:
          state <= IDLE;
      endcase

      // A restart resets the upper tier, which would take the tail of the
      // frame in flight for a new one, so the frame ends here.
      if (abort) begin
        state   <= IDLE;
        sb_down <= 1'b0;
        done    <= 1'b0;
      end
    end

endmodule
