// ------------------------------------------------------------------------------
// towstack_sb_slave.sv    sideband slave of the upper tier
// ------------------------------------------------------------------------------
module towstack_sb_slave (
  input  logic        sb_clk,
  input  logic        sb_rst_n,
  input  logic        sb_down,
  output logic        sb_up,

  output logic        write_strobe,
  output logic [7:0]  address,
  output logic [15:0] write_data,
  input  logic [15:0] read_data
);

  typedef enum logic [2:0] {IDLE, HEADER, DATA, READ, REPLY} state_t;

  state_t      state;
  logic [4:0]  bits_left;
  logic [8:0]  header;
  logic [16:0] reply;
  logic        reply_bit;

  // frame in
  always_ff @(posedge sb_clk or negedge sb_rst_n)
    if (!sb_rst_n) begin
      state        <= IDLE;
      bits_left    <= '0;
      header       <= '0;
      address      <= '0;
      write_data   <= '0;
      write_strobe <= 1'b0;
      reply        <= '0;
      reply_bit    <= 1'b0;
    end else begin
      write_strobe <= 1'b0;

      case (state)
        IDLE: begin
          reply_bit <= 1'b0;
          if (sb_down) begin
            bits_left <= 5'd9;
            state     <= HEADER;
          end
        end

        HEADER: begin
          header    <= {header[7:0], sb_down};
          bits_left <= bits_left - 5'd1;
          if (bits_left == 5'd1) begin
            address <= {header[6:0], sb_down};
            if (header[7]) begin
              bits_left <= 5'd16;
              state     <= DATA;
            end else begin
              state <= READ;
            end
          end
        end

        DATA: begin
          write_data <= {write_data[14:0], sb_down};
          bits_left  <= bits_left - 5'd1;
          if (bits_left == 5'd1) begin
            write_strobe <= 1'b1;
            reply_bit    <= 1'b1;
            reply        <= '0;
            bits_left    <= 5'd0;
            state        <= REPLY;
          end
        end

        READ: begin
          reply_bit <= 1'b1;
          reply     <= {read_data, 1'b0};
          bits_left <= 5'd16;
          state     <= REPLY;
        end

        REPLY: begin
          reply_bit <= reply[16];
          reply     <= reply << 1;
          if (bits_left == 5'd0)
            state <= IDLE;
          else
            bits_left <= bits_left - 5'd1;
        end

        default:
          state <= IDLE;
      endcase
    end

  // launch on the falling edge
  always_ff @(negedge sb_clk or negedge sb_rst_n)
    if (!sb_rst_n)
      sb_up <= 1'b0;
    else
      sb_up <= reply_bit;

endmodule
