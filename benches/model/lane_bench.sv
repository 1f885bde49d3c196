// One receive bit of the model driven by the lane's stimulus: the victim, both neighbours and the
// forwarded clock as launch times from a file, and every window end written out.
`timescale 1ps / 1fs

module lane_bench;
  import model_parameters::*;

  string params_path;
  string stimulus_path;
  string out_path;
  int    mode_value;
  int    code_value;
  int    restart_value;
  logic [23:0] trim_value;

  logic       victim = 1'b0;
  logic       left = 1'b0;
  logic       right = 1'b0;
  logic       clock_line = 1'b0;
  logic       mode_long;
  logic       ck8;
  logic [6:0] code;
  logic [23:0] trim;
  int         file;

  logic [7:0] unused_d8;
  logic       unused_c2;
  logic       unused_word_clk;
  real        difference [4];
  logic [3:0] decided;

  model_clock_receiver clock_receiver (.line(clock_line), .mode_long, .present(1'b1), .ck8);

  model_rx_bit bit_slice (
    .line(victim), .left, .right, .ck8, .mode_long, .cal(1'b0), .reset(1'b0), .trim,
    .code, .restart(restart_value), .skew(0.0), .offset0(0.0), .offset1(0.0), .offset2(0.0), .offset3(0.0),
    .d8(unused_d8), .c2(unused_c2), .word_clk(unused_word_clk),
    .difference0(difference[0]), .difference1(difference[1]), .difference2(difference[2]),
    .difference3(difference[3]), .decided
  );

  initial if ($test$plusargs("bench=lane_bench")) begin
    int stimulus;
    int line;
    int value;
    real at;

    if (!$value$plusargs("model_params=%s", params_path)) $fatal(1, "lane_bench: +model_params= is missing");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "lane_bench: +stimulus= is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lane_bench: +out= is missing");
    if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "lane_bench: +mode= is missing");
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "lane_bench: +code= is missing");
    if (!$value$plusargs("trim=%h", trim_value)) $fatal(1, "lane_bench: +trim= is missing");
    if (!$value$plusargs("restart=%d", restart_value)) restart_value = 0;
    mode_long = mode_value != 0;
    code = code_value[6:0];
    trim = trim_value;
    load(params_path);
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "lane_bench: cannot write %0s", out_path);
    $fwrite(file, "slicer opened closed difference decision\n");

    // launches in time order: line (0 victim, 1 and 2 neighbours, 3 clock), time in ps, level
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "lane_bench: cannot open %0s", stimulus_path);
    while ($fscanf(stimulus, "%d %f %d", line, at, value) == 3) begin
      if (line < 0 || line > 3) $fatal(1, "lane_bench: line %0d is not 0 to 3", line);
      if (at < $realtime) $fatal(1, "lane_bench: launches are out of order at %f ps", at);
      #(at - $realtime);
      case (line)
        0: victim = value != 0;
        1: left = value != 0;
        2: right = value != 0;
        default: clock_line = value != 0;
      endcase
    end
    $fclose(stimulus);
    #(8.0 * ui);
    $fclose(file);
    $finish;
  end

  for (genvar k = 0; k < 4; k++) begin : record
    always @(decided[k]) begin
      #(decision_delay + 1.0);
      $fwrite(file, "%0d %.6f %.6f %.9g %0d\n", k, bit_slice.slicer[k].channel.opened,
              bit_slice.slicer[k].channel.closed, difference[k], bit_slice.q[k]);
    end
  end

endmodule
