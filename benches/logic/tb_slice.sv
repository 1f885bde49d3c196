// Closed-loop bench of two dies, each trolleylink_logic with its die_analog, sending to each other.
// The case comes from +case=NAME, and each die_analog reads die_a.params or die_b.params.
`timescale 1ps / 1fs

module tb_slice;

  import trolleylink_pkg::*;

  localparam int BITS = 16;
  localparam int A = 0;
  localparam int B = 1;
  localparam real UI = 62.5;

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_SWING = 8'h01;
  localparam logic [7:0] ADDR_STATUS = 8'h02;
  localparam logic [7:0] ADDR_TIME = 8'h03;
  localparam logic [7:0] ADDR_CAL_FAILED = 8'h04;
  localparam logic [7:0] ADDR_DELAY = 8'h08;
  localparam logic [7:0] ADDR_TRIM = 8'h10;

  // bench settings
  string case_name;
  real   por_ns [2];
  real   die_phase_ps;

  // per die
  logic               ctl_clk [2];
  logic               tx_clk2g [2];
  logic               por_n [2];
  logic [BITS*8-1:0]  tx_d8 [2];
  logic [3:0]         tx_swing [2];
  logic               mode_long [2];
  logic [BITS*8-1:0]  rx_d8 [2];
  logic [BITS-1:0]    rx_clk2g [2];
  logic [BITS-1:0]    rx_word_clk [2];
  logic [BITS*24-1:0] rx_trim [2];
  logic               rx_cal [2];
  logic [BITS*7-1:0]  rx_delay [2];
  logic               rx_reset [2];
  logic               reg_write [2];
  logic [7:0]         reg_addr [2];
  logic [31:0]        reg_wdata [2];
  logic [31:0]        reg_rdata [2];
  logic [3:0]         link_out [2];
  logic [BITS*32-1:0] tx_word [2];
  logic [BITS*32-1:0] rx_word [2];
  logic               rx_word_valid [2];
  logic [BITS:0]      tx_line [2];
  logic [3:0]         stage [2];
  longint             cycle [2];

  for (genvar d = 0; d < 2; d++) begin : die
    trolleylink_logic #(.BITS(BITS)) logic_die (
      .ctl_clk(ctl_clk[d]), .por_n(por_n[d]), .tx_clk2g(tx_clk2g[d]), .tx_d8(tx_d8[d]),
      .tx_swing(tx_swing[d]), .mode_long(mode_long[d]), .rx_d8(rx_d8[d]), .rx_clk2g(rx_clk2g[d]),
      .rx_word_clk(rx_word_clk[d]), .rx_trim(rx_trim[d]), .rx_cal(rx_cal[d]), .rx_delay(rx_delay[d]),
      .rx_reset(rx_reset[d]), .reg_write(reg_write[d]), .reg_addr(reg_addr[d]),
      .reg_wdata(reg_wdata[d]), .reg_rdata(reg_rdata[d]), .link_out(link_out[d]),
      .link_in(link_out[1 - d]), .tx_word(tx_word[d]), .rx_word(rx_word[d]),
      .rx_word_valid(rx_word_valid[d])
    );

    die_analog #(.PARAMS(d == 0 ? "die_a.params" : "die_b.params"), .BITS(BITS)) analog (
      .tx_clk2g(tx_clk2g[d]), .tx_d8(tx_d8[d]), .tx_swing(tx_swing[d]), .mode_long(mode_long[d]),
      .tx_line(tx_line[d]), .rx_line(tx_line[1 - d]), .far_swing(tx_swing[1 - d]),
      .rx_trim(rx_trim[d]), .rx_cal(rx_cal[d]), .rx_delay(rx_delay[d]), .rx_reset(rx_reset[d]),
      .rx_d8(rx_d8[d]), .rx_clk2g(rx_clk2g[d]), .rx_word_clk(rx_word_clk[d])
    );

    assign stage[d] = logic_die.stage;

    // control clock rising with every fourth tx_clk2g edge
    initial begin
      tx_clk2g[d] = 1'b0;
      ctl_clk[d] = 1'b0;
      #(d == 0 ? 0.0 : die_phase_ps + 1.0);
      forever begin
        for (int i = 0; i < 4; i++) begin
          tx_clk2g[d] = 1'b1;
          if (i == 0) ctl_clk[d] = 1'b1;
          if (i == 2) ctl_clk[d] = 1'b0;
          #250;
          tx_clk2g[d] = 1'b0;
          #250;
        end
      end
    end

    // Power-on reset is asserted by an edge, so that every asynchronous reset sees it, and a
    // negative time keeps the die in reset.
    initial begin
      por_n[d] = 1'b1;
      #1;
      por_n[d] = 1'b0;
      if (por_ns[d] >= 0.0) begin
        #(por_ns[d] * 1000.0);
        por_n[d] = 1'b1;
      end
    end

    // user words carry their bit, die and word number
    always @(posedge ctl_clk[d]) begin
      cycle[d] <= cycle[d] + 1;
      for (int b = 0; b < BITS; b++)
        tx_word[d][b*32 +: 32] <= data_word(d, b, cycle[d] + 1);
    end
  end

  function automatic logic [31:0] data_word(input int d, input int b, input longint number);
    return {4'(b), 3'(d), 1'b1, 24'(number)} ^ 32'h5A3C_96E1;
  endfunction

  // results
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  // register port
  task automatic register_write(input int d, input logic [7:0] address, input logic [31:0] data);
    @(negedge ctl_clk[d]);
    reg_write[d] = 1'b1;
    reg_addr[d] = address;
    reg_wdata[d] = data;
    @(negedge ctl_clk[d]);
    reg_write[d] = 1'b0;
    reg_addr[d] = ADDR_STATUS;
  endtask

  task automatic register_read(input int d, input logic [7:0] address, output logic [31:0] data);
    @(negedge ctl_clk[d]);
    reg_addr[d] = address;
    @(negedge ctl_clk[d]);
    data = reg_rdata[d];
    reg_addr[d] = ADDR_STATUS;
  endtask

  task automatic wait_cycles(input int d, input int count);
    repeat (count) @(posedge ctl_clk[d]);
  endtask

  // waits until the die is done or failed, at most limit control clocks
  task automatic wait_finished(input int d, input int limit);
    int waited;
    waited = 0;
    while (stage[d] != STAGE_DONE && stage[d] != STAGE_FAILED && waited < limit) begin
      @(posedge ctl_clk[d]);
      waited++;
    end
  endtask

  task automatic wait_stage(input int d, input logic [3:0] wanted, input int limit);
    int waited;
    waited = 0;
    while (stage[d] != wanted && waited < limit) begin
      @(posedge ctl_clk[d]);
      waited++;
    end
  endtask

  function automatic string die_name(input int d);
    return d == A ? "A" : "B";
  endfunction

  // status of a finished training, read through the register port
  task automatic expect_clean(input int d, input string label, output int done_time);
    logic [31:0] status;
    logic [31:0] times;
    register_read(d, ADDR_STATUS, status);
    register_read(d, ADDR_TIME, times);
    done_time = int'(times[31:16]);
    check($sformatf("%s: die %s trained with every status bit clean", label, die_name(d)),
          status[13] && status[11:0] == '0);
    if (status[11:0] != '0)
      $display("  die %s status %03h stage %0d", die_name(d), status[11:0], status[19:16]);
    if (status[13])
      $display("training %s die %s word_clocks %0d lock_word_clocks %0d", label, die_name(d),
               times[31:16], times[15:0]);
  endtask

  task automatic expect_failure(input int d, input string label, input int bit_index);
    logic [31:0] status;
    register_read(d, ADDR_STATUS, status);
    check($sformatf("%s: die %s reports status bit %0d", label, die_name(d), bit_index),
          status[bit_index] == 1'b1);
    check($sformatf("%s: die %s not counted as trained", label, die_name(d)), status[13] == 1'b0);
    $display("  die %s status %03h stage %0d", die_name(d), status[11:0], status[19:16]);
  endtask

  // every received word must be the far die's word of one number on all bits, numbers in sequence
  task automatic check_words(input int d, input string label, input int count);
    int     good;
    int     waited;
    longint number;
    longint previous;
    logic   consistent;
    logic [31:0] received;
    good = 0;
    waited = 0;
    previous = -1;
    consistent = 1'b1;
    while (good < count && waited < count + 64) begin
      @(posedge ctl_clk[d]);
      #1;
      waited++;
      if (rx_word_valid[d]) begin
        received = rx_word[d][31:0] ^ 32'h5A3C_96E1;
        number = longint'(received[23:0]);
        for (int b = 0; b < BITS; b++)
          if (rx_word[d][b*32 +: 32] != data_word(1 - d, b, number)) consistent = 1'b0;
        if (previous >= 0 && number != previous + 1) consistent = 1'b0;
        previous = number;
        good++;
      end
    end
    check($sformatf("%s: die %s received %0d words equal to those sent on all %0d bits", label,
                    die_name(d), count, BITS), consistent && good == count);
  endtask

  // trims within one step and a little noise of the stand-in's offsets, or flagged
  task automatic check_trims(input int d, input string label, input int expected_failed);
    logic [31:0] word;
    logic [5:0]  code;
    real         offset;
    int          wrong;
    int          failed_count;
    logic [63:0] failed;
    wrong = 0;
    failed_count = 0;
    register_read(d, ADDR_CAL_FAILED, word);
    failed[31:0] = word;
    register_read(d, ADDR_CAL_FAILED + 8'd1, word);
    failed[63:32] = word;
    for (int b = 0; b < BITS; b++) begin
      register_read(d, ADDR_TRIM + 8'(b), word);
      for (int k = 0; k < 4; k++) begin
        code = word[k*8 +: 6];
        offset = (d == A) ? die[0].analog.offset[b*4 + k] : die[1].analog.offset[b*4 + k];
        if (failed[b*4 + k]) begin
          failed_count++;
          if (offset <= 31.0 && offset >= -31.0) wrong++;
        end else if ((offset > 0.35 && code[5]) || (offset < -0.35 && !code[5])
                     || (offset < 0.0 ? -offset : offset) - real'(code[4:0]) > 1.35
                     || (offset < 0.0 ? -offset : offset) - real'(code[4:0]) < -0.35) begin
          wrong++;
          $display("  die %s slicer %0d offset %0.2f trim %b", die_name(d), b*4 + k, offset, code);
        end
      end
    end
    check($sformatf("%s: die %s trims leave at most one step on the right side", label, die_name(d)),
          wrong == 0);
    check($sformatf("%s: die %s flags exactly %0d slicer(s) beyond trim", label, die_name(d),
                    expected_failed), failed_count == expected_failed);
  endtask

  // delay codes at the centre of a widest run of the stand-in's eye that touches neither end
  function automatic logic window_open(input int d, input int b, input int code);
    real position;
    real fraction;
    real half;
    if (d == A) begin
      position = die[0].analog.skew_ps + die[0].analog.bit_skew_ps[b] + real'(code) * die[0].analog.step_ps;
      half = mode_long[0] ? die[0].analog.open_long_ps : die[0].analog.open_short_ps;
    end else begin
      position = die[1].analog.skew_ps + die[1].analog.bit_skew_ps[b] + real'(code) * die[1].analog.step_ps;
      half = mode_long[1] ? die[1].analog.open_long_ps : die[1].analog.open_short_ps;
    end
    fraction = position - UI * $floor(position / UI);
    return (fraction - UI / 2.0 <= half) && (UI / 2.0 - fraction <= half);
  endfunction

  task automatic check_codes(input int d, input string label);
    logic [31:0] word;
    int code;
    int low;
    int high;
    int widest;
    int wrong;
    int run_low;
    wrong = 0;
    for (int b = 0; b < BITS; b++) begin
      register_read(d, ADDR_DELAY + 8'(b / 4), word);
      code = int'(word[(b % 4)*8 +: 7]);

      widest = 0;
      run_low = -1;
      for (int c = 0; c <= 128; c++) begin
        if (c < 128 && window_open(d, b, c)) begin
          if (run_low < 0) run_low = c;
        end else if (run_low >= 0) begin
          if (run_low > 0 && c - 1 < 127 && c - run_low > widest) widest = c - run_low;
          run_low = -1;
        end
      end

      low = code;
      high = code;
      while (low > 0 && window_open(d, b, low - 1)) low--;
      while (high < 127 && window_open(d, b, high + 1)) high++;
      if (!window_open(d, b, code) || low == 0 || high == 127 || high - low + 1 < widest - 8
          || 2 * code < low + high - 2 || 2 * code > low + high + 2) begin
        wrong++;
        $display("  die %s bit %0d code %0d in run %0d..%0d, widest interior run %0d", die_name(d),
                 b, code, low, high, widest);
      end
    end
    check($sformatf("%s: die %s codes at the centre of a widest interior run", label, die_name(d)),
          wrong == 0);
  endtask

  // stalled bits
  task automatic stop_bit(input int d, input int b);
    if (d == A) die[0].analog.stop_word_clock[b] = 1'b1;
    else die[1].analog.stop_word_clock[b] = 1'b1;
  endtask

  task automatic scramble_bit(input int d, input int b);
    if (d == A) die[0].analog.scramble[b] = 1'b1;
    else die[1].analog.scramble[b] = 1'b1;
  endtask

  // A time-out must fire between limit and limit + 12 clocks into its stage.
  task automatic expect_timeout(input int d, input logic [3:0] wanted, input int limit,
                                input int status_bit, input string label);
    int in_stage;
    while (!(por_n[d] == 1'b1 && $realtime > 10.0)) @(posedge ctl_clk[d]);
    wait_cycles(d, 2);
    wait_stage(d, wanted, 4000);
    in_stage = 0;
    while (stage[d] == wanted && in_stage < 3 * limit + 100) begin
      @(posedge ctl_clk[d]);
      in_stage++;
    end
    $display("  die %s left stage %0d after %0d word clocks", die_name(d), wanted, in_stage);
    check($sformatf("%s: fires %0d to %0d word clocks into its stage", label, limit, limit + 12),
          stage[d] == STAGE_FAILED && in_stage >= limit && in_stage <= limit + 12);
    wait_cycles(d, 4);
    expect_failure(d, label, status_bit);
  endtask

  int done_time_a;
  int done_time_b;
  int steps;

  initial begin
    for (int d = 0; d < 2; d++) begin
      reg_write[d] = 1'b0;
      reg_addr[d] = ADDR_STATUS;
      reg_wdata[d] = '0;
      cycle[d] = 0;
      tx_word[d] = '0;
    end
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_slice: no +case=NAME");
    if (!$value$plusargs("por_a_ns=%f", por_ns[A])) por_ns[A] = 20.0;
    if (!$value$plusargs("por_b_ns=%f", por_ns[B])) por_ns[B] = 20.0;
    if (!$value$plusargs("die_phase_ps=%f", die_phase_ps)) die_phase_ps = 137.0;
    $display("case %s", case_name);

    case (case_name)
      "long", "deskew_closed_start", "eye_centre_low", "eye_centre_high", "word_phases",
      "two_bits_ui_apart", "clock_late_within": begin
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        wait_cycles(A, 4);
        expect_clean(A, case_name, done_time_a);
        expect_clean(B, case_name, done_time_b);
        check_trims(A, case_name, 0);
        check_codes(A, case_name);
        check_codes(B, case_name);
        check_words(A, case_name, 64);
        check_words(B, case_name, 64);
      end

      "short": begin
        wait_cycles(A, 30);
        register_write(A, ADDR_CONTROL, 32'h2);
        register_write(B, ADDR_CONTROL, 32'h2);
        check("short: mode_long off and the short swing code on both dies",
              mode_long[A] == 1'b0 && mode_long[B] == 1'b0 && tx_swing[A] == SWING_SHORT
              && tx_swing[B] == SWING_SHORT);
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        wait_cycles(A, 4);
        expect_clean(A, case_name, done_time_a);
        expect_clean(B, case_name, done_time_b);
        check_trims(A, case_name, 0);
        check_codes(A, case_name);
        check_codes(B, case_name);
        check_words(A, case_name, 64);
        check_words(B, case_name, 64);
      end

      "cal_beyond_trim": begin
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        wait_cycles(A, 4);
        expect_failure(A, case_name, STATUS_CAL_FAILED);
        check_trims(A, case_name, 1);
        expect_clean(B, case_name, done_time_b);
      end

      "clock_absent":
        expect_timeout(A, STAGE_CLOCK, CLOCK_TIMEOUT, STATUS_CLOCK_TIMEOUT, case_name);

      "clock_late_retrain": begin
        expect_timeout(A, STAGE_CLOCK, CLOCK_TIMEOUT, STATUS_CLOCK_TIMEOUT, case_name);
        wait_cycles(A, 120);
        register_write(A, ADDR_CONTROL, 32'h3);
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        wait_cycles(A, 4);
        expect_clean(A, case_name, done_time_a);
        expect_clean(B, case_name, done_time_b);
        check_words(A, case_name, 32);
        check_words(B, case_name, 32);
      end

      "timeout_divider":
        expect_timeout(A, STAGE_DIVIDER, DIVIDER_TIMEOUT, STATUS_DIVIDER_TIMEOUT, case_name);

      "timeout_cal": begin
        wait_stage(A, STAGE_CAL, 200);
        wait_cycles(A, 10);
        stop_bit(A, 3);
        expect_timeout(A, STAGE_CAL, CAL_TIMEOUT - 11, STATUS_CAL_TIMEOUT, case_name);
      end

      "timeout_deskew": begin
        wait_stage(A, STAGE_DESKEW, 400);
        wait_cycles(A, 100);
        stop_bit(A, 3);
        expect_timeout(A, STAGE_DESKEW, DESKEW_TIMEOUT - 101, STATUS_DESKEW_TIMEOUT, case_name);
      end

      "timeout_lock": begin
        wait_stage(A, STAGE_LOCK, 1500);
        stop_bit(A, 3);
        expect_timeout(A, STAGE_LOCK, PIPELINE_WAIT + 8 + LOCK_TIMEOUT - 1, STATUS_LOCK_TIMEOUT,
                       case_name);
      end

      "timeout_link":
        expect_timeout(A, STAGE_FAR_PRBS, LINK_TIMEOUT, STATUS_LINK_TIMEOUT, case_name);

      "timeout_align": begin
        wait_stage(A, STAGE_ALIGN, 2000);
        scramble_bit(A, 3);
        expect_timeout(A, STAGE_ALIGN, ALIGN_TIMEOUT - 1, STATUS_ALIGN_TIMEOUT, case_name);
      end

      "reset_staggered": begin
        wait_finished(A, 3500);
        wait_finished(B, 3500);
        wait_cycles(A, 4);
        expect_clean(A, case_name, done_time_a);
        expect_clean(B, case_name, done_time_b);
        check_words(A, case_name, 64);
        check_words(B, case_name, 64);
      end

      "rx_reset_running": begin
        int   pulse_clocks;
        logic stopped;
        int   waited;
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        expect_clean(A, "rx_reset_running first training", done_time_a);
        register_write(A, ADDR_CONTROL, 32'h3);
        wait (rx_reset[A] == 1'b1);
        pulse_clocks = 0;
        stopped = 1'b1;
        while (rx_reset[A] == 1'b1) begin
          @(negedge ctl_clk[A]);
          if (rx_reset[A] == 1'b1) begin
            pulse_clocks++;
            if (stage[A] != STAGE_DIVIDER || rx_word_clk[A] != '0) stopped = 1'b0;
          end
        end
        check("rx_reset_running: rx_reset lasts its fixed length, counted on ctl_clk",
              pulse_clocks == RESET_LENGTH);
        check("rx_reset_running: word clocks stopped throughout rx_reset", stopped);
        waited = 0;
        while (stage[A] == STAGE_DIVIDER && waited < 40) begin
          @(posedge ctl_clk[A]);
          waited++;
        end
        check("rx_reset_running: the sequencer moves on to calibration within its budget",
              stage[A] == STAGE_CAL && waited < DIVIDER_TIMEOUT);
        wait_finished(A, 2500);
        wait_finished(B, 2500);
        wait_cycles(A, 4);
        expect_clean(A, case_name, done_time_a);
        expect_clean(B, case_name, done_time_b);
        check_words(A, case_name, 32);
        check_words(B, case_name, 32);
      end

      "phase_sweep": begin
        if (!$value$plusargs("steps=%d", steps)) steps = 8;
        for (int step = 0; step < steps; step++) begin
          string label;
          label = $sformatf("phase_sweep step %0d (%0.1f ps)", step, UI * real'(step) / real'(steps));
          die[0].analog.skew_ps = UI * real'(step) / real'(steps);
          die[1].analog.skew_ps = UI * real'(step) / real'(steps);
          if (step > 0) register_write(A, ADDR_CONTROL, 32'h3);
          wait_cycles(A, 8);
          wait_finished(A, 2500);
          wait_finished(B, 2500);
          wait_cycles(A, 4);
          expect_clean(A, label, done_time_a);
          expect_clean(B, label, done_time_b);
          check_codes(A, label);
          check_words(A, label, 16);
          check_words(B, label, 16);
        end
      end

      default: $fatal(1, "tb_slice: unknown case %s", case_name);
    endcase

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // stage changes with +stages
  logic       print_stages;
  logic [3:0] last_stage [2];

  initial print_stages = $test$plusargs("stages");

  always @(posedge ctl_clk[A]) begin
    if (print_stages && por_n[A] && stage[A] != last_stage[A])
      $display("stage die A %0d at word clock %0d", stage[A], die[0].logic_die.sequencer.elapsed);
    last_stage[A] <= stage[A];
  end

  // no unknown on the dies' outputs once out of reset
  always @(posedge ctl_clk[A]) begin
    if (por_n[A] && ($isunknown(tx_d8[A]) || $isunknown(rx_trim[A]) || $isunknown(rx_delay[A])
                     || $isunknown(rx_cal[A]) || $isunknown(rx_reset[A]) || $isunknown(link_out[A])
                     || $isunknown(rx_word_valid[A]) || $isunknown(reg_rdata[A])))
      $fatal(1, "tb_slice: unknown output on die A");
  end

endmodule
