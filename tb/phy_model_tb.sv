// ------------------------------------------------------------------------------
// phy_model_tb.sv    model bench with a PRBS7 serialiser stand-in
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module phy_model_tb;

  import towstack_bitorder_pkg::*;
  import towstack_checks::*;

  localparam int  LANES      = 10;
  localparam int  DATA_LANES = 9;
  localparam int  CLOCK_LANE = 9;
  localparam int  PERIOD     = 127;
  localparam int  WORDS      = 24;          // words compared per release, 192 bits
  localparam int  WARMUP     = 4;           // words read and dropped first
  localparam int  STORED     = WARMUP + WORDS;
  localparam real UI_PS      = 500.0;
  localparam real SETTLE_PS  = 60_000.0;    // wait after a trim or cal change
  localparam real SOAK_PS    = 10_000_000.0;

  // ------------------------------------------------------------------------------
  // Model
  // ------------------------------------------------------------------------------
  logic        ck250;
  wire  [71:0] tree_d;
  logic [9:0]  fe_cal      = '1;
  logic [49:0] fe_trim     = {LANES{5'd16}};
  logic [9:0]  fe_dout;
  logic        rx_div_rstb = 1'b0;
  logic        rx_ck250;
  logic [71:0] demux_q;
  logic [9:0]  lane_open   = '0;
  logic [8:0]  lane_stuck  = '0;
  logic [8:0]  stuck_value = '0;

  towstack_phy_model dut (.*);

  int failures = 0;

  task automatic expect_that(input bit condition, input string what);
    if (condition)
      $display("phy_model_tb: pass: %s", what);
    else begin
      $display("phy_model_tb: FAIL: %s", what);
      failures++;
    end
  endtask

  // ------------------------------------------------------------------------------
  // PRBS7 stand-in for the serialiser
  // ------------------------------------------------------------------------------
  // x^7 + x^6 + 1 from a seed a lane. Two periods back to back let any eight or
  // seven bits be read as one part-select, and place maps seven bits to where
  // they start in the period.
  logic [2*PERIOD-1:0] doubled [0:DATA_LANES-1];
  int                  place   [0:128*DATA_LANES-1];

  initial begin
    logic [6:0]        state;
    logic [PERIOD-1:0] period;
    for (int n = 0; n < DATA_LANES; n++) begin
      state = 7'h7F - 7'(11 * n);
      for (int j = 0; j < PERIOD; j++) begin
        period[j] = state[6];
        state     = {state[5:0], state[6] ^ state[5]};
      end
      doubled[n] = {period, period};
      for (int p = 0; p < PERIOD; p++)
        place[128 * n + doubled[n][p +: 7]] = p;
    end
  end

  // Serial bit k of group g is absolute bit 8g + k. The words change 300 ps
  // after the rising edge of ck250, as the RTL's do.
  logic [71:0] groups = '0;
  longint      group  = 0;
  realtime     first_launch_ps = -1.0;

  // Both tables are the identity today, where a plain copy saves 72 bit
  // events a word.
  function automatic bit tree_in_order();
    for (int k = 0; k < WORD; k++)
      if (tree_input(k) != k)
        return 0;
    return 1;
  endfunction

  function automatic bit demux_in_order();
    for (int k = 0; k < WORD; k++)
      if (demux_output(k) != k)
        return 0;
    return 1;
  endfunction

  if (tree_in_order()) begin : stand_in_copy
    assign tree_d = groups;
  end else begin : stand_in
    for (genvar n = 0; n < DATA_LANES; n++) begin : lane
      for (genvar k = 0; k < WORD; k++) begin : slot
        assign tree_d[8 * n + tree_input(k)] = groups[8 * n + k];
      end
    end
  end

  always @(posedge ck250) begin
    if (first_launch_ps < 0.0)
      first_launch_ps = $realtime;
    for (int n = 0; n < DATA_LANES; n++)
      groups[8 * n +: 8] <= #300 doubled[n][(8 * group) % PERIOD +: 8];
    group++;
  end

  // ------------------------------------------------------------------------------
  // Receiver: words on the rising edge of rx_ck250, in serial order
  // ------------------------------------------------------------------------------
  wire  [71:0] serial_now;
  logic [71:0] received [0:STORED-1];
  realtime     first_read_ps;
  int          words_read = 0;
  bit          reading    = 0;
  int          rotation   [0:DATA_LANES-1];
  int          bit_errors [0:DATA_LANES-1];
  int          shift_found, shift_guess;

  if (demux_in_order()) begin : receiver_copy
    assign serial_now = demux_q;
  end else begin : receiver
    for (genvar n = 0; n < DATA_LANES; n++) begin : lane
      for (genvar k = 0; k < WORD; k++) begin : slot
        assign serial_now[8 * n + k] = demux_q[8 * n + demux_output(k)];
      end
    end
  end

  always @(posedge rx_ck250)
    if (reading && words_read < STORED) begin
      if (words_read == 0)
        first_read_ps = $realtime;
      received[words_read] = serial_now;
      words_read++;
    end

  // Sent index j of received bit i is i + shift. The first seven bits compared
  // give shift modulo the PRBS period, and the period count comes from the
  // time of the first word read: its last bit left the tree about ten unit
  // intervals before it was read, and the first word sent reached the wire
  // about 3.6 ns after its launch.
  task automatic judge_lane(input int n);
    int         delta, start, period_count, guess;
    logic [7:0] wrong;
    start = place[128 * n + received[WARMUP][8 * n +: 7]] - 8 * WARMUP;
    delta = ((start % PERIOD) + PERIOD) % PERIOD;
    bit_errors[n] = 0;
    for (int w = WARMUP; w < STORED; w++) begin
      wrong = received[w][8 * n +: 8] ^ doubled[n][(8 * w + delta) % PERIOD +: 8];
      bit_errors[n] += $countones(wrong);
    end
    guess = $rtoi((first_read_ps - 10.0 * UI_PS - first_launch_ps - 3600.0) / UI_PS) - 7;
    period_count = (guess - delta + 1000 * PERIOD + PERIOD / 2) / PERIOD - 1000;
    rotation[n] = ((delta + PERIOD * period_count) % WORD + WORD) % WORD;
    if (n == 0) begin
      shift_found = delta + PERIOD * period_count;
      shift_guess = guess;
    end
  endtask

  task automatic read_words(input string what, input bit expect_clean);
    reading    = 1;
    words_read = 0;
    wait (words_read == STORED);
    reading = 0;
    for (int n = 0; n < DATA_LANES; n++)
      judge_lane(n);
    $write("phy_model_tb: %s: rotation", what);
    for (int n = 0; n < DATA_LANES; n++)
      $write(" %0d", rotation[n]);
    $write(", bit errors");
    for (int n = 0; n < DATA_LANES; n++)
      $write(" %0d", bit_errors[n]);
    $display(", lane 0 shift %0d (guess %0d)", shift_found, shift_guess);
    expect_that(shift_found - shift_guess <= 20 && shift_guess - shift_found <= 20,
                "shift within 20 bits of the timing guess, so the period count is sure");
    if (expect_clean)
      for (int n = 0; n < DATA_LANES; n++)
        expect_that(bit_errors[n] == 0, $sformatf("%s: lane %0d carries its PRBS7 (%0d of %0d bits wrong)",
                                                  what, n, bit_errors[n], WORDS * WORD));
  endtask

  // ------------------------------------------------------------------------------
  // Calibration as the logic does it
  // ------------------------------------------------------------------------------
  real offset_mv [0:LANES-1];
  int  found     [0:LANES-1];

  function automatic bit cal_high(input int lane, input int code);
    return offset_mv[lane] + (code - dut.trim_zero_code) * dut.trim_step_mv < 0.0;
  endfunction

  function automatic int expected_code(input int lane);
    int code;
    code = 0;
    for (int c = 0; c < 32; c++)
      if (cal_high(lane, c))
        code = c;
    return code;
  endfunction

  task automatic set_trim(input int lane, input int code);
    fe_trim[5 * lane +: 5] = 5'(code);
  endtask

  task automatic calibrate();
    fe_cal = '1;
    for (int n = 0; n < LANES; n++) begin
      found[n] = 0;
      set_trim(n, 16);
    end
    for (int b = 4; b >= 0; b--) begin
      for (int n = 0; n < LANES; n++)
        set_trim(n, found[n] | 1 << b);
      #(SETTLE_PS);
      for (int n = 0; n < LANES; n++)
        if (fe_dout[n] === 1'b1)
          found[n] = found[n] | 1 << b;
    end
    for (int n = 0; n < LANES; n++) begin
      set_trim(n, found[n]);
      expect_that(found[n] == expected_code(n),
                  $sformatf("search on lane %0d with %0.2f mV ends at code %0d (equation: %0d)",
                            n, offset_mv[n], found[n], expected_code(n)));
    end
    #(SETTLE_PS);
    fe_cal = '0;
    #(SETTLE_PS);
  endtask

  task automatic release_dividers(input real delay_ps, input string what, input bit expect_clean);
    dut.release_delay_ps = delay_ps;
    @(posedge ck250);
    rx_div_rstb = 1'b1;
    read_words(what, expect_clean);
    rx_div_rstb = 1'b0;
    #20_000;
  endtask

  task automatic expect_clean_checks();
    for (int kind = 0; kind < KINDS; kind++)
      expect_that(checks_armed(kind) > 0 && checks_fired(kind) == 0,
                  $sformatf("%s armed %0d times, fired %0d", checks_name(kind),
                            checks_armed(kind), checks_fired(kind)));
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  // Clean bring-up: search, release on each of the four 1 GHz edges, PRBS on
  // every lane and no check fired with every kind armed.
  task automatic case_link();
    int first;
    calibrate();
    for (int phase = 0; phase < 4; phase++) begin
      release_dividers(1000.0 * phase, $sformatf("release %0d ps late", 1000 * phase), 1);
      for (int n = 1; n < DATA_LANES; n++)
        expect_that(rotation[n] == rotation[0],
                    $sformatf("release phase %0d: lane %0d has the common rotation", phase, n));
      if (phase == 0)
        first = rotation[0];
      else
        expect_that(rotation[0] == (first + 2 * phase) % WORD,
                    $sformatf("release %0d 1 GHz periods later moves the rotation by %0d", phase, 2 * phase));
    end
    expect_clean_checks();
  endtask

  // A release of rx_div_rstb swept across one 1 GHz period in steps of 125 ps
  // (+sweep_step_ps) moves the common rotation by one divider start at most,
  // and leaf_rstb rises no closer than 20 ps to a leaf rising edge. The clear
  // is asynchronous, so it is not judged.
  realtime leaf_rise_ps        = -1.0e9;
  realtime leaf_release_ps     = -1.0e9;
  real     release_after_ps    = 1.0e9;
  real     release_before_ps   = 1.0e9;
  int      releases_seen       = 0;
  int      rises_after_release = 0;
  bit      release_pending     = 0;

  always @(posedge dut.leaf) begin
    leaf_rise_ps = $realtime;
    if (release_pending) begin
      if (leaf_rise_ps - leaf_release_ps < release_before_ps)
        release_before_ps = leaf_rise_ps - leaf_release_ps;
      rises_after_release++;
      release_pending = 0;
    end
  end

  always @(posedge dut.leaf_rstb) begin
    leaf_release_ps = $realtime;
    if (leaf_release_ps - leaf_rise_ps < release_after_ps)
      release_after_ps = leaf_release_ps - leaf_rise_ps;
    releases_seen++;
    release_pending = 1;
  end

  task automatic case_release_sweep();
    localparam int STEPS = 9;
    real step_ps;
    int  common [0:STEPS-1];
    int  moved, last_moved;
    bit  clean_lanes;
    if (!$value$plusargs("sweep_step_ps=%f", step_ps))
      step_ps = 125.0;
    calibrate();
    for (int step = 0; step < STEPS; step++) begin
      release_dividers(step * step_ps, $sformatf("release %0.0f ps late", step * step_ps), 1);
      clean_lanes = 1;
      for (int n = 1; n < DATA_LANES; n++)
        clean_lanes &= rotation[n] == rotation[0];
      expect_that(clean_lanes, $sformatf("release %0.0f ps late: every lane has the common rotation", step * step_ps));
      common[step] = rotation[0];
    end

    last_moved = 0;
    for (int step = 1; step < STEPS; step++) begin
      moved = (common[step] - common[0] + WORD) % WORD;
      expect_that((moved == 0 || moved == 2) && moved >= last_moved,
                  $sformatf("release %0.0f ps late: common rotation moved by %0d, at most one divider start",
                            step * step_ps, moved));
      last_moved = moved;
    end

    $display("phy_model_tb: release_after_leaf_rise_ps = %0.1f", release_after_ps);
    $display("phy_model_tb: release_before_leaf_rise_ps = %0.1f", release_before_ps);
    expect_that(releases_seen == STEPS && rises_after_release == STEPS,
                $sformatf("%0d releases of leaf_rstb, %0d followed by a leaf rising edge", releases_seen,
                          rises_after_release));
    expect_that(release_after_ps >= 20.0 && release_before_ps >= 20.0,
                "leaf_rstb released at least 20 ps from every leaf rising edge");
    expect_clean_checks();
  endtask

  // Cal-mode dout against the threshold equation at every code; with the pad
  // held at the reference through open channels, cal low adds half a step.
  task automatic case_trim_sweep();
    logic [31:0] high_cal [0:LANES-1];
    logic [31:0] high_pad [0:LANES-1];
    int flip_cal, flip_pad, equation_pad;
    for (int mode = 0; mode < 2; mode++) begin
      fe_cal    = mode == 0 ? '1 : '0;
      lane_open = mode == 0 ? '0 : '1;
      for (int code = 0; code < 32; code++) begin
        for (int n = 0; n < LANES; n++)
          set_trim(n, code);
        #(SETTLE_PS);
        for (int n = 0; n < LANES; n++)
          if (mode == 0)
            high_cal[n][code] = fe_dout[n];
          else
            high_pad[n][code] = fe_dout[n];
      end
    end
    for (int n = 0; n < LANES; n++) begin
      flip_cal     = -1;
      flip_pad     = -1;
      equation_pad = -1;
      for (int code = 0; code < 32; code++) begin
        if (high_cal[n][code] === 1'b1)
          flip_cal = code;
        if (high_pad[n][code] === 1'b1)
          flip_pad = code;
        if (offset_mv[n] + (code - dut.trim_zero_code + 0.5) * dut.trim_step_mv < 0.0)
          equation_pad = code;
      end
      expect_that(flip_cal < 0 ? high_cal[n] == 0 : high_cal[n] == 32'hFFFF_FFFF >> (31 - flip_cal),
                  $sformatf("lane %0d: cal-mode dout high up to one code and low above it", n));
      expect_that(flip_cal == expected_code(n) && (flip_cal > 0 || cal_high(n, 0)),
                  $sformatf("lane %0d, offset %0.2f mV: cal-mode dout last high at code %0d (equation: %0d)",
                            n, offset_mv[n], flip_cal, expected_code(n)));
      expect_that(flip_pad == equation_pad,
                  $sformatf("lane %0d, pad at the reference with cal low: last high at code %0d (equation: %0d)",
                            n, flip_pad, equation_pad));
    end
    expect_that(checks_fired(TRIM_RANGE) == 0 && checks_armed(TRIM_RANGE) > 0, "trim range armed and quiet");
  endtask

  // Opening the clock channel: ignored in cal and before the release, fired
  // once after it unless the bench has disarmed it.
  task automatic case_clock_stop(input bit disarmed);
    int edges;
    if (disarmed)
      checks_disarm(CLOCK_STOP, 10'h200);
    lane_open[CLOCK_LANE] = 1'b1;
    calibrate();
    expect_that(checks_fired(CLOCK_STOP) == 0, "open clock channel in calibration and before the release: no firing");
    lane_open[CLOCK_LANE] = 1'b0;
    #(SETTLE_PS);
    release_dividers(0.0, "before opening", 1);
    rx_div_rstb = 1'b1;
    #100_000;
    expect_that(checks_fired(CLOCK_STOP) == 0 && (disarmed || checks_armed(CLOCK_STOP) > 0),
                "clock running after the release: armed, no firing");
    lane_open[CLOCK_LANE] = 1'b1;
    #20_000;
    edges = 0;
    fork
      begin : count
        forever begin
          @(rx_ck250);
          edges++;
        end
      end
      #200_000 disable count;
    join
    expect_that(edges == 0, $sformatf("open clock channel: rx_ck250 stops (%0d edges in 200 ns)", edges));
    if (disarmed)
      expect_that(checks_fired(CLOCK_STOP) == 0, "disarmed clock-stop check does not fire");
    else
      expect_that(checks_fired(CLOCK_STOP) == 1, $sformatf("clock-stop check fired once (%0d)", checks_fired(CLOCK_STOP)));
  endtask

  // A lane sent two unit intervals late is received two positions later, and
  // a stuck lane carries its value.
  task automatic case_lane_faults();
    int common;
    lane_stuck[5]  = 1'b1;
    stuck_value[5] = 1'b1;
    calibrate();
    release_dividers(0.0, "lane 3 two UI late, lane 5 stuck at 1", 0);
    common = rotation[0];
    for (int n = 0; n < DATA_LANES; n++)
      if (n != 3 && n != 5)
        expect_that(bit_errors[n] == 0 && rotation[n] == common,
                    $sformatf("lane %0d clean with the common rotation", n));
    expect_that(bit_errors[3] == 0 && rotation[3] == (common + WORD - 2) % WORD,
                $sformatf("lane 3 two UI late: rotation %0d against the common %0d", rotation[3], common));
    expect_that(demux_q[8 * 5 +: 8] === 8'hFF, "lane 5 stuck at 1 gives all ones");
  endtask

  // The leaf clock moved onto the data edges fires the sampler check.
  task automatic case_window();
    calibrate();
    release_dividers(0.0, "clock edges moved onto the data edges", 0);
    expect_that(checks_fired(SAMPLER_WINDOW) > 0,
                $sformatf("sampler window fired %0d times", checks_fired(SAMPLER_WINDOW)));
    expect_that(checks_fired(CLOCK_STOP) == 0 && checks_fired(TRIM_RANGE) == 0, "no other check fired");
  endtask

  // An unknown trim code taken by a front end fires the range check.
  task automatic case_trim_unknown();
    calibrate();
    expect_that(checks_fired(TRIM_RANGE) == 0, "known codes: range check quiet");
    fe_trim[5 * 2 +: 5] = 5'bx0101;
    #(SETTLE_PS);
    expect_that(checks_fired(TRIM_RANGE) == 1, $sformatf("unknown code on lane 2 fired once (%0d)", checks_fired(TRIM_RANGE)));
  endtask

  // Edge times inside the model: driver input to dout on lane 0, the clock
  // lane's launch after the data's, the leaf's high time, and each leaf edge
  // against the middle of the bit at the samplers' data pins.
  task automatic case_timing();
    realtime start, data_edge, rise, change;
    bit      seen [0:1];
    calibrate();
    @(posedge ck250);
    rx_div_rstb = 1'b1;
    #100_000;

    @(posedge dut.serial[0]);
    start = $realtime;
    @(posedge fe_dout[0]);
    $display("phy_model_tb: path_ps = %0.1f", $realtime - start);

    @(posedge dut.serial[0]);
    data_edge = $realtime;
    @(posedge dut.serial[CLOCK_LANE]);
    $display("phy_model_tb: clock_after_data_ps = %0.1f",
             $realtime - data_edge - UI_PS * $floor(($realtime - data_edge) / UI_PS));

    @(posedge dut.leaf);
    rise = $realtime;
    @(negedge dut.leaf);
    $display("phy_model_tb: leaf_high_ps = %0.1f", $realtime - rise);

    seen = '{0, 0};
    for (int tries = 0; tries < 20 && !(seen[0] && seen[1]); tries++) begin
      @(dut.data[0]);
      change = $realtime;
      @(dut.leaf);
      if (!seen[dut.leaf])
        $display("phy_model_tb: place_%s_ps = %0.1f", dut.leaf ? "rise" : "fall", $realtime - change - UI_PS / 2.0);
      seen[dut.leaf] = 1;
    end
  endtask

  // Ten microseconds of link time, as one bring-up takes: the model's cost.
  task automatic case_soak();
    calibrate();
    @(posedge ck250);
    rx_div_rstb = 1'b1;
    #(SOAK_PS - 200_000.0 - $realtime);
    read_words("after 10 us", 1);
    #(SOAK_PS - $realtime);
    expect_clean_checks();
  endtask

  initial begin
    string test_case;
    if (!$value$plusargs("case=%s", test_case))
      test_case = "";
    #1;
    for (int n = 0; n < LANES; n++)
      offset_mv[n] = dut.fe_offset_mv[n];

    if (test_case == "link")
      case_link();
    else if (test_case == "release_sweep")
      case_release_sweep();
    else if (test_case == "trim_sweep")
      case_trim_sweep();
    else if (test_case == "clock_stop")
      case_clock_stop(0);
    else if (test_case == "clock_stop_disarmed")
      case_clock_stop(1);
    else if (test_case == "lane_faults")
      case_lane_faults();
    else if (test_case == "window")
      case_window();
    else if (test_case == "trim_unknown")
      case_trim_unknown();
    else if (test_case == "timing")
      case_timing();
    else if (test_case == "soak")
      case_soak();
    else
      expect_that(0, $sformatf("case '%s' exists", test_case));

    checks_report();
    $display("phy_model_tb: case %s, %0d failures at %0.1f ns", test_case, failures, $realtime / 1000.0);
    $finish;
  end

endmodule
