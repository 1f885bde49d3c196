// Self-checking bench of deskew on bits with known error-free bands of delay codes.
`timescale 1ns / 1ps

module tb_deskew;

  import trolleylink_pkg::*;

  localparam int BITS = 5;
  localparam int LATENCY = 6;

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

  logic              start = 1'b0;
  logic              check_start = 1'b0;
  logic [BITS-1:0]   result_valid = '0;
  logic [BITS-1:0]   result_error = '0;
  logic [BITS-1:0]   reseed;
  logic [BITS*7-1:0] code;
  logic              busy;
  logic              done;
  logic [BITS-1:0]   no_window;
  logic              check_done;
  logic [BITS-1:0]   check_errors;

  deskew #(.BITS(BITS)) window (
    .clk, .rst_n, .start, .check(check_start), .result_valid, .result_error, .reseed, .code, .busy,
    .done, .no_window, .check_done, .check_errors
  );

  // Each bit has its error-free codes, and results come LATENCY clocks after a code.
  logic [127:0]      open [BITS];
  logic [BITS*7-1:0] code_pipeline [LATENCY];

  always @(posedge clk) begin
    code_pipeline[0] <= code;
    for (int i = 1; i < LATENCY; i++) code_pipeline[i] <= code_pipeline[i - 1];
  end

  always @(negedge clk) begin
    for (int b = 0; b < BITS; b++) begin
      result_valid[b] = 1'b1;
      result_error[b] = !open[b][code_pipeline[LATENCY - 1][b*7 +: 7]];
    end
  end

  function automatic logic [127:0] band(input int low, input int high);
    logic [127:0] codes;
    codes = '0;
    for (int c = low; c <= high; c++) codes[c] = 1'b1;
    return codes;
  endfunction

  task automatic sweep(output int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (!done && cycles < 3000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  int expected [BITS];

  task automatic expect_codes(input string label, input logic [BITS-1:0] flagged);
    logic match;
    match = (no_window == flagged);
    for (int b = 0; b < BITS; b++) begin
      if (int'(code[b*7 +: 7]) != expected[b]) begin
        match = 1'b0;
        $display("  bit %0d: code %0d, expected %0d", b, code[b*7 +: 7], expected[b]);
      end
    end
    check(label, match);
  endtask

  int cycles;

  initial begin
    for (int i = 0; i < LATENCY; i++) code_pipeline[i] = '0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // widest interior run, runs at either end, a run of one coarse point, no interior run
    open[0] = band(20, 45) | band(60, 90);
    open[1] = band(0, 15) | band(50, 70);
    open[2] = band(30, 50) | band(110, 127);
    open[3] = band(0, 30) | band(100, 127);
    open[4] = band(37, 43) | band(5, 5);
    expected = '{75, 60, 40, 64, 40};
    sweep(cycles);
    $display("  deskew took %0d control clocks", cycles);
    check("sweep finishes within the 1000-clock budget", done && cycles < DESKEW_TIMEOUT);
    expect_codes("centres of the widest runs that touch neither end", 5'b01000);

    // the same widths the other way round
    open[0] = band(20, 50) | band(62, 87);
    open[1] = band(40, 47) | band(72, 127);
    open[2] = band(0, 127);
    open[3] = band(9, 9) | band(17, 23) | band(100, 126);
    open[4] = '0;
    expected = '{35, 43, 64, 113, 64};
    sweep(cycles);
    expect_codes("widest run first, all open, run ending at 126, all closed", 5'b10100);

    // closed bands of 5 codes, as an integrating receiver has them, which a coarse step of 8 misses
    open[0] = band(0, 49) | band(55, 97) | band(103, 127);
    open[1] = band(0, 33) | band(39, 81) | band(87, 127);
    open[2] = '0;
    open[3] = '0;
    open[4] = '0;
    expected = '{76, 60, 64, 64, 64};
    sweep(cycles);
    expect_codes("closed bands of 5 codes between eyes of 40 codes", 5'b11100);

    // lock check at the codes in use, then with one bit's band gone
    @(negedge clk) check_start = 1'b1;
    @(negedge clk) check_start = 1'b0;
    wait (check_done);
    check("check: errors only on the bits that have no band", check_errors == 5'b11100);
    open[0] = '0;
    @(negedge clk) check_start = 1'b1;
    @(negedge clk) check_start = 1'b0;
    wait (check_done);
    check("check: a bit that lost its band is reported", check_errors == 5'b11101);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "deskew bench failed");
    $finish;
  end

endmodule
