// Self-checking bench of the 8:32 deserialiser. Every word must be 32 consecutive received bits, a
// word clock later each time, at every word-clock phase, and a slip of s must move the cut s bits
// earlier.
`timescale 1ps / 1fs

module tb_rx_deserialiser;

  localparam int STREAM = 1 << 14;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-66s %s", name, condition ? "pass" : "FAIL");
  endtask

  // received bits, from a fixed-seed xorshift
  logic stream [STREAM];

  initial begin
    logic [31:0] state;
    state = 32'h2545_F491;
    for (int n = 0; n < STREAM; n++) begin
      state = state ^ (state << 13);
      state = state ^ (state >> 17);
      state = state ^ (state << 5);
      stream[n] = state[7];
    end
  end

  logic       rst_n = 1'b0;
  logic       rx_clk2g = 1'b0;
  logic       rx_word_clk = 1'b0;
  logic [7:0] rx_d8 = '0;
  logic [4:0] slip = '0;
  logic       slip_toggle = 1'b0;
  logic [31:0] word;

  rx_deserialiser deserialiser (.rst_n, .rx_clk2g, .rx_word_clk, .rx_d8, .slip, .slip_toggle, .word);

  // Byte m is valid at the m-th rising edge, and the word clock rises word_delay after edges m = phase mod 4.
  int  byte_number = 0;
  int  phase = 0;
  real word_delay = 20.0;

  initial begin
    forever begin
      rx_clk2g = 1'b0;
      for (int i = 0; i < 8; i++) rx_d8[i] = stream[(8 * byte_number + i) % STREAM];
      #250;
      rx_clk2g = 1'b1;
      if (word_delay > 0.0) #(word_delay);
      rx_word_clk = ((byte_number - phase) % 4 + 4) % 4 < 2;
      #(250.0 - word_delay);
      byte_number++;
    end
  end

  // position of a word in the stream, searched over the last 40 bytes
  function automatic int position(input logic [31:0] value, input int newest_byte);
    int found;
    found = -1;
    for (int p = 8 * newest_byte; p > 8 * newest_byte - 320 && p >= 0; p--) begin
      logic match;
      match = 1'b1;
      for (int j = 0; j < 32; j++) if (value[j] != stream[(p + j) % STREAM]) match = 1'b0;
      if (match && found < 0) found = p;
    end
    return found;
  endfunction

  // positions of the next count words at the word clock
  task automatic collect(input int count, output int first, output logic steady);
    int p;
    int previous;
    steady = 1'b1;
    previous = -1;
    first = -1;
    repeat (count) begin
      @(posedge rx_word_clk);
      #100;
      p = position(word, byte_number);
      if (first < 0) first = p;
      if (p < 0 || (previous >= 0 && p != previous + 32)) steady = 1'b0;
      previous = p;
    end
  endtask

  int   first;
  int   moved;
  logic steady;
  real  delays [4] = '{0.0, 20.0, 200.0, 240.0};

  initial begin
    for (int d = 0; d < 4; d++) begin
      for (int w = 0; w < 4; w++) begin
        rst_n = 1'b0;
        word_delay = delays[d];
        phase = w;
        slip = '0;
        #2000;
        rst_n = 1'b1;
        repeat (6) @(posedge rx_word_clk);
        collect(8, first, steady);
        check($sformatf("word clock phase %0d, %0.0f ps after rx_clk2g: 32 new bits a word", w,
                        word_delay), steady && first >= 0 && first % 8 == 0);
      end
    end

    // slips from the last setting
    for (int s = 1; s < 32; s += 10) begin
      collect(2, first, steady);
      slip = 5'(s);
      slip_toggle = !slip_toggle;
      repeat (4) @(posedge rx_word_clk);
      collect(4, moved, steady);
      check($sformatf("slip %0d moves the cut that many bits earlier", s),
            steady && ((first - moved) % 32 + 32) % 32 == s);
      slip = '0;
      slip_toggle = !slip_toggle;
      repeat (4) @(posedge rx_word_clk);
    end

    collect(2, first, steady);
    slip = 5'd7;
    repeat (6) @(posedge rx_word_clk);
    collect(2, moved, steady);
    check("a slip value with no toggle is not taken", steady && moved % 32 == first % 32);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "deserialiser bench failed");
    $finish;
  end

endmodule
