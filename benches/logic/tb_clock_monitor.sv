// Self-checking bench of the word-clock monitor.
`timescale 1ps / 1fs

module tb_clock_monitor;

  localparam int BITS = 4;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic            ctl_clk = 1'b0;
  logic            rst_n = 1'b1;
  logic            clear = 1'b0;
  logic [BITS-1:0] rx_word_clk = '0;
  logic [BITS-1:0] running = '0;
  logic            present;

  clock_monitor #(.BITS(BITS), .EDGES(3)) monitor (.ctl_clk, .rst_n, .rx_word_clk, .clear, .present);

  always #1000 ctl_clk = ~ctl_clk;

  for (genvar b = 0; b < BITS; b++) begin : word_clock
    initial begin
      #(300 * b + 1);
      forever begin
        #1000 rx_word_clk[b] = running[b] ? !rx_word_clk[b] : 1'b0;
      end
    end
  end

  int edges_seen;

  initial begin
    // the word-clock flops see their reset only as an edge
    #1 rst_n = 1'b0;
    #5000 rst_n = 1'b1;
    running = 4'b0111;
    repeat (20) @(posedge ctl_clk);
    check("one bit without a word clock: not present", !present);

    // two edges of the last bit are not enough, the third is
    running = 4'b1111;
    repeat (2) @(posedge rx_word_clk[3]);
    running = 4'b0111;
    repeat (6) @(posedge ctl_clk);
    check("two edges of the last bit: not present", !present);
    running = 4'b1111;
    @(posedge rx_word_clk[3]);
    repeat (4) @(posedge ctl_clk);
    check("present three control clocks after the third edge", present);

    running = 4'b1101;
    @(negedge ctl_clk) clear = 1'b1;
    @(negedge ctl_clk) clear = 1'b0;
    repeat (20) @(posedge ctl_clk);
    check("clear, then a bit that stopped: not present", !present);

    running = 4'b1111;
    repeat (10) @(posedge ctl_clk);
    check("present again once that bit runs", present);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "clock monitor bench failed");
    $finish;
  end

endmodule
