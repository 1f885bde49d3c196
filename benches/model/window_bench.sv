// Window sweep of one receive bit on the model: PRBS7 on the victim and both neighbours, the data moved
// against the windows in steps, and every window written out with its parts.
`timescale 1ps / 1fs

module window_bench;
  import model_parameters::*;

  localparam int FLUSH_UI = HISTORY + 8;   // after a step, the remembered transitions all carry the new skew

  string params_path;
  string out_path;
  int    mode_value;
  int    steps;
  int    bits;
  int    code_value;
  real   step_ps;
  real   first_ps;
  real   start_ps;

  logic       victim = 1'b0;
  logic       left = 1'b0;
  logic       right = 1'b0;
  logic       clock_line = 1'b0;
  logic       mode_long;
  logic       ck8;
  logic [6:0] code;
  real        skew = 0.0;
  int         segment = -1;
  int         recording = 0;
  int         file;

  logic [7:0] unused_d8;
  logic       unused_c2;
  logic       unused_word_clk;
  real        unused_difference [4];
  logic [3:0] decided;

  model_clock_receiver clock_receiver (.line(clock_line), .mode_long, .present(1'b1), .ck8);

  model_rx_bit bit_slice (
    .line(victim), .left, .right, .ck8, .mode_long, .cal(1'b0), .reset(1'b0), .trim(24'd0), .code,
    .restart(0), .skew, .offset0(0.0), .offset1(0.0), .offset2(0.0), .offset3(0.0),
    .d8(unused_d8), .c2(unused_c2), .word_clk(unused_word_clk),
    .difference0(unused_difference[0]), .difference1(unused_difference[1]),
    .difference2(unused_difference[2]), .difference3(unused_difference[3]), .decided
  );

  function automatic logic [6:0] advance(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  initial if ($test$plusargs("bench=window_bench")) begin
    logic [6:0] victim_state;
    logic [6:0] left_state;
    logic [6:0] right_state;
    int total;

    if (!$value$plusargs("model_params=%s", params_path)) $fatal(1, "window_bench: +model_params= is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "window_bench: +out= is missing");
    if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "window_bench: +mode= is missing");
    if (!$value$plusargs("steps=%d", steps)) $fatal(1, "window_bench: +steps= is missing");
    if (!$value$plusargs("step=%f", step_ps)) $fatal(1, "window_bench: +step= is missing");
    if (!$value$plusargs("bits=%d", bits)) bits = 127;
    if (!$value$plusargs("first=%f", first_ps)) first_ps = 0.0;
    if (!$value$plusargs("code=%d", code_value)) code_value = 0;
    mode_long = mode_value != 0;
    code = code_value[6:0];
    load(params_path);
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "window_bench: cannot write %0s", out_path);
    $fwrite(file, "segment skew slicer opened closed average crosstalk bound gain slope_open slope_close threshold ",
            "difference\n");

    // launches on the TX window grid from start_ps; the clock line is high in windows 0 and 2
    start_ps = 16.0 * ui;
    victim_state = 7'h7F;
    left_state = 7'h15;
    right_state = 7'h6A;
    total = FLUSH_UI + steps * (bits + FLUSH_UI);
    #(start_ps);
    for (int n = 0; n < total; n++) begin
      if (n >= FLUSH_UI && (n - FLUSH_UI) % (bits + FLUSH_UI) == 0) begin
        segment++;
        skew = first_ps + segment * step_ps;
        recording = 0;
      end
      if (n >= FLUSH_UI && (n - FLUSH_UI) % (bits + FLUSH_UI) == FLUSH_UI) recording = 1;
      victim_state = advance(victim_state);
      left_state = advance(left_state);
      right_state = advance(right_state);
      victim = victim_state[0];
      left = left_state[0];
      right = right_state[0];
      clock_line = n % 2 == 0;
      #(ui);
    end
    $fclose(file);
    $finish;
  end

  for (genvar k = 0; k < 4; k++) begin : record
    always @(decided[k]) begin
      if (recording != 0)
        $fwrite(file, "%0d %.6f %0d %.6f %.6f %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g\n", segment, skew, k,
                bit_slice.slicer[k].channel.opened, bit_slice.slicer[k].channel.closed,
                bit_slice.slicer[k].channel.average, bit_slice.slicer[k].channel.crosstalk,
                bit_slice.slicer[k].channel.crosstalk_bound, bit_slice.slicer[k].integrator.gain,
                bit_slice.slicer[k].integrator.difference_open, bit_slice.slicer[k].integrator.difference_close,
                threshold[mode_long ? LONG : SHORT][k], bit_slice.slicer[k].integrator.difference);
    end
  end

endmodule
