// Self-checking bench of the PRBS7 generator and the self-synchronising checker.
`timescale 1ns / 1ps

module tb_prbs7;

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

  logic        advance = 1'b0;
  logic [31:0] generated;

  prbs7_generator #(.SEED(7'h7F)) generator (.clk, .rst_n, .advance, .word(generated));

  logic [31:0] word = '0;
  logic        valid = 1'b0;
  logic        reseed = 1'b0;
  logic        clear = 1'b0;
  logic [5:0]  word_errors;
  logic        word_errors_valid;
  logic [15:0] error_count;

  prbs7_checker checker_under_test (
    .clk, .rst_n, .word, .valid, .reseed, .clear, .word_errors, .word_errors_valid, .error_count
  );

  // one word into the checker, its errors back
  task automatic send(input logic [31:0] value, input logic reseed_first, output int errors);
    @(negedge clk);
    word = value;
    valid = 1'b1;
    reseed = reseed_first;
    @(negedge clk);
    valid = 1'b0;
    reseed = 1'b0;
    errors = word_errors_valid ? int'(word_errors) : -1;
  endtask

  task automatic next_generated(output logic [31:0] value);
    @(negedge clk);
    advance = 1'b1;
    @(negedge clk);
    advance = 1'b0;
    value = generated;
  endtask

  logic [31:0] words [130];
  logic [31:0] reversed;
  int          ones;
  int          periodic;
  int          errors;
  int          total;
  int          clean;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    check("generator: zero word out of reset", generated == '0);
    for (int i = 0; i < 130; i++) next_generated(words[i]);
    check("generator: first words of PRBS7 from all ones (0000001000001...)",
          words[0] == 32'h4F14_3040 && words[1] == 32'h70BE_5734);

    // 127 words hold the 127-bit period 32 times over
    ones = 0;
    periodic = 1;
    for (int n = 0; n < 127; n++) ones += words[n / 32][n % 32];
    for (int n = 0; n < 32 * 130 - 127; n++)
      if (words[n / 32][n % 32] != words[(n + 127) / 32][(n + 127) % 32]) periodic = 0;
    check("generator: period of 127 bits with 64 ones", periodic == 1 && ones == 64);
    check("generator: holds its word without advance", generated == words[129]);

    // checker on the generated stream
    send(words[0], 1'b1, errors);
    check("checker: first word after reseed has no errors", errors == 0);
    clean = 1;
    for (int i = 1; i < 100; i++) begin
      send(words[i], 1'b0, errors);
      if (errors != 0) clean = 0;
    end
    check("checker: 99 further words with no errors", clean == 1);

    send(words[100] ^ 32'h0000_8000, 1'b0, errors);
    check("checker: one flipped bit inside a word counts 3 errors", errors == 3);
    send(words[101], 1'b0, errors);
    check("checker: resynchronised on the next word", errors == 0);

    send(words[102] ^ 32'h4000_0000, 1'b0, errors);
    total = errors;
    send(words[103], 1'b0, errors);
    check("checker: a flip at bit 30 counts 1 here and 2 in the next word", total == 1 && errors == 2);

    send(32'h0, 1'b0, errors);
    check("checker: a word of zeros counts 32 errors", errors == 32);
    check("checker: counter holds the sum 3 + 1 + 2 + 32", error_count == 16'd38);

    // a jump to another phase of the sequence is forgiven only after reseed
    send(words[50], 1'b1, errors);
    check("checker: reseed forgives a jump in phase", errors == 0);
    send(words[10], 1'b0, errors);
    check("checker: the same jump without reseed counts errors", errors > 0);

    // bit order matters
    for (int j = 0; j < 32; j++) reversed[j] = words[12][31 - j];
    send(words[11], 1'b1, errors);
    send(reversed, 1'b0, errors);
    check("checker: a word sent in reversed bit order counts errors", errors > 4);

    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    check("checker: clear empties the counter", error_count == '0);
    for (int i = 0; i < 2100; i++) send(32'h0, 1'b0, errors);
    check("checker: counter saturates at 65535", error_count == 16'hFFFF);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "prbs7 bench failed");
    $finish;
  end

endmodule
