// Self-checking bench of the 32:8 serialiser, whose bytes on tx_clk2g must rebuild the words in order.
`timescale 1ps / 1fs

module tb_tx_serialiser;

  localparam int BITS = 2;

  logic ctl_clk = 1'b0;
  logic tx_clk2g = 1'b0;
  logic ctl_rst_n = 1'b0;

  // the control clock rises with every fourth tx_clk2g edge
  initial begin
    forever begin
      for (int i = 0; i < 4; i++) begin
        tx_clk2g = 1'b1;
        if (i == 0) ctl_clk = 1'b1;
        if (i == 2) ctl_clk = 1'b0;
        #250;
        tx_clk2g = 1'b0;
        #250;
      end
    end
  end

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic [BITS*32-1:0] word = '0;
  logic [BITS*8-1:0]  tx_d8;
  int                 number = 0;

  tx_serialiser #(.BITS(BITS)) serialiser (.ctl_clk, .ctl_rst_n, .word, .tx_clk2g, .tx_d8);

  // a new word every control clock, counting up on bit 0 and down on bit 1
  always @(posedge ctl_clk) begin
    if (ctl_rst_n) begin
      number <= number + 1;
      word <= {~(32'h0100_0000 + 32'(number + 1)), 32'h0100_0000 + 32'(number + 1)};
    end
  end

  // bytes rebuilt into words, byte 0 first
  logic [BITS*32-1:0] rebuilt;
  int                 bytes = 0;
  int                 words_seen = 0;
  int                 in_order = 1;
  int                 first = -1;
  logic [31:0]        last = '0;

  always @(posedge tx_clk2g) begin
    if (ctl_rst_n && tx_d8 != '0) begin
      for (int b = 0; b < BITS; b++) rebuilt[b*32 + 8*(bytes % 4) +: 8] = tx_d8[b*8 +: 8];
      bytes++;
      if (bytes % 4 == 0) begin
        if (first < 0) first = int'(rebuilt[23:0]);
        else if (rebuilt[31:0] != last + 1 || rebuilt[63:32] != ~rebuilt[31:0]) in_order = 0;
        last = rebuilt[31:0];
        words_seen++;
      end
    end
  end

  initial begin
    #4001;
    ctl_rst_n = 1'b1;
    #200000;
    check("serialiser: 98 or more words rebuilt, byte 0 first, none lost",
          words_seen >= 98 && in_order == 1);
    check("serialiser: each bit keeps its own word", rebuilt[63:32] == ~rebuilt[31:0]);
    check("serialiser: the first word out is the first word in", first == 1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "serialiser bench failed");
    $finish;
  end

endmodule
