// Closed-loop bench of two dies, each trolleylink_logic on the real-number model's die_analog, sending
// to each other. The run comes from +run=NAME, the model's parameters from +model_params=, and each
// die's bench settings from die_a.settings or die_b.settings. One run may hold several cases, and each
// check line names its case.
`timescale 1ps / 1fs

module tb_slice;

  import trolleylink_pkg::*;

  localparam int BITS = 16;
  localparam int A = 0;
  localparam int B = 1;
  localparam real UI = 62.5;

  // A trained window must clear its threshold by this share of the settled level on every decision of
  // the lock stage, and an eye centre this many codes from an end of the range counts as near it.
  localparam real MARGIN_SHARE = 0.3;
  localparam real NEAR_CODES = 6.0;
  localparam int  BEYOND_TRIM = 22;
  localparam int  WORDS = 64;

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h02;
  localparam logic [7:0] ADDR_TIME = 8'h03;
  localparam logic [7:0] ADDR_CAL_FAILED = 8'h04;
  localparam logic [7:0] ADDR_BIT_FAULTS = 8'h06;
  localparam logic [7:0] ADDR_DELAY = 8'h08;
  localparam logic [7:0] ADDR_TRIM = 8'h10;

  // bench settings
  string run_name;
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

  // the model's receive outputs, and the faults the bench puts between them and the logic
  logic [BITS*8-1:0]  model_d8 [2];
  logic [BITS-1:0]    model_clk2g [2];
  logic [BITS-1:0]    model_word_clk [2];
  logic [BITS-1:0]    stopped [2];
  logic [BITS-1:0]    scrambled [2];
  logic [BITS*8-1:0]  noise [2];

  // model probes: residual offsets, decision margins over the lock stage, word-clock edges
  real                balance [2][BITS*4];
  real                margin [2][BITS];
  logic               watching [2];
  event               sample_balance [2];
  real                word_edge [2][BITS];

  // per-bit results of a training
  logic [BITS-1:0]    closed_start [2];
  logic [BITS-1:0]    no_window [2];
  logic [BITS-1:0]    lock_errors [2];
  logic [BITS-1:0]    words_wrong [2];
  logic [BITS-1:0]    narrow [2];
  int                 code [2][BITS];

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

    die_analog #(.PARAMS("model_params.txt"), .SETTINGS(d == 0 ? "die_a.settings" : "die_b.settings"),
                 .BITS(BITS)) analog (
      .tx_clk2g(tx_clk2g[d]), .tx_d8(tx_d8[d]), .tx_swing(tx_swing[d]), .mode_long(mode_long[d]),
      .tx_line(tx_line[d]), .rx_line(tx_line[1 - d]), .far_swing(tx_swing[1 - d]),
      .rx_trim(rx_trim[d]), .rx_cal(rx_cal[d]), .rx_delay(rx_delay[d]), .rx_reset(rx_reset[d]),
      .rx_d8(model_d8[d]), .rx_clk2g(model_clk2g[d]), .rx_word_clk(model_word_clk[d])
    );

    assign stage[d] = logic_die.stage;

    // A stopped bit holds its 2 GHz and word clocks low, and a scrambled one takes noise for data.
    assign rx_clk2g[d] = model_clk2g[d] & ~stopped[d];
    assign rx_word_clk[d] = model_word_clk[d] & ~stopped[d];

    always_comb begin
      for (int b = 0; b < BITS; b++)
        rx_d8[d][b*8 +: 8] = model_d8[d][b*8 +: 8] ^ (scrambled[d][b] ? noise[d][b*8 +: 8] : 8'h00);
    end

    for (genvar b = 0; b < BITS; b++) begin : bit_probe
      logic [31:0] state = 32'h2468_ACE1 ^ 32'(b * 7919 + d);
      logic [3:0]  seen = 4'h0;

      always @(negedge model_clk2g[d][b]) begin
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        noise[d][b*8 +: 8] = state[7:0];
      end

      always @(posedge model_word_clk[d][b]) word_edge[d][b] = $realtime;

      always @(sample_balance[d]) begin
        for (int k = 0; k < 4; k++) balance[d][b*4 + k] = analog.receive[b].bit_slice.balance[k];
      end

      // the slicer whose window just ended is the one whose done toggled
      always @(analog.receive[b].decided) begin
        if (watching[d]) begin
          for (int k = 0; k < 4; k++) begin
            if (analog.receive[b].decided[k] != seen[k]) begin
              real distance;
              distance = analog.receive[b].difference[k]
                         - model_parameters::threshold[mode_long[d] ? model_parameters::LONG : model_parameters::SHORT][k];
              if (distance < 0.0) distance = -distance;
              if (distance < margin[d][b]) margin[d][b] = distance;
            end
          end
        end
        seen = analog.receive[b].decided;
      end
    end

    // decision margins are watched over the lock stage, once the pipeline holds the trained codes
    int lock_clocks = 0;

    initial begin
      stopped[d] = '0;
      scrambled[d] = '0;
      watching[d] = 1'b0;
      closed_start[d] = '0;
    end

    always @(posedge ctl_clk[d]) begin
      lock_clocks <= stage[d] == STAGE_LOCK ? lock_clocks + 1 : 0;
      if (stage[d] == STAGE_LOCK && lock_clocks == PIPELINE_WAIT) begin
        for (int b = 0; b < BITS; b++) margin[d][b] = 1.0;
        watching[d] <= 1'b1;
      end else if (stage[d] != STAGE_LOCK) begin
        watching[d] <= 1'b0;
      end
    end

    // bits whose first deskew measurement, at code 0, saw errors
    always @(posedge ctl_clk[d]) begin
      if (logic_die.window.measured && logic_die.window.phase == 3'd1 && logic_die.window.step == '0)
        closed_start[d] <= logic_die.window.errored;
    end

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
    $display("check %-78s %s", name, condition ? "pass" : "FAIL");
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

  // waits until the die has passed calibration, or failed, at most limit control clocks
  task automatic wait_calibrated(input int d, input int limit);
    int waited;
    waited = 0;
    while ((stage[d] <= STAGE_CAL || stage[d] == STAGE_FAILED) && waited < limit) begin
      @(posedge ctl_clk[d]);
      waited++;
      if (stage[d] == STAGE_FAILED) break;
    end
  endtask

  function automatic string die_name(input int d);
    return d == A ? "A" : "B";
  endfunction

  // status of a finished training, read through the register port
  task automatic expect_clean(input int d, input string label);
    logic [31:0] status;
    logic [31:0] times;
    register_read(d, ADDR_STATUS, status);
    register_read(d, ADDR_TIME, times);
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

  // A run that goes no further than calibration: every status bit clear and the stage past it.
  task automatic expect_calibrated(input int d, input string label);
    logic [31:0] status;
    wait_calibrated(d, 400);
    register_read(d, ADDR_STATUS, status);
    check($sformatf("%s: die %s passes clock present, divider reset and calibration clean", label,
                    die_name(d)), status[11:0] == '0 && stage[d] > STAGE_CAL && stage[d] != STAGE_FAILED);
    if (status[11:0] != '0) $display("  die %s status %03h stage %0d", die_name(d), status[11:0], stage[d]);
  endtask

  // Every received word must be the far die's word of one number on its bit, the number that most
  // bits carry, and the numbers must run in sequence; bits that ever carry another word are marked.
  task automatic read_words(input int d, input int count);
    int     good;
    int     waited;
    int     agree;
    int     most;
    longint number;
    longint candidate;
    longint previous;
    good = 0;
    waited = 0;
    previous = -1;
    words_wrong[d] = '0;
    while (good < count && waited < count + 64) begin
      @(posedge ctl_clk[d]);
      #1;
      waited++;
      if (rx_word_valid[d]) begin
        most = 0;
        number = -1;
        for (int c = 0; c < BITS; c++) begin
          candidate = longint'(rx_word[d][c*32 +: 24] ^ 24'h3C_96E1);
          agree = 0;
          for (int b = 0; b < BITS; b++)
            if (rx_word[d][b*32 +: 32] == data_word(1 - d, b, candidate)) agree++;
          if (agree > most) begin
            most = agree;
            number = candidate;
          end
        end
        for (int b = 0; b < BITS; b++)
          if (rx_word[d][b*32 +: 32] != data_word(1 - d, b, number)) words_wrong[d][b] = 1'b1;
        if (previous >= 0 && number != previous + 1) words_wrong[d] = '1;
        previous = number;
        good++;
      end
    end
    if (good < count) words_wrong[d] = '1;
  endtask

  task automatic check_words(input int d, input string label, input int count);
    read_words(d, count);
    check($sformatf("%s: die %s received %0d words equal to those sent on all %0d bits", label,
                    die_name(d), count, BITS), words_wrong[d] == '0);
  endtask

  // Every slicer that is not flagged must be left within one trim step of balance, as the model finds it
  // at the trained code, and only the slicer set beyond trim may be flagged, at full trim. The search
  // leaves the balance between the chosen code and one of its neighbours, and the neighbour of a
  // magnitude of 0 is the other side's 0, so the larger of the two steps bounds the residual.
  task automatic check_trims(input int d, input string label, input int flagged_slicer);
    logic [31:0] word;
    logic [63:0] failed;
    logic [63:0] expected;
    logic [5:0]  trim;
    logic [5:0]  next;
    logic [5:0]  previous;
    int          mode;
    int          wrong;
    real         step;
    real         residual;
    real         worst;
    register_read(d, ADDR_CAL_FAILED, word);
    failed[31:0] = word;
    register_read(d, ADDR_CAL_FAILED + 8'd1, word);
    failed[63:32] = word;
    expected = flagged_slicer < 0 ? 64'h0 : 64'h1 << flagged_slicer;
    mode = mode_long[d] ? model_parameters::LONG : model_parameters::SHORT;
    -> sample_balance[d];
    #1;
    wrong = 0;
    worst = 0.0;
    for (int b = 0; b < BITS; b++) begin
      register_read(d, ADDR_TRIM + 8'(b), word);
      for (int k = 0; k < 4; k++) begin
        trim = word[k*8 +: 6];
        residual = balance[d][b*4 + k] < 0.0 ? -balance[d][b*4 + k] : balance[d][b*4 + k];
        if (failed[b*4 + k]) begin
          if (trim[4:0] != 5'd31) begin
            wrong++;
            $display("  die %s slicer %0d flagged at trim %b", die_name(d), b*4 + k, trim);
          end
        end else begin
          next = trim[4:0] == 5'd31 ? {trim[5], 5'd30} : trim + 6'd1;
          previous = trim[4:0] == 5'd0 ? {~trim[5], 5'd0} : trim - 6'd1;
          // The trim moves the output, so its step at the input follows the slicer's own transfer there,
          // which a large offset puts on the compressed part.
          step = larger(gap(trimmed_balance(mode, k, next), trimmed_balance(mode, k, trim)),
                        gap(trimmed_balance(mode, k, previous), trimmed_balance(mode, k, trim)));
          if (residual > step + 0.2e-3) begin
            wrong++;
            $display("  die %s slicer %0d trim %b leaves %0.2f mV, step %0.2f mV", die_name(d), b*4 + k,
                     trim, 1e3 * residual, 1e3 * step);
          end
          if (residual > worst) worst = residual;
        end
      end
    end
    $display("  die %s worst residual offset after trim %0.2f mV", die_name(d), 1e3 * worst);
    check($sformatf("%s: die %s trims leave every slicer within one step of balance", label, die_name(d)),
          wrong == 0);
    if (flagged_slicer < 0)
      check($sformatf("%s: die %s flags no slicer beyond trim", label, die_name(d)), failed == expected);
    else
      check($sformatf("%s: die %s flags slicer %0d alone beyond trim", label, die_name(d), flagged_slicer),
            failed == expected);
  endtask

  function automatic real gap(input real first, input real second);
    return first > second ? first - second : second - first;
  endfunction

  function automatic real larger(input real first, input real second);
    return first > second ? first : second;
  endfunction

  // The input at which a slicer of the model decides either way at a trim code, less its bench offset
  function automatic real trimmed_balance(input int mode, input int k, input logic [5:0] code);
    return model_parameters::input_balance(mode, k, (model_parameters::threshold[mode][k]
           - model_parameters::trim_value(mode, code, 0)) / model_parameters::trim_value(mode, code, 1));
  endfunction

  // Codes and faults of every bit, and the bits whose lock-stage decisions came closer to their
  // thresholds than a share of the settled level, which a window near the edge of its run does.
  task automatic read_bits(input int d);
    logic [31:0] word;
    int          mode;
    real         level;
    register_read(d, ADDR_BIT_FAULTS, word);
    no_window[d] = word[15:0];
    lock_errors[d] = word[31:16];
    mode = mode_long[d] ? model_parameters::LONG : model_parameters::SHORT;
    level = model_parameters::transfer(mode, 0, model_parameters::high[mode] - model_parameters::vref[mode]);
    for (int k = 0; k < 4; k++) begin
      real high_side;
      real low_side;
      high_side = model_parameters::transfer(mode, k, model_parameters::high[mode] - model_parameters::vref[mode]);
      low_side = -model_parameters::transfer(mode, k, model_parameters::low[mode] - model_parameters::vref[mode]);
      if (high_side < level) level = high_side;
      if (low_side < level) level = low_side;
    end
    for (int b = 0; b < BITS; b++) begin
      register_read(d, ADDR_DELAY + 8'(b / 4), word);
      code[d][b] = int'(word[(b % 4)*8 +: 7]);
      narrow[d][b] = margin[d][b] < MARGIN_SHARE * level;
      $display("  die %s bit %0d skew %0.1f ps code %0d margin %0.1f mV closed at code 0 %0d no window %0d",
               die_name(d), b, die_skew(d, b), code[d][b], 1e3 * margin[d][b], closed_start[d][b], no_window[d][b]);
    end
    $display("  die %s settled level %0.1f mV, bits with a wrong word %04h", die_name(d), 1e3 * level, words_wrong[d]);
  endtask

  function automatic real die_skew(input int d, input int b);
    return d == A ? die[0].analog.skew[b] : die[1].analog.skew[b];
  endfunction

  function automatic logic bit_good(input int d, input int b);
    return !no_window[d][b] && !lock_errors[d][b] && !narrow[d][b] && !words_wrong[d][b];
  endfunction

  task automatic check_margins(input int d, input string label);
    check($sformatf("%s: die %s windows clear their thresholds by %0.0f %% of the level", label, die_name(d),
                    100.0 * MARGIN_SHARE), narrow[d] == '0 && no_window[d] == '0);
  endtask

  // delay codes in a UI, from the model's line at the ends of its range
  function automatic real ui_codes();
    return 127.0 * UI / (model_parameters::line_value(model_parameters::RISE, 127)
                         - model_parameters::line_value(model_parameters::RISE, 0));
  endfunction

  // The eye centres of a bit lie a UI apart around its trained code; end is 0 or 127.
  function automatic logic centre_near(input int trained, input real end_code);
    real centre;
    centre = real'(trained) - ui_codes() * $floor((real'(trained) - end_code + NEAR_CODES) / ui_codes());
    return centre - end_code <= NEAR_CODES && centre - end_code >= -NEAR_CODES;
  endfunction

  // The bits of both dies sit at skews spread over a UI, each a step of the sweep.
  task automatic check_sweep();
    for (int d = 0; d < 2; d++)
      for (int b = 0; b < BITS; b++)
        check($sformatf("phase_sweep: die %s bit %0d at %0.1f ps trained, centred and carried its words",
                        die_name(d), b, die_skew(d, b)), bit_good(d, b));
  endtask

  // Bits that met a condition of the case must have trained well, and at least one must have met it.
  task automatic check_condition(input string label, input string condition, input logic [BITS-1:0] met_a,
                                 input logic [BITS-1:0] met_b);
    int   count;
    logic good;
    count = 0;
    good = 1'b1;
    for (int b = 0; b < BITS; b++) begin
      if (met_a[b]) begin
        count++;
        good &= bit_good(A, b) && code[A][b] > NEAR_CODES && code[A][b] < 127.0 - NEAR_CODES;
      end
      if (met_b[b]) begin
        count++;
        good &= bit_good(B, b) && code[B][b] > NEAR_CODES && code[B][b] < 127.0 - NEAR_CODES;
      end
    end
    $display("  %s: %0d bits (die A %04h, die B %04h)", label, count, met_a, met_b);
    check($sformatf("%s: bits %s trained on an interior eye, centred, with their words", label, condition),
          count > 0 && good);
  endtask

  task automatic check_word_phases(input int d);
    logic [15:0] phases;
    int          count;
    phases = '0;
    for (int b = 0; b < BITS; b++) begin
      real offset;
      offset = word_edge[d][b] - word_edge[d][0];
      offset = offset - 2000.0 * $floor(offset / 2000.0);
      phases[int'($floor(offset / 125.0)) % 16] = 1'b1;
    end
    count = $countones(phases);
    check($sformatf("word_phases: die %s bits on %0d word-clock phases, at least 8, words equal on all bits",
                    die_name(d), count), count >= 8 && words_wrong[d] == '0);
  endtask

  task automatic check_ui_apart(input int d);
    real apart;
    apart = die_skew(d, 15) - die_skew(d, 0);
    check($sformatf("two_bits_ui_apart: die %s bits 0 and 15, %0.1f ps apart, carry their words", die_name(d),
                    apart), apart > UI - 0.1 && apart < UI + 0.1 && bit_good(d, 0) && bit_good(d, 15));
  endtask

  // the model of a die stops receiving the forwarded clock, so its receive side goes quiet
  task automatic quiet(input int d);
    if (d == A) die[0].analog.clock_present = 1'b0;
    else die[1].analog.clock_present = 1'b0;
  endtask

  task automatic short_mode();
    wait_cycles(A, 30);
    fork
      register_write(A, ADDR_CONTROL, 32'h2);
      register_write(B, ADDR_CONTROL, 32'h2);
    join
    check("short: mode_long off and the short swing code on both dies",
          mode_long[A] == 1'b0 && mode_long[B] == 1'b0 && tx_swing[A] == SWING_SHORT
          && tx_swing[B] == SWING_SHORT);
  endtask

  // a good link: both dies clean, every trim, window and word
  task automatic good_link(input string label, input int limit);
    wait_finished(A, limit);
    wait_finished(B, limit);
    wait_cycles(A, 4);
    expect_clean(A, label);
    expect_clean(B, label);
    fork
      read_words(A, WORDS);
      read_words(B, WORDS);
    join
    fork
      read_bits(A);
      read_bits(B);
    join
    for (int d = 0; d < 2; d++) begin
      check($sformatf("%s: die %s received %0d words equal to those sent on all %0d bits", label, die_name(d),
                      WORDS, BITS), words_wrong[d] == '0);
      check_margins(d, label);
    end
    check_trims(A, label, -1);
    check_trims(B, label, -1);
  endtask

  initial begin
    for (int d = 0; d < 2; d++) begin
      reg_write[d] = 1'b0;
      reg_addr[d] = ADDR_STATUS;
      reg_wdata[d] = '0;
      cycle[d] = 0;
      tx_word[d] = '0;
    end
    if (!$value$plusargs("run=%s", run_name)) $fatal(1, "tb_slice: no +run=NAME");
    if (!$value$plusargs("por_a_ns=%f", por_ns[A])) por_ns[A] = 20.0;
    if (!$value$plusargs("por_b_ns=%f", por_ns[B])) por_ns[B] = 20.0;
    if (!$value$plusargs("die_phase_ps=%f", die_phase_ps)) die_phase_ps = 137.0;
    $display("run %s", run_name);

    case (run_name)
      // The long trace with every bit at its own skew, word-clock phase and slicer offsets, then a
      // retraining after rx_reset that ends in a scrambled bit's alignment time-out.
      "long": begin
        int   pulse_clocks;
        int   waited;
        logic halted;
        logic [BITS-1:0] low [2];
        logic [BITS-1:0] high [2];
        logic [31:0] status;

        good_link("long", 3000);
        check_sweep();
        for (int d = 0; d < 2; d++) begin
          check_ui_apart(d);
          check_word_phases(d);
          for (int b = 0; b < BITS; b++) begin
            low[d][b] = centre_near(code[d][b], 0.0);
            high[d][b] = centre_near(code[d][b], 127.0);
          end
        end
        check_condition("deskew_closed_start", "whose window started in the closed band", closed_start[A],
                        closed_start[B]);
        check_condition("eye_centre_low", "with an eye centre near code 0", low[A], low[B]);
        check_condition("eye_centre_high", "with an eye centre near code 127", high[A], high[B]);

        register_write(A, ADDR_CONTROL, 32'h3);
        wait (rx_reset[A] == 1'b1);
        pulse_clocks = 0;
        halted = 1'b1;
        while (rx_reset[A] == 1'b1) begin
          @(negedge ctl_clk[A]);
          if (rx_reset[A] == 1'b1) begin
            pulse_clocks++;
            if (stage[A] != STAGE_DIVIDER || rx_word_clk[A] != '0) halted = 1'b0;
          end
        end
        check("rx_reset_running: rx_reset lasts its fixed length, counted on ctl_clk",
              pulse_clocks == RESET_LENGTH);
        check("rx_reset_running: word clocks stopped throughout rx_reset", halted);
        waited = 0;
        while (stage[A] == STAGE_DIVIDER && waited < 40) begin
          @(posedge ctl_clk[A]);
          waited++;
        end
        check("rx_reset_running: the sequencer moves on to calibration within its budget",
              stage[A] == STAGE_CAL && waited < DIVIDER_TIMEOUT);
        wait_stage(A, STAGE_ALIGN, 3000);
        register_read(A, ADDR_STATUS, status);
        check("rx_reset_running: die A retrains to word alignment with every status bit clear",
              stage[A] == STAGE_ALIGN && status[11:0] == '0);

        scramble_bit(A, 3);
        expect_timeout(A, STAGE_ALIGN, ALIGN_TIMEOUT - 3, STATUS_ALIGN_TIMEOUT, "timeout_align");
      end

      "short": begin
        short_mode();
        good_link("short", 3000);
      end

      // die B leaves reset 300 word clocks after die A, and sees the forwarded clock from then on
      "reset_staggered": begin
        good_link("reset_staggered", 4000);
      end

      // slicer 22 of die A beyond trim, then bit 3 of die A stopped in lock
      "cal_beyond_trim": begin
        wait_calibrated(A, 400);
        wait_cycles(A, 4);
        expect_failure(A, "cal_beyond_trim", STATUS_CAL_FAILED);
        check_trims(A, "cal_beyond_trim", BEYOND_TRIM);
        wait_stage(A, STAGE_LOCK, 2000);
        stop_bit(A, 3);
        expect_timeout(A, STAGE_LOCK, PIPELINE_WAIT + 8 + LOCK_TIMEOUT - 1, STATUS_LOCK_TIMEOUT,
                       "timeout_lock");
      end

      "clock_absent":
        expect_timeout(A, STAGE_CLOCK, CLOCK_TIMEOUT, STATUS_CLOCK_TIMEOUT, "clock_absent");

      "clock_late_within":
        expect_calibrated(A, "clock_late_within");

      "clock_late_retrain": begin
        expect_timeout(A, STAGE_CLOCK, CLOCK_TIMEOUT, STATUS_CLOCK_TIMEOUT, "clock_late_retrain");
        wait_cycles(A, 120);
        register_write(A, ADDR_CONTROL, 32'h3);
        wait_cycles(A, 2);
        expect_calibrated(A, "clock_late_retrain");
      end

      // The dividers wait far longer than the budget to restart after rx_reset.
      "timeout_divider": begin
        wait_stage(A, STAGE_DIVIDER, 200);
        for (int b = 0; b < BITS; b++) die[0].analog.restart[b] = 1 << 30;
        expect_timeout(A, STAGE_DIVIDER, DIVIDER_TIMEOUT - 1, STATUS_DIVIDER_TIMEOUT, "timeout_divider");
      end

      "timeout_cal": begin
        wait_stage(A, STAGE_CAL, 200);
        wait_cycles(A, 10);
        stop_bit(A, 3);
        expect_timeout(A, STAGE_CAL, CAL_TIMEOUT - 11, STATUS_CAL_TIMEOUT, "timeout_cal");
      end

      // Bit 3 of die A stops in deskew. Both dies' models then stop receiving, which changes nothing
      // for the stuck deskew and keeps the run short over its 1000 word clocks.
      "timeout_deskew": begin
        wait_stage(A, STAGE_DESKEW, 400);
        wait_cycles(A, 10);
        stop_bit(A, 3);
        wait_cycles(A, 2);
        quiet(A);
        quiet(B);
        expect_timeout(A, STAGE_DESKEW, DESKEW_TIMEOUT - 13, STATUS_DESKEW_TIMEOUT, "timeout_deskew");
      end

      // Die B stays in reset. Once die A waits for it, die A's model stops receiving as well.
      "timeout_link": begin
        fork
          begin
            wait_stage(A, STAGE_FAR_PRBS, 400);
            quiet(A);
          end
        join_none
        expect_timeout(A, STAGE_FAR_PRBS, LINK_TIMEOUT, STATUS_LINK_TIMEOUT, "timeout_link");
      end

      default: $fatal(1, "tb_slice: unknown run %s", run_name);
    endcase

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // stalled bits
  task automatic stop_bit(input int d, input int b);
    stopped[d][b] = 1'b1;
  endtask

  task automatic scramble_bit(input int d, input int b);
    scrambled[d][b] = 1'b1;
  endtask

  // stage changes with +stages
  logic       print_stages;
  logic [3:0] last_stage [2];

  initial print_stages = $test$plusargs("stages");

  for (genvar d = 0; d < 2; d++) begin : stage_trace
    always @(posedge ctl_clk[d]) begin
      if (print_stages && por_n[d] && stage[d] != last_stage[d])
        $display("stage die %s %0d at word clock %0d", die_name(d), stage[d], die[d].logic_die.sequencer.elapsed);
      last_stage[d] <= stage[d];
    end
  end

  // each deskew measurement with +deskew: the code and error flag of every bit
  logic print_deskew;

  initial print_deskew = $test$plusargs("deskew");

  for (genvar d = 0; d < 2; d++) begin : deskew_trace
    always @(posedge ctl_clk[d]) begin
      if (print_deskew && die[d].logic_die.window.measured) begin
        string line;
        line = $sformatf("deskew die %s phase %0d", die_name(d), die[d].logic_die.window.phase);
        for (int b = 0; b < BITS; b++)
          line = {line, $sformatf(" %0d%s", die[d].logic_die.window.code[b*7 +: 7],
                                  die[d].logic_die.window.errored[b] ? "x" : ".")};
        $display("%s", line);
      end
    end
  end

  // no unknown on the dies' outputs once out of reset
  always @(posedge ctl_clk[A]) begin
    if (por_n[A] && ($isunknown(tx_d8[A]) || $isunknown(rx_trim[A]) || $isunknown(rx_delay[A])
                     || $isunknown(rx_cal[A]) || $isunknown(rx_reset[A]) || $isunknown(link_out[A])
                     || $isunknown(rx_word_valid[A]) || $isunknown(reg_rdata[A])))
      $fatal(1, "tb_slice: unknown output on die A");
  end

endmodule
