// ------------------------------------------------------------------------------
// towstack_tx.sv    lower tier: registers, bring-up, serialisers, sideband
// ------------------------------------------------------------------------------
module towstack_tx
  import towstack_pkg::*;
(
  input  logic           ck250,
  input  logic           rst_n,
  output logic           word_clk,

  input  logic           psel,
  input  logic           penable,
  input  logic           pwrite,
  input  logic [7:0]     paddr,
  input  logic [15:0]    pwdata,
  output logic [15:0]    prdata,
  output logic           pready,
  output logic           pslverr,

  input  logic [127:0]   tx_data,
  output logic [71:0]    tree_d,

  output logic           sb_clk,
  output logic           sb_rst_n,
  output logic           sb_down,
  input  logic           sb_up,
  output logic           irq
);

  localparam logic [1:0] MODE_DATA  = 2'd0;
  localparam logic [1:0] MODE_TRAIN = 2'd1;
  localparam logic [1:0] MODE_PRBS  = 2'd2;

  // ----------------------------------------------------------------------------
  // Clocks and resets
  // ----------------------------------------------------------------------------
  logic ck250_rst_n, word_rst_n;
  logic word_phase, word_select;

  towstack_reset_sync u_ck250_reset (.clk(ck250), .rst_n, .rst_sync_n(ck250_rst_n));

  // The serialisers' 144 selects take a copy of the phase, so that the divider
  // drives only the word clock's gate and the port.
  always_ff @(posedge ck250 or negedge ck250_rst_n)
    if (!ck250_rst_n) begin
      word_phase  <= 1'b0;
      word_select <= 1'b0;
    end else begin
      word_phase  <= !word_phase;
      word_select <= !word_select;
    end

  assign word_clk = word_phase;

  // The word registers' clock tree starts at a gate after the divider, because
  // the tree builder skipped the divider's own output, which also feeds the
  // word_clk port. The reset holds word_phase low, so the gate passes it unchanged.
  logic word_root;
  assign word_root = word_phase && rst_n;

  towstack_reset_sync u_word_reset (.clk(word_root), .rst_n, .rst_sync_n(word_rst_n));

  // ----------------------------------------------------------------------------
  // Sequencer and sideband master
  // ----------------------------------------------------------------------------
  logic        start;
  logic [15:0] control;
  logic        seq_request, seq_write;
  logic [7:0]  seq_address;
  logic [15:0] seq_write_data;
  logic        apb_request;
  logic        sb_busy, sb_done, sb_failed;
  logic [15:0] sb_read_data;
  logic        sb_hold;
  logic [1:0]  mode;
  logic        repair_enable;
  logic [3:0]  repair_lane;
  logic [15:0] status;
  logic        running;

  towstack_sequencer u_sequencer (
    .clk           (word_root),
    .rst_n         (word_rst_n),
    .start,
    .force_repair  (control[2]),
    .force_lane    (control[7:4]),
    .sb_request    (seq_request),
    .sb_write      (seq_write),
    .sb_address    (seq_address),
    .sb_write_data (seq_write_data),
    .sb_busy, .sb_done, .sb_failed, .sb_read_data,
    .sb_hold, .mode, .repair_enable, .repair_lane, .status, .running,
    .finished      (irq));

  towstack_sb_master u_master (
    .clk        (word_root),
    .rst_n      (word_rst_n),
    .abort      (start),
    .request    (seq_request || apb_request),
    .write      (seq_request ? seq_write : pwrite),
    .address    (seq_request ? seq_address : paddr),
    .write_data (seq_request ? seq_write_data : pwdata),
    .busy       (sb_busy),
    .done       (sb_done),
    .failed     (sb_failed),
    .read_data  (sb_read_data),
    .sb_clk, .sb_down, .sb_up);

  // Released only where sb_clk falls, half a period from the upper tier's
  // capture edge.
  always_ff @(posedge word_root or negedge word_rst_n)
    if (!word_rst_n)
      sb_rst_n <= 1'b0;
    else if (sb_hold)
      sb_rst_n <= 1'b0;
    else if (sb_clk)
      sb_rst_n <= 1'b1;

  // ----------------------------------------------------------------------------
  // APB registers
  // ----------------------------------------------------------------------------
  typedef enum logic [1:0] {APB_IDLE, APB_WAIT, APB_DONE} apb_state_t;

  apb_state_t  apb_state;
  logic        access, local_access, remote_read, remote_write, remote, refused;
  logic [15:0] remote_data;
  logic        remote_failed;

  assign access       = psel && penable;
  assign local_access = paddr <= ADDR_REPAIR;
  assign remote_read  = (paddr >= ADDR_CAL_FAIL && paddr <= ADDR_RX_REPAIR) ||
                        (paddr >= ADDR_TRIM && paddr < ADDR_TRIM + 8'd10) ||
                        (paddr >= ADDR_ERRCNT && paddr < ADDR_ERRCNT + 8'd9);
  assign remote_write = paddr == ADDR_RX_CTRL || paddr == ADDR_RX_REPAIR ||
                        (control[3] && paddr >= ADDR_TRIM && paddr < ADDR_TRIM + 8'd10);
  assign remote       = pwrite ? remote_write : remote_read;
  assign refused      = pwrite ? (local_access ? paddr != ADDR_CTRL : !remote_write)
                               : !(local_access || remote_read);
  assign apb_request  = access && remote && !refused && apb_state == APB_IDLE &&
                        !running && !sb_busy && !seq_request;
  assign start        = access && pwrite && paddr == ADDR_CTRL && pwdata[0];

  always_ff @(posedge word_root or negedge word_rst_n)
    if (!word_rst_n) begin
      apb_state     <= APB_IDLE;
      control       <= '0;
      remote_data   <= '0;
      remote_failed <= 1'b0;
    end else begin
      if (access && pwrite && paddr == ADDR_CTRL)
        control <= {pwdata[15:1], 1'b0};
      case (apb_state)
        APB_IDLE:
          if (apb_request)
            apb_state <= APB_WAIT;
        APB_WAIT:
          if (sb_done) begin
            remote_data   <= sb_read_data;
            remote_failed <= sb_failed;
            apb_state     <= APB_DONE;
          end
        default:
          apb_state <= APB_IDLE;
      endcase
    end

  always_comb begin
    pready  = 1'b1;
    pslverr = 1'b0;
    prdata  = '0;
    if (access && !refused && !local_access) begin
      pready  = apb_state == APB_DONE;
      pslverr = apb_state == APB_DONE && remote_failed;
      prdata  = apb_state == APB_DONE && !pwrite ? remote_data : 16'h0000;
    end else if (access && refused) begin
      pslverr = 1'b1;
    end else if (access && !pwrite) begin
      case (paddr)
        ADDR_CTRL:   prdata = control;
        ADDR_STATUS: prdata = status;
        ADDR_REPAIR: prdata = {11'd0, repair_lane, repair_enable};
        default:     prdata = '0;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Lane words: data, training words or PRBS7, then the repair steering
  // ----------------------------------------------------------------------------
  logic [6:0]   prbs_state [LANES];
  logic [22:0]  prbs_bits  [LANES];
  logic [15:0]  logical    [LANES];
  logic [143:0] words;

  always_comb
    for (int l = 0; l < LANES; l++) begin
      prbs_bits[l] = prbs7_extend(prbs_state[l]);
      if (mode == MODE_TRAIN)
        logical[l] = training_word(4'(l));
      else if (mode == MODE_PRBS || control[1] || l == SPARE)
        logical[l] = prbs_bits[l][22:7];
      else
        logical[l] = tx_data[16 * l +: 16];
    end

  always_ff @(posedge word_root or negedge word_rst_n)
    if (!word_rst_n) begin
      words <= '0;
      for (int l = 0; l < LANES; l++)
        prbs_state[l] <= 7'(l + 1);
    end else begin
      for (int l = 0; l < LANES; l++)
        prbs_state[l] <= prbs_bits[l][22:16];
      for (int p = 0; p < SPARE; p++)
        words[16 * p +: 16] <= logical[p];
      words[16 * SPARE +: 16] <= repair_enable ? logical[repair_lane[2:0]] : logical[SPARE];
    end

  // ----------------------------------------------------------------------------
  // Serialisers
  // ----------------------------------------------------------------------------
  towstack_serializer u_serializer (
    .ck250, .rst_n(ck250_rst_n), .word_phase(word_select), .words, .tree_d);

endmodule
