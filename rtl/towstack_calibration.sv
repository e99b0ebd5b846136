// ------------------------------------------------------------------------------
// towstack_calibration.sv    offset search of the ten front ends
// ------------------------------------------------------------------------------
module towstack_calibration
  import towstack_pkg::*;
#(
  parameter int SLOT = CAL_SLOT,
  parameter int EXIT = CAL_EXIT
) (
  input  logic        sb_clk,
  input  logic        sb_rst_n,
  input  logic        start,

  input  logic        trim_write,
  input  logic [3:0]  trim_lane,
  input  logic [4:0]  trim_code,

  input  logic [9:0]  fe_dout,
  output logic [9:0]  fe_cal,
  output logic [49:0] fe_trim,
  output logic [9:0]  cal_fail,
  output logic        done,
  output logic        rx_div_rstb
);

  typedef enum logic [1:0] {IDLE, SEARCH, ZERO, LEAVE} state_t;

  state_t     state;
  logic [4:0] mask;
  logic [3:0] count;
  logic [9:0] dout_sync;
  logic       slot_end;

  towstack_sync #(.WIDTH(10)) u_dout_sync (
    .clk(sb_clk), .rst_n(sb_rst_n), .d(fe_dout), .q(dout_sync));

  // dout is read at least SLOT - 3 cycles (80 ns) after a code change, against a
  // settling of 50 ns in the front end
  assign slot_end = count == 4'(SLOT - 1);

  // a bit is kept while dout stays high, then the next one is tried
  logic [49:0] trial;

  always_comb
    for (int n = 0; n < 10; n++)
      trial[5 * n +: 5] = (dout_sync[n] ? fe_trim[5 * n +: 5] : fe_trim[5 * n +: 5] & ~mask)
                          | (mask >> 1);

  always_ff @(posedge sb_clk or negedge sb_rst_n)
    if (!sb_rst_n) begin
      state       <= IDLE;
      mask        <= '0;
      count       <= '0;
      fe_cal      <= '0;
      fe_trim     <= {10{5'd16}};
      cal_fail    <= '0;
      done        <= 1'b0;
      rx_div_rstb <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state       <= SEARCH;
            mask        <= 5'b10000;
            count       <= '0;
            fe_cal      <= '1;
            fe_trim     <= {10{5'b10000}};
            cal_fail    <= '0;
            done        <= 1'b0;
            rx_div_rstb <= 1'b0;
          end else if (trim_write && trim_lane <= 4'd9) begin
            fe_trim[5 * trim_lane +: 5] <= trim_code;
          end
        end

        SEARCH: begin
          count <= count + 4'd1;
          if (slot_end) begin
            count <= '0;
            fe_trim <= trial;
            mask <= mask >> 1;
            if (mask == 5'b00001)
              state <= ZERO;
          end
        end

        // sixth comparison, only telling for a search that ended at code 0
        ZERO: begin
          count <= count + 4'd1;
          if (slot_end) begin
            count <= '0;
            for (int n = 0; n < 10; n++)
              cal_fail[n] <= (fe_trim[5 * n +: 5] == 5'd0 && !dout_sync[n]) ||
                             fe_trim[5 * n +: 5] == 5'd31;
            fe_cal <= '0;
            state  <= LEAVE;
          end
        end

        LEAVE: begin
          count <= count + 4'd1;
          if (count == 4'(EXIT - 1)) begin
            count       <= '0;
            rx_div_rstb <= 1'b1;
            done        <= 1'b1;
            state       <= IDLE;
          end
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
