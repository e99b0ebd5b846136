// ------------------------------------------------------------------------------
// towstack_tb.sv    logic bench: both tiers closed around the model
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module towstack_tb;

  import towstack_pkg::*;
  import towstack_checks::*;

  localparam int  WORDS_COMPARED = 64;
  localparam real BRING_UP_LIMIT = 60_000_000.0;   // ps, three times the specification's 20 us
  localparam real COMPARE_LIMIT  = 4_000_000.0;    // ps, for 128 words of 8 ns
  localparam real CASE_LIMIT     = 200_000_000.0;  // ps, the longest case's two bring-ups and more
  localparam real TRAINING_LIMIT = 20_000_000.0;   // ps, the specification's 20 us to ready

  // ------------------------------------------------------------------------------
  // Both tiers and the model
  // ------------------------------------------------------------------------------
  logic         ck250, word_clk, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]   paddr = '0;
  logic [15:0]  pwdata = '0, prdata;
  logic         pready, pslverr;
  logic [127:0] tx_data = '0;
  logic [71:0]  tree_d, demux_q;
  logic         sb_clk, sb_rst_n, sb_down, sb_up, irq;
  logic [9:0]   fe_cal, fe_dout;
  logic [49:0]  fe_trim;
  logic         rx_div_rstb, rx_ck250, rx_word_clk;
  logic [127:0] rx_data;
  logic [9:0]   lane_open = '0;
  logic [8:0]   lane_stuck = '0, stuck_value = '0;

  towstack_tx u_tx (
    .ck250, .rst_n, .word_clk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .pready, .pslverr, .tx_data, .tree_d, .sb_clk, .sb_rst_n, .sb_down, .sb_up, .irq);

  towstack_phy_model u_model (
    .ck250, .tree_d, .fe_cal, .fe_trim, .fe_dout, .rx_div_rstb, .rx_ck250, .demux_q,
    .lane_open, .lane_stuck, .stuck_value);

  towstack_rx u_rx (
    .sb_clk, .sb_rst_n, .sb_down, .sb_up, .fe_cal, .fe_trim, .fe_dout, .rx_div_rstb,
    .rx_ck250, .demux_q, .rx_word_clk, .rx_data);

  // ------------------------------------------------------------------------------
  // Verdict of the case
  // ------------------------------------------------------------------------------
  string case_name = "clean";
  int    misses    = 0;

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      $display("case %s: miss: %s", case_name, what);
      misses++;
    end
  endtask

  // ------------------------------------------------------------------------------
  // APB
  // ------------------------------------------------------------------------------
  task automatic apb_access(input bit write, input logic [7:0] address, input logic [15:0] data,
                            output logic [15:0] read, output logic error);
    int cycles;
    @(posedge word_clk);
    psel    <= 1'b1;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    penable <= 1'b0;
    @(posedge word_clk);
    penable <= 1'b1;
    cycles = 0;
    do begin
      @(posedge word_clk);
      cycles++;
    end while (pready !== 1'b1 && cycles < 20000);
    read  = prdata;
    error = pslverr !== 1'b0 || pready !== 1'b1;
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
    logic [15:0] ignored;
    logic        error;
    apb_access(1'b1, address, data, ignored, error);
    expect_that(!error, $sformatf("APB write of 0x%02h accepted", address));
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [15:0] data);
    logic error;
    apb_access(1'b0, address, 16'h0000, data, error);
    expect_that(!error, $sformatf("APB read of 0x%02h accepted", address));
  endtask

  // ------------------------------------------------------------------------------
  // Words into the lower tier and out of the upper tier
  // ------------------------------------------------------------------------------
  int unsigned tx_index = 0;

  function automatic logic [15:0] word_of(input int unsigned index, input int lane);
    logic [31:0] mix;
    mix = index * 32'h9E3779B1 + lane * 32'h7F4A7C15;
    mix = mix ^ (mix >> 15);
    mix = mix * 32'h2C1B3C6D;
    return mix[31:16] ^ mix[15:0];
  endfunction

  function automatic logic [127:0] tx_word(input int unsigned index);
    for (int l = 0; l < 8; l++)
      tx_word[16 * l +: 16] = word_of(index, l);
  endfunction

  always @(posedge word_clk) begin
    tx_index <= tx_index + 1;
    tx_data  <= tx_word(tx_index + 1);
  end

  logic [127:0] received [0:WORDS_COMPARED + 63];
  int           received_count = -1;

  always @(posedge rx_word_clk)
    if (received_count >= 0 && received_count < WORDS_COMPARED + 64) begin
      received[received_count] = rx_data;
      received_count = received_count + 1;
    end

  // The link's latency is found from the first word, then every word after it
  // must follow in order on all eight lanes.
  task automatic compare_end_to_end();
    int unsigned first;
    int          offset;
    bit          found;
    int          wrong;
    received_count = 0;
    fork
      wait (received_count == WORDS_COMPARED + 64);
      #(COMPARE_LIMIT);
    join_any
    disable fork;
    expect_that(received_count == WORDS_COMPARED + 64, "rx_word_clk running for the comparison");
    if (received_count != WORDS_COMPARED + 64)
      return;
    found = 0;
    first = tx_index;
    for (int back = 0; back < 200 && !found; back++)
      if (received[0] == tx_word(first - back)) begin
        found  = 1;
        offset = back;
      end
    expect_that(found, "first received word found among the words sent");
    if (found) begin
      wrong = 0;
      for (int j = 1; j < WORDS_COMPARED + 64; j++)
        if (received[j] !== tx_word(first - offset + j))
          wrong++;
      expect_that(wrong == 0, $sformatf("%0d words compared end to end, %0d wrong", WORDS_COMPARED + 63, wrong));
      $display("case %s: words compared %0d wrong %0d", case_name, WORDS_COMPARED + 63, wrong);
    end
  endtask

  // ------------------------------------------------------------------------------
  // Bring-up and its steps
  // ------------------------------------------------------------------------------
  real reset_release_ps;
  int  step_cycles [1:8];
  int  last_step = 0;
  int  step_count = 0;
  real start_ps, finish_ps;

  always @(posedge word_clk) begin
    if (u_tx.u_sequencer.running && u_tx.u_sequencer.step != 0) begin
      if (u_tx.u_sequencer.step != last_step)
        step_count = 0;
      step_count = step_count + 1;
      last_step  = u_tx.u_sequencer.step;
      step_cycles[last_step] = step_count;
    end
  end

  logic [15:0] status, repair, lane_err, cal_fail, rx_state;
  bit          brought_up = 0;
  bit          clock_seen = 0;

  always @(posedge u_rx.clock_present)
    clock_seen = 1;

  logic [15:0] control = 16'h0000;      // CTRL bits written with the start

  task automatic bring_up(output bit finished);
    for (int s = 1; s <= 8; s++)
      step_cycles[s] = 0;
    last_step = 0;
    apb_write(ADDR_CTRL, control | 16'h0001);
    start_ps = $realtime;
    @(posedge word_clk);
    expect_that(irq === 1'b0, "start clears the finished flag");
    fork
      wait (irq === 1'b1);
      #(BRING_UP_LIMIT);
    join_any
    disable fork;
    finish_ps = $realtime;
    finished  = irq === 1'b1;
    expect_that(finished, "bring-up finished within 60 us");
    // Each time-out keeps at least 20 % over the cycles the step took.
    for (int s = 1; s <= 8; s++)
      if (step_cycles[s] != 0) begin
        $display("case %s: step %0d cycles %0d timeout %0d", case_name, s, step_cycles[s],
                 u_tx.u_sequencer.timeout_of(4'(s)));
        expect_that(step_cycles[s] <= u_tx.u_sequencer.timeout_of(4'(s)),
                    $sformatf("step %0d within its time-out", s));
        expect_that(6 * step_cycles[s] <= 5 * u_tx.u_sequencer.timeout_of(4'(s)),
                    $sformatf("step %0d time-out at least 1.2 times its %0d cycles", s, step_cycles[s]));
      end
    $display("case %s: bring-up %0.3f us", case_name, (finish_ps - start_ps) / 1.0e6);
    brought_up = 1;
    apb_read(ADDR_STATUS, status);
    apb_read(ADDR_REPAIR, repair);
    apb_read(ADDR_LANE_ERR, lane_err);
    apb_read(ADDR_CAL_FAIL, cal_fail);
    apb_read(ADDR_RX_STATE, rx_state);
    $display("case %s: STATUS 0x%04h REPAIR 0x%04h LANE_ERR 0x%03h CAL_FAIL 0x%03h RX_STATE 0x%04h",
             case_name, status, repair, lane_err, cal_fail, rx_state);
    if (status[4])
      expect_that(finish_ps - start_ps <= TRAINING_LIMIT,
                  $sformatf("ready within 20 us of the start (%0.3f us)", (finish_ps - start_ps) / 1.0e6));
  endtask

  function automatic bit is_ready();
    return status[4] && !status[5];
  endfunction

  function automatic logic [2:0] error_code();
    return status[8:6];
  endfunction

  // ------------------------------------------------------------------------------
  // Reset with both tiers unknown
  // ------------------------------------------------------------------------------
  function automatic int unknown_outputs();
    int count;
    logic [0:0] single;
    count = 0;
    count += $countbits({word_clk, prdata, pready, pslverr, tree_d, sb_clk, sb_rst_n, sb_down, irq}, 'x, 'z);
    count += $countbits({sb_up, fe_cal, fe_trim, rx_div_rstb, rx_word_clk, rx_data}, 'x, 'z);
    return count;
  endfunction

  task automatic reset_link(input real hold_ns);
    rst_n = 1'b0;
    #(hold_ns * 1000.0);
    @(negedge ck250);
    rst_n = 1'b1;
    repeat (8) @(posedge word_clk);
  endtask

  // ------------------------------------------------------------------------------
  // Expected trim code for an offset
  // ------------------------------------------------------------------------------
  // Largest code at which the reference is still above the threshold in cal.
  function automatic int expected_code(input real offset_mv);
    int code;
    code = -1;
    for (int c = 0; c < 32; c++)
      if (offset_mv + (c - u_model.trim_zero_code) * u_model.trim_step_mv < 0.0)
        code = c;
    return code;
  endfunction

  // ------------------------------------------------------------------------------
  // Case checks
  // ------------------------------------------------------------------------------
  task automatic expect_ready(input int repaired_lane);
    expect_that(is_ready(), $sformatf("link ready (STATUS 0x%04h)", status));
    if (repaired_lane < 0)
      expect_that(repair[0] == 1'b0, "no repair");
    else
      expect_that(repair[0] == 1'b1 && repair[4:1] == 4'(repaired_lane),
                  $sformatf("lane %0d repaired onto the spare (REPAIR 0x%04h)", repaired_lane, repair));
  endtask

  task automatic expect_error(input logic [2:0] code, input logic [9:0] named);
    expect_that(!status[4] && status[5] && error_code() == code,
                $sformatf("error code %0d (STATUS 0x%04h)", code, status));
    for (int n = 0; n < 10; n++)
      if (named[n])
        expect_that((n < 9 && lane_err[n]) || cal_fail[n] || status[12:9] == 4'(n),
                    $sformatf("lane %0d named in STATUS, LANE_ERR or CAL_FAIL", n));
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  task automatic case_clean();
    bit finished;
    bring_up(finished);
    expect_ready(-1);
    expect_that(lane_err[8:0] == 9'd0 && cal_fail[9:0] == 10'd0, "no lane or calibration error");
    for (int n = 0; n < 10; n++) begin
      logic [15:0] code;
      apb_read(ADDR_TRIM + 8'(n), code);
      expect_that(int'(code) == expected_code(u_model.fe_offset_mv[n]),
                  $sformatf("TRIM_%0d = %0d, expected %0d", n, code, expected_code(u_model.fe_offset_mv[n])));
    end
    compare_end_to_end();
  endtask

  task automatic case_dead_lane(input int lane);
    bit finished;
    lane_open[lane] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << lane);
    bring_up(finished);
    if (lane == SPARE) begin
      expect_ready(-1);
      expect_that(lane_err[8:0] == 9'h100, "spare alone named in LANE_ERR");
      expect_that(status[12:9] == 4'd8 && status[15:13] == 3'd1, "spare named in STATUS");
    end else begin
      expect_ready(lane);
      expect_that(status[12:9] == 4'(lane) && status[15:13] == 3'd1, "dead lane named in STATUS");
      compare_end_to_end();
    end
  endtask

  task automatic case_two_dead(input int first, input int second);
    bit finished;
    lane_open[first]  = 1'b1;
    lane_open[second] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, (10'(1) << first) | (10'(1) << second));
    bring_up(finished);
    expect_error(ERR_TWO_DEAD, (10'(1) << first) | (10'(1) << second));
    expect_that(lane_err[first] && lane_err[second], "both dead lanes in LANE_ERR");
    expect_that(status[15:13] == 3'd2, "two dead lanes counted in STATUS");
  endtask

  task automatic case_clock_dead();
    bit finished;
    lane_open[CLOCK_LANE] = 1'b1;
    checks_disarm(CLOCK_STOP, 10'h200);
    checks_disarm(SAMPLER_WINDOW, 10'h1FF);
    bring_up(finished);
    expect_error(ERR_NO_CLOCK, 10'h200);
    expect_that(status[3:0] == 4'd4, "no forwarded clock found in step 4");
    expect_that(lane_err[8:0] == 9'h1FF, "LANE_ERR keeps its reset value of all ones");
  endtask

  // the forwarded clock is cut once the clock lane has left calibration
  task automatic case_clock_lost();
    bit finished;
    fork
      bring_up(finished);
      begin
        wait (u_rx.rx_div_rstb === 1'b1);
        #(2_000_000);
        checks_disarm(CLOCK_STOP, 10'h200);
        checks_disarm(SAMPLER_WINDOW, 10'h1FF);
        lane_open[CLOCK_LANE] = 1'b1;
      end
    join
    expect_error(ERR_NO_CLOCK, 10'h200);
    expect_that(status[3:0] >= 4'd4, "clock loss seen after calibration");
  endtask

  // The PRBS check must fail the stuck lane on its own, the all-zero stream
  // included, besides the alignment.
  task automatic case_stuck(input int lane, input bit value);
    bit finished;
    lane_stuck[lane]  = 1'b1;
    stuck_value[lane] = value;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << lane);
    fork
      bring_up(finished);
      begin
        wait (u_tx.u_sequencer.step == 4'd6);
        expect_that(u_rx.prbs_error[lane] === 1'b1, "PRBS7 check fails the stuck lane");
        if (!value)
          expect_that(u_rx.u_datapath.zero_seen[lane] === 1'b1, "all-zero words seen on the lane stuck at 0");
      end
    join
    expect_ready(lane);
    compare_end_to_end();
  endtask

  task automatic case_offset_inside(input int lane, input real offset_mv);
    bit          finished;
    logic [15:0] code;
    u_model.fe_offset_mv[lane] = offset_mv;
    bring_up(finished);
    expect_ready(-1);
    expect_that(cal_fail == 16'd0, "no calibration failure");
    apb_read(ADDR_TRIM + 8'(lane), code);
    $display("case %s: lane %0d offset %0.1f mV code %0d", case_name, lane, offset_mv, code);
    expect_that(int'(code) == expected_code(offset_mv),
                $sformatf("TRIM_%0d = %0d, expected %0d", lane, code, expected_code(offset_mv)));
  endtask

  task automatic case_offset_outside(input int lane, input real offset_mv);
    bit          finished;
    logic [15:0] code;
    u_model.fe_offset_mv[lane] = offset_mv;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << lane);
    if (lane == CLOCK_LANE)
      checks_disarm(SAMPLER_WINDOW, 10'h1FF);
    bring_up(finished);
    apb_read(ADDR_TRIM + 8'(lane), code);
    $display("case %s: lane %0d offset %0.1f mV code %0d", case_name, lane, offset_mv, code);
    expect_that(cal_fail[lane], $sformatf("CAL_FAIL bit %0d set", lane));
    if (lane == CLOCK_LANE)
      expect_error(ERR_CLOCK_CAL, 10'h200);
    else
      expect_ready(lane);
  endtask

  // Two UI of skew still passes PRBS7, so only the training word shows it.
  task automatic case_rotated_lane(input int lane);
    bit finished;
    u_model.lane_skew_ui[lane] = 2;
    fork
      bring_up(finished);
      begin
        wait (u_tx.u_sequencer.step == 4'd6);
        expect_that(u_rx.lane_error[lane] === 1'b1, "LANE_ERR bit of the rotated lane kept through the PRBS check");
        expect_that(u_rx.error_count[ERRCNT_BITS * lane +: ERRCNT_BITS] === '0, "rotated lane passes PRBS7 on its own");
      end
    join
    expect_ready(lane);
    compare_end_to_end();
  endtask

  // After a repaired bring-up the clock is lost and bring-up started again.
  task automatic case_restart_clock_lost();
    bit          finished;
    logic [15:0] rx_repair;
    lane_open[2] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, 10'h004);
    bring_up(finished);
    expect_ready(2);
    checks_disarm(CLOCK_STOP, 10'h200);
    checks_disarm(SAMPLER_WINDOW, 10'h1FF);
    lane_open[CLOCK_LANE] = 1'b1;
    fork
      bring_up(finished);
      begin
        wait (u_tx.u_sequencer.step == 4'd0);
        wait (u_tx.u_sequencer.step == 4'd1);
        expect_that(u_tx.repair_enable === 1'b0 && u_rx.repair_enable === 1'b0,
                    "repair map cleared at both ends before step 1");
        expect_that(sb_rst_n === 1'b0, "upper tier still in reset as step 1 begins");
        expect_that(u_rx.lane_error === 9'h1FF, "LANE_ERR back to all ones");
      end
    join
    expect_error(ERR_NO_CLOCK, 10'h200);
    expect_that(repair[0] == 1'b0, "REPAIR cleared");
    apb_read(ADDR_RX_REPAIR, rx_repair);
    expect_that(rx_repair[0] == 1'b0, "RX_REPAIR cleared");
  endtask

  // The lower tier is reset while the upper tier is sending a read reply.
  task automatic case_reset_mid_read();
    bit          finished;
    logic [15:0] data;
    logic        error;
    fork
      apb_access(1'b0, ADDR_RX_ID, 16'h0000, data, error);
      begin
        wait (u_rx.u_slave.state == u_rx.u_slave.REPLY);
        repeat (6) @(posedge sb_clk);
        rst_n = 1'b0;
      end
    join_any
    disable fork;
    psel    <= 1'b0;
    penable <= 1'b0;
    #(100_000);
    expect_that(sb_rst_n === 1'b0 && u_rx.u_slave.state == u_rx.u_slave.IDLE && sb_up === 1'b0,
                "upper tier held in reset with the lower one");
    @(negedge ck250);
    rst_n = 1'b1;
    repeat (8) @(posedge word_clk);
    apb_read(ADDR_RX_ID, data);
    expect_that(data == RX_ID_CODE, $sformatf("RX_ID read after reset (0x%04h)", data));
    bring_up(finished);
    expect_ready(-1);
    expect_that(lane_err[8:0] == 9'd0, "status cleared and lanes clean");
  endtask

  task automatic case_release_phase(input int phase, input int lane);
    bit finished;
    lane_open[lane] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << lane);
    bring_up(finished);
    expect_ready(lane);
    $display("case %s: release %0.0f ps late, common rotation %0d", case_name,
             u_model.release_delay_ps, rx_state[11:8]);
    compare_end_to_end();
  endtask

  // Access rules of the register map, with the upper tier out of reset.
  task automatic case_registers();
    logic [15:0] data;
    logic        error;
    apb_read(ADDR_RX_ID, data);
    expect_that(data == RX_ID_CODE, $sformatf("RX_ID 0x%04h", data));
    apb_read(ADDR_LANE_ERR, data);
    expect_that(data == 16'h01FF, $sformatf("LANE_ERR 0x%04h after reset", data));
    apb_read(ADDR_STATUS, data);
    expect_that(data == 16'h1E00, $sformatf("STATUS 0x%04h after reset", data));
    apb_access(1'b1, ADDR_TRIM + 8'd3, 16'd21, data, error);
    expect_that(error, "TRIM_3 write refused without the override");
    apb_read(ADDR_TRIM + 8'd3, data);
    expect_that(data == 16'd16, $sformatf("TRIM_3 %0d kept", data));
    apb_write(ADDR_CTRL, 16'h0008);
    apb_write(ADDR_TRIM + 8'd3, 16'd21);
    apb_read(ADDR_TRIM + 8'd3, data);
    expect_that(data == 16'd21 && fe_trim[19:15] == 5'd21, $sformatf("TRIM_3 %0d under the override", data));
    apb_access(1'b1, ADDR_STATUS, 16'h0000, data, error);
    expect_that(error, "STATUS write refused");
    apb_access(1'b0, 8'h30, 16'h0000, data, error);
    expect_that(error, "unmapped read refused");
    apb_access(1'b1, ADDR_ERRCNT, 16'h0000, data, error);
    expect_that(error, "ERRCNT_0 write refused");
  endtask

  // A working lane is moved onto the spare by CTRL.
  task automatic case_forced_repair(input int lane);
    bit finished;
    control = 16'h0004 | (16'(lane) << 4);
    bring_up(finished);
    expect_ready(lane);
    expect_that(lane_err[8:0] == 9'd0, "no lane error");
    compare_end_to_end();
  endtask

  // Bring-up is started again while the sideband master sends the write that
  // starts the calibration, so the tail of that frame meets the upper tier
  // just out of its reset.
  task automatic case_restart_mid_frame();
    bit finished;
    fork
      bring_up(finished);
      begin
        wait (u_tx.u_sequencer.state == u_tx.u_sequencer.S2_CAL && u_tx.u_master.state == u_tx.u_master.SEND);
        repeat (4) @(posedge word_clk);
        apb_write(ADDR_CTRL, control | 16'h0001);
      end
    join
    expect_ready(-1);
    expect_that(lane_err[8:0] == 9'd0 && cal_fail[9:0] == 10'd0, "no lane or calibration error");
    compare_end_to_end();
  endtask

  // A lane that passes steps 4 to 7 and fails only the PRBS7 check of step 8,
  // or only the lane-number check of step 7, after another lane's repair.
  task automatic case_late_lane(input int repaired, input int late, input bit rotated);
    bit finished;
    lane_open[repaired] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << repaired);
    fork
      bring_up(finished);
      // a bring-up that ends before the step is left alone
      begin
        wait (u_tx.u_sequencer.step == (rotated ? 4'd7 : 4'd8) || irq === 1'b1);
        if (irq !== 1'b1 && rotated)
          u_model.lane_skew_ui[late] = 2;
        else if (irq !== 1'b1) begin
          checks_disarm(SAMPLER_WINDOW, 10'(1) << late);
          lane_open[late] = 1'b1;
        end
      end
    join
    expect_error(ERR_REPAIR, (10'(1) << repaired) | (10'(1) << late));
    expect_that(lane_err[8:0] == 9'(1) << late, $sformatf("LANE_ERR 0x%03h names the late lane alone", lane_err));
    expect_that(status[3:0] == 4'd8, "error found in step 8");
    if (rotated)
      expect_that(u_rx.align_error[late] === 1'b1 && u_rx.prbs_error[late] === 1'b0,
                  "lane-number check alone fails the late lane");
    else
      expect_that(u_rx.align_error[late] === 1'b0 && u_rx.prbs_error[late] === 1'b1,
                  "PRBS7 check alone fails the late lane");
  endtask

  // The spare alone fails the alignment, or its calibration, and passes PRBS7.
  task automatic case_spare_only(input bit rotated);
    bit finished;
    if (rotated)
      u_model.lane_skew_ui[SPARE] = 2;
    else begin
      u_model.fe_offset_mv[SPARE] = 50.0;
      checks_disarm(SAMPLER_WINDOW, 10'(1) << SPARE);
    end
    bring_up(finished);
    expect_ready(-1);
    expect_that(status[12:9] == 4'd8 && status[15:13] == 3'd1, "spare named in STATUS");
    if (rotated)
      expect_that(lane_err[8:0] == 9'h100 && cal_fail == 16'd0, "spare alone in LANE_ERR");
    else
      expect_that(cal_fail == 16'h0100 && lane_err[8:0] == 9'd0, "spare alone in CAL_FAIL");
    compare_end_to_end();
  endtask

  // CTRL names the clock lane for a forced repair, which no lane can take.
  task automatic case_forced_clock_lane();
    bit finished;
    control = 16'h0004 | (16'(CLOCK_LANE) << 4);
    bring_up(finished);
    expect_ready(-1);
    expect_that(status[12:9] == 4'hF && status[15:13] == 3'd0, $sformatf("no lane named dead (STATUS 0x%04h)", status));
    compare_end_to_end();
  endtask

  // ------------------------------------------------------------------------------
  // Calibration and training for the Python API
  // ------------------------------------------------------------------------------
  // Calibration alone, started and read over APB as a user would.
  task automatic case_calibrate();
    logic [15:0] code;
    int          polls;
    apb_write(ADDR_RX_CTRL, 16'(1) << RXC_CAL);
    polls = 0;
    do begin
      apb_read(ADDR_RX_STATE, rx_state);
      polls++;
    end while (!rx_state[RXS_CAL_DONE] && polls < 50);
    expect_that(rx_state[RXS_CAL_DONE], "calibration done");
    apb_read(ADDR_CAL_FAIL, cal_fail);
    for (int n = 0; n < 10; n++) begin
      apb_read(ADDR_TRIM + 8'(n), code);
      $display("case %s: front end %0d code %0d cal_fail %0d", case_name, n, code, cal_fail[n]);
    end
  endtask

  task automatic case_train(input int lane);
    bit finished;
    lane_open[lane] = 1'b1;
    checks_disarm(SAMPLER_WINDOW, 10'(1) << lane);
    bring_up(finished);
    expect_ready(lane);
    $display("case %s: training from reset release %0.3f us", case_name, (finish_ps - reset_release_ps) / 1.0e6);
  endtask

  // ------------------------------------------------------------------------------
  // Training trace
  // ------------------------------------------------------------------------------
  string trace_file;
  int    trace = 0;

  initial
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      $fdisplay(trace, "# time_ns step ready failed fe_cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 lane_err");
    end

  always @(rst_n, u_tx.u_sequencer.step, u_tx.u_sequencer.ready, u_tx.u_sequencer.failed, fe_cal,
           fe_trim, u_rx.lane_error)
    if (trace != 0 && rst_n === 1'b1)
      $fdisplay(trace, "%0.3f %0d %0d %0d %03h %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %03h",
                $realtime / 1000.0, u_tx.u_sequencer.step, u_tx.u_sequencer.ready,
                u_tx.u_sequencer.failed, fe_cal,
                fe_trim[4:0], fe_trim[9:5], fe_trim[14:10], fe_trim[19:15], fe_trim[24:20],
                fe_trim[29:25], fe_trim[34:30], fe_trim[39:35], fe_trim[44:40], fe_trim[49:45],
                u_rx.lane_error);

  // ------------------------------------------------------------------------------
  // Run one case
  // ------------------------------------------------------------------------------
  initial begin
    int unknown;
    int lane;
    void'($value$plusargs("case=%s", case_name));
    lane = 3;
    void'($value$plusargs("lane=%d", lane));
    $display("case %s: model on its nominal parameters with the plusargs given", case_name);
    rst_n = 1'b0;

    // reset with every register unknown at time zero
    #(200_000);
    unknown = unknown_outputs();
    if (case_name == "reset")
      $display("case %s: unknown outputs during reset %0d", case_name, unknown);
    @(negedge ck250);
    rst_n = 1'b1;
    reset_release_ps = $realtime;
    repeat (16) @(posedge word_clk);
    unknown += unknown_outputs();
    expect_that(unknown == 0, $sformatf("%0d output bits unknown in and after reset", unknown));
    if (case_name == "reset")
      $display("reset_unknown_outputs = %0d", unknown);

    if (case_name == "reset")
      begin end
    else if (case_name == "clean")
      case_clean();
    else if (case_name == "dead_lane_0")
      case_dead_lane(0);
    else if (case_name == "dead_lane_1")
      case_dead_lane(1);
    else if (case_name == "dead_lane_2")
      case_dead_lane(2);
    else if (case_name == "dead_lane_3")
      case_dead_lane(3);
    else if (case_name == "dead_lane_4")
      case_dead_lane(4);
    else if (case_name == "dead_lane_5")
      case_dead_lane(5);
    else if (case_name == "dead_lane_6")
      case_dead_lane(6);
    else if (case_name == "dead_lane_7")
      case_dead_lane(7);
    else if (case_name == "dead_spare")
      case_dead_lane(8);
    else if (case_name == "spare_and_data")
      case_two_dead(8, 5);
    else if (case_name == "two_dead")
      case_two_dead(1, 6);
    else if (case_name == "clock_dead")
      case_clock_dead();
    else if (case_name == "clock_lost")
      case_clock_lost();
    else if (case_name == "stuck_0")
      case_stuck(2, 1'b0);
    else if (case_name == "stuck_1")
      case_stuck(6, 1'b1);
    else if (case_name == "offset_plus_39")
      case_offset_inside(3, 39.0);
    else if (case_name == "offset_minus_39")
      case_offset_inside(6, -39.0);
    else if (case_name == "offset_plus_50")
      case_offset_outside(2, 50.0);
    else if (case_name == "offset_minus_50")
      case_offset_outside(7, -50.0);
    else if (case_name == "offset_clock_50")
      case_offset_outside(CLOCK_LANE, 50.0);
    else if (case_name == "rotated_lane")
      case_rotated_lane(4);
    else if (case_name == "restart_clock_lost")
      case_restart_clock_lost();
    else if (case_name == "reset_mid_read")
      case_reset_mid_read();
    else if (case_name == "release_phase")
      case_release_phase(0, lane);
    else if (case_name == "registers")
      case_registers();
    else if (case_name == "forced_repair")
      case_forced_repair(5);
    else if (case_name == "forced_clock_lane")
      case_forced_clock_lane();
    else if (case_name == "restart_mid_frame")
      case_restart_mid_frame();
    else if (case_name == "late_lane")
      case_late_lane(3, 5, 1'b0);
    else if (case_name == "late_rotated")
      case_late_lane(3, 6, 1'b1);
    else if (case_name == "spare_rotated")
      case_spare_only(1'b1);
    else if (case_name == "spare_cal_fail")
      case_spare_only(1'b0);
    else if (case_name == "offset_plus_47")
      case_offset_inside(1, 47.0);
    else if (case_name == "offset_minus_47")
      case_offset_inside(5, -47.0);
    else if (case_name == "calibrate")
      case_calibrate();
    else if (case_name == "train")
      case_train(lane);
    else
      expect_that(0, "known case name");

    finish_case();
  end

  // A case that hangs, for example on a stopped clock, still ends with a verdict.
  initial begin
    #(CASE_LIMIT);
    expect_that(0, "case ended within its limit of simulated time");
    finish_case();
  end

  task automatic finish_case();
    int armed, fired;
    armed = 0;
    fired = 0;
    for (int kind = 0; kind < KINDS; kind++) begin
      armed += checks_armed(kind);
      fired += checks_fired(kind);
    end
    checks_report();
    $display("case %s: checks armed %0d fired %0d", case_name, armed, fired);
    expect_that(fired == 0, "no model check fired");
    expect_that(armed > 0, "model checks armed");

    // The trim range alone would make the count above; a bring-up that ran
    // the forwarded clock must also have armed the checks it left armed.
    if (brought_up && clock_seen) begin
      if (sampler_window_disarm[8:0] != 9'h1FF)
        expect_that(checks_armed(SAMPLER_WINDOW) > 0, "SAMPLER_WINDOW checks armed");
      if (clock_stop_disarm[CLOCK_LANE] !== 1'b1)
        expect_that(checks_armed(CLOCK_STOP) > 0, "CLOCK_STOP checks armed");
    end

    if (misses == 0)
      $display("case %s: pass", case_name);
    else
      $display("case %s: FAIL (%0d misses)", case_name, misses);
    if (trace != 0)
      $fclose(trace);
    $finish;
  endtask

endmodule
