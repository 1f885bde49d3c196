// Self-checking bench of the transmit word source.
`timescale 1ns / 1ps

module tb_tx_pattern;

  import trolleylink_pkg::*;

  localparam int BITS = 4;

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

  logic [1:0]         pattern = PATTERN_PRBS;
  logic [BITS*32-1:0] data = {32'h0404_0404, 32'h0303_0303, 32'h0202_0202, 32'h0101_0101};
  logic [BITS*32-1:0] word;

  tx_pattern #(.BITS(BITS)) source (.clk, .rst_n, .pattern, .data, .word);

  logic [BITS*32-1:0] previous;
  logic [BITS-1:0]    follows;
  logic [38:0]        stream;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // every bit continues PRBS7 from its previous word, and no two bits are equal
    previous = word;
    @(negedge clk);
    for (int b = 0; b < BITS; b++) begin
      stream = {word[b*32 +: 32], previous[b*32 + 25 +: 7]};
      follows[b] = 1'b1;
      for (int j = 0; j < 32; j++)
        if (stream[7 + j] != (stream[j + 1] ^ stream[j])) follows[b] = 1'b0;
    end
    check("PRBS: every bit continues PRBS7 across words", &follows);
    check("PRBS: bits start from seeds of their own",
          word[31:0] != word[63:32] && word[63:32] != word[95:64] && word[95:64] != word[127:96]);

    pattern = PATTERN_ALIGN;
    @(negedge clk);
    check("ALIGN: the alignment word on every bit", word == {BITS{ALIGN_WORD}});
    pattern = PATTERN_MARKER;
    @(negedge clk);
    check("MARKER: the marker word on every bit", word == {BITS{MARKER_WORD}});
    pattern = PATTERN_DATA;
    @(negedge clk);
    check("DATA: the user's word of each bit", word == data);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "tx_pattern bench failed");
    $finish;
  end

endmodule
