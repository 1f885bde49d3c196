// Self-checking bench of the bring-up sequencer against a scripted receiver and far die.
`timescale 1ns / 1ps

module tb_bringup_sequencer;

  import trolleylink_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #1 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic                   start = 1'b0;
  logic                   clocks_present;
  logic                   clock_clear;
  logic                   rx_reset;
  logic                   rx_domain_reset;
  logic                   rx_cal;
  logic                   cal_start;
  logic                   cal_done = 1'b0;
  logic                   cal_any_failed = 1'b0;
  logic                   deskew_start;
  logic                   deskew_done = 1'b0;
  logic                   deskew_any_no_window = 1'b0;
  logic                   lock_check;
  logic                   lock_done = 1'b0;
  logic                   lock_any_errors = 1'b0;
  logic                   align_start;
  logic                   aligned = 1'b0;
  logic                   align_done = 1'b0;
  logic                   marker_failed = 1'b0;
  logic                   fifo_error = 1'b0;
  logic [3:0]             link_in = {1'b0, LINK_RESET};
  logic [3:0]             link_out;
  logic [1:0]             pattern;
  logic [3:0]             stage;
  logic [STATUS_BITS-1:0] status;
  logic                   trained;
  logic [15:0]            lock_time;
  logic [15:0]            done_time;

  bringup_sequencer sequencer (
    .clk, .rst_n, .start, .clocks_present, .clock_clear, .rx_reset, .rx_domain_reset, .rx_cal,
    .cal_start, .cal_done, .cal_any_failed, .deskew_start, .deskew_done, .deskew_any_no_window,
    .lock_check, .lock_done, .lock_any_errors, .align_start, .aligned, .align_done, .marker_failed,
    .fifo_error, .link_in, .link_out, .pattern, .stage, .status, .trained, .lock_time, .done_time
  );

  // The scripted receiver sees word clocks 6 clocks after a clear, and each step finishes a set
  // number of clocks after its start.
  logic clocks_running = 1'b1;
  logic restart_after_reset = 1'b1;
  logic stopped_after_reset = 1'b0;
  int   since_clear = 0;
  int   cal_steps = 30;
  int   deskew_steps = 500;
  int   lock_steps = 26;
  int   align_steps = 40;
  int   cal_count = -1;
  int   deskew_count = -1;
  int   lock_count = -1;
  int   align_count = -1;
  logic far_marker = 1'b0;

  assign clocks_present = clocks_running && !stopped_after_reset && since_clear >= 6;

  always @(posedge clk) begin
    if (rx_reset && !restart_after_reset) stopped_after_reset <= 1'b1;
    since_clear <= (clock_clear || rx_reset) ? 0 : since_clear + 1;

    cal_count <= cal_start ? cal_steps : (cal_count > 0 ? cal_count - 1 : cal_count);
    if (cal_start) cal_done <= 1'b0;
    else if (cal_count == 1) cal_done <= 1'b1;

    deskew_count <= deskew_start ? deskew_steps : (deskew_count > 0 ? deskew_count - 1 : deskew_count);
    if (deskew_start) deskew_done <= 1'b0;
    else if (deskew_count == 1) deskew_done <= 1'b1;

    lock_count <= lock_check ? lock_steps : (lock_count > 0 ? lock_count - 1 : lock_count);
    if (lock_check) lock_done <= 1'b0;
    else if (lock_count == 1) lock_done <= 1'b1;

    align_count <= align_start ? align_steps : (align_count > 0 ? align_count - 1 : align_count);
    if (align_start) begin
      aligned <= 1'b0;
      align_done <= 1'b0;
    end else begin
      if (align_count == 1) aligned <= 1'b1;
      if (aligned && far_marker) align_done <= 1'b1;
    end
  end

  // what the bench saw
  logic [3:0] stages_seen [16];
  int         stage_count;
  int         reset_cycles;
  int         cal_cycles;
  int         cal_cycles_off;
  int         cal_stage_cycles;
  int         marker_cycles;
  int         cycle;
  int         cycle_locked;
  int         cycle_done;
  logic [1:0] patterns_seen [8];
  int         pattern_count;
  logic [2:0] links_seen [8];
  int         link_count;

  always @(posedge clk) begin
    if (rst_n) begin
    cycle <= cycle + 1;
    if (stage == STAGE_CAL) cal_stage_cycles <= cal_stage_cycles + 1;
    if (stage_count == 0 || stages_seen[stage_count - 1] !== stage) begin
      if (stage_count < 16) stages_seen[stage_count] <= stage;
      stage_count <= stage_count + 1;
      if (stage == STAGE_FAR_LOCK) cycle_locked <= cycle;
      if (stage == STAGE_DONE) cycle_done <= cycle;
    end
    if (rx_reset) reset_cycles <= reset_cycles + 1;
    if (rx_cal) cal_cycles <= cal_cycles + 1;
    if (rx_cal && stage != STAGE_CAL) cal_cycles_off <= cal_cycles_off + 1;
    if (pattern == PATTERN_MARKER) marker_cycles <= marker_cycles + 1;
    if (pattern_count == 0 || patterns_seen[pattern_count - 1] !== pattern) begin
      if (pattern_count < 8) patterns_seen[pattern_count] <= pattern;
      pattern_count <= pattern_count + 1;
    end
    if (link_count == 0 || links_seen[link_count - 1] !== link_out[2:0]) begin
      if (link_count < 8) links_seen[link_count] <= link_out[2:0];
      link_count <= link_count + 1;
    end
    end
  end

  task automatic clear_record();
    stage_count = 0;
    reset_cycles = 0;
    cal_cycles = 0;
    cal_cycles_off = 0;
    cal_stage_cycles = 0;
    marker_cycles = 0;
    pattern_count = 0;
    link_count = 0;
    cycle = 0;
  endtask

  task automatic fresh_start();
    rst_n = 1'b0;
    clear_record();
    link_in = {1'b0, LINK_RESET};
    far_marker = 1'b0;
    #3;
    @(negedge clk) rst_n = 1'b1;
  endtask

  task automatic wait_for(input logic [3:0] wanted, input int limit);
    int waited;
    waited = 0;
    while (stage != wanted && waited < limit) begin
      @(negedge clk);
      waited++;
    end
  endtask

  // far die sending PRBS7, locking, aligning and sending its marker
  task automatic far_die_follows();
    link_in = {1'b0, LINK_PRBS};
    wait_for(STAGE_FAR_LOCK, 3000);
    repeat (20) @(negedge clk);
    link_in = {1'b0, LINK_LOCKED};
    wait (link_out[2:0] == LINK_ALIGNED);
    repeat (7) @(negedge clk);
    link_in = {1'b0, LINK_ALIGNED};
    repeat (15) @(negedge clk);
    far_marker = 1'b1;
    wait_for(STAGE_DONE, 500);
    link_in = {1'b0, LINK_DONE};
  endtask

  // a time-out fires at its budget, sets its bit, and stops training
  task automatic expect_timeout(input string name, input logic [3:0] wanted, input int limit,
                                input int status_bit);
    int in_stage;
    wait_for(wanted, 3000);
    in_stage = 0;
    while (stage == wanted && in_stage < 3 * limit) begin
      @(negedge clk);
      in_stage++;
    end
    @(negedge clk);
    check($sformatf("%s: fires after %0d clocks (budget %0d), with its bit only", name, in_stage, limit),
          stage == STAGE_FAILED && in_stage >= limit && in_stage <= limit + 2
          && status == STATUS_BITS'(1 << status_bit) && link_out[3] && !trained);
  endtask

  logic [3:0] expected_stages [9];

  initial begin
    expected_stages = '{STAGE_CLOCK, STAGE_DIVIDER, STAGE_CAL, STAGE_FAR_PRBS, STAGE_DESKEW,
                        STAGE_LOCK, STAGE_FAR_LOCK, STAGE_ALIGN, STAGE_DONE};

    // normal bring-up, the far die late with its PRBS7
    fresh_start();
    wait_for(STAGE_FAR_PRBS, 300);
    repeat (50) @(negedge clk);
    check("waits in FAR_PRBS while the far die is in reset", stage == STAGE_FAR_PRBS && !deskew_done);
    far_die_follows();
    repeat (5) @(negedge clk);
    check("stages in order, clock present to done", stage_count == 9
          && stages_seen[0] == expected_stages[0] && stages_seen[1] == expected_stages[1]
          && stages_seen[2] == expected_stages[2] && stages_seen[3] == expected_stages[3]
          && stages_seen[4] == expected_stages[4] && stages_seen[5] == expected_stages[5]
          && stages_seen[6] == expected_stages[6] && stages_seen[7] == expected_stages[7]
          && stages_seen[8] == expected_stages[8]);
    check("rx_reset for RESET_LENGTH control clocks", reset_cycles == RESET_LENGTH);
    check("rx_cal through calibration only, a clock late", cal_cycles == cal_stage_cycles
          && cal_stage_cycles > cal_steps && cal_cycles_off == 1);
    check("PRBS7, alignment word, one marker word, then data",
          pattern_count == 4 && patterns_seen[0] == PATTERN_PRBS && patterns_seen[1] == PATTERN_ALIGN
          && patterns_seen[2] == PATTERN_MARKER && patterns_seen[3] == PATTERN_DATA
          && marker_cycles == 1);
    check("link_out: reset, PRBS7, locked, aligned, done", link_count == 5
          && links_seen[0] == LINK_RESET && links_seen[1] == LINK_PRBS && links_seen[2] == LINK_LOCKED
          && links_seen[3] == LINK_ALIGNED && links_seen[4] == LINK_DONE);
    check("trained and clean, times as seen", trained && status == '0
          && int'(lock_time) >= cycle_locked - 2 && int'(lock_time) <= cycle_locked + 2
          && int'(done_time) - int'(lock_time) == cycle_done - cycle_locked);

    // far die back to PRBS7
    link_in = {1'b0, LINK_PRBS};
    repeat (6) @(negedge clk);
    check("far die back to PRBS7 after done: training restarts",
          stage == STAGE_CLOCK || stage == STAGE_DIVIDER);

    // a one-clock change of link_in is not taken
    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    wait_for(STAGE_FAR_LOCK, 3000);
    repeat (5) @(negedge clk);
    link_in = {1'b0, LINK_LOCKED};
    @(negedge clk);
    link_in = {1'b0, LINK_PRBS};
    repeat (10) @(negedge clk);
    check("a one-clock glitch on link_in is ignored", stage == STAGE_FAR_LOCK);

    // calibration failure is reported and training goes on
    cal_any_failed = 1'b1;
    fresh_start();
    far_die_follows();
    repeat (5) @(negedge clk);
    check("calibration failure: trained, its bit set, so not clean",
          trained && status == STATUS_BITS'(1 << STATUS_CAL_FAILED));
    cal_any_failed = 1'b0;

    // restart from done
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check("start from done: back to clock present, status cleared",
          (stage == STAGE_CLOCK) && status == '0 && !trained);

    // time-outs
    clocks_running = 1'b0;
    fresh_start();
    expect_timeout("clock present", STAGE_CLOCK, CLOCK_TIMEOUT, STATUS_CLOCK_TIMEOUT);
    clocks_running = 1'b1;

    restart_after_reset = 1'b0;
    fresh_start();
    expect_timeout("divider reset", STAGE_DIVIDER, DIVIDER_TIMEOUT, STATUS_DIVIDER_TIMEOUT);
    restart_after_reset = 1'b1;
    stopped_after_reset = 1'b0;

    cal_steps = 100000;
    fresh_start();
    expect_timeout("calibration", STAGE_CAL, CAL_TIMEOUT, STATUS_CAL_TIMEOUT);
    cal_steps = 30;

    fresh_start();
    expect_timeout("far die never sends PRBS7", STAGE_FAR_PRBS, LINK_TIMEOUT, STATUS_LINK_TIMEOUT);

    deskew_steps = 100000;
    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    expect_timeout("deskew", STAGE_DESKEW, DESKEW_TIMEOUT, STATUS_DESKEW_TIMEOUT);
    deskew_steps = 500;

    lock_steps = 100000;
    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    expect_timeout("lock", STAGE_LOCK, PIPELINE_WAIT + 8 + LOCK_TIMEOUT, STATUS_LOCK_TIMEOUT);
    lock_steps = 26;

    lock_any_errors = 1'b1;
    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    wait_for(STAGE_FAILED, 3000);
    check("lock with errors: lock failure reported", status == STATUS_BITS'(1 << STATUS_LOCK_FAILED));
    lock_any_errors = 1'b0;

    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    expect_timeout("far die never locks", STAGE_FAR_LOCK, LINK_TIMEOUT, STATUS_LINK_TIMEOUT);

    align_steps = 100000;
    fresh_start();
    link_in = {1'b0, LINK_PRBS};
    wait_for(STAGE_FAR_LOCK, 3000);
    link_in = {1'b0, LINK_LOCKED};
    expect_timeout("word alignment", STAGE_ALIGN, ALIGN_TIMEOUT, STATUS_ALIGN_TIMEOUT);
    align_steps = 40;

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
