// Self-checking bench of the two-flop synchroniser and the reset synchroniser.
`timescale 1ns / 1ps

module tb_synchronisers;

  logic clk = 1'b0;
  always #1 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic       rst_n = 1'b0;
  logic [2:0] d = 3'b000;
  logic [2:0] q;
  logic       reset_in = 1'b0;
  logic       reset_out;

  synchroniser #(.WIDTH(3)) sync (.clk, .rst_n, .d, .q);
  reset_synchroniser reset_sync (.clk, .rst_n_in(reset_in), .rst_n_out(reset_out));

  initial begin
    @(negedge clk) d = 3'b101;
    @(posedge clk) #0.1;
    check("synchroniser: held at zero in reset", q == 3'b000);
    rst_n = 1'b1;
    @(posedge clk) #0.1;
    check("synchroniser: nothing after one edge", q == 3'b000);
    @(posedge clk) #0.1;
    check("synchroniser: the value after two edges", q == 3'b101);
    @(negedge clk) d = 3'b010;
    @(posedge clk) #0.1;
    check("synchroniser: old value one edge after a change", q == 3'b101);
    @(posedge clk) #0.1;
    check("synchroniser: each bit follows its own input", q == 3'b010);
    #0.3 rst_n = 1'b0;
    #0.1;
    check("synchroniser: reset clears at once, between edges", q == 3'b000);

    check("reset synchroniser: asserted while its input is", reset_out == 1'b0);
    @(negedge clk) reset_in = 1'b1;
    @(posedge clk) #0.1;
    check("reset synchroniser: still asserted one edge after release", reset_out == 1'b0);
    @(posedge clk) #0.1;
    check("reset synchroniser: released on the second edge", reset_out == 1'b1);
    #0.3 reset_in = 1'b0;
    #0.1;
    check("reset synchroniser: asserts at once, between edges", reset_out == 1'b0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "synchroniser bench failed");
    $finish;
  end

endmodule
