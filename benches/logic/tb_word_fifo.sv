// Self-checking bench of the word FIFO between a word clock and the control clock, at several phases.
`timescale 1ps / 1fs

module tb_word_fifo;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic        write_clk = 1'b0;
  logic        read_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        hold = 1'b0;
  logic [31:0] write_data = '0;
  logic [31:0] read_data;
  logic        read_valid;
  logic        error;
  real         write_phase = 0.0;
  logic        write_running = 1'b1;

  word_fifo fifo (
    .write_clk, .write_rst_n(rst_n), .write_data, .read_clk, .read_rst_n(rst_n), .hold, .read_data,
    .read_valid, .error
  );

  always #1000 read_clk = ~read_clk;

  initial begin
    forever begin
      #(write_phase);
      while (write_running) begin
        write_clk = 1'b1;
        #1000;
        write_clk = 1'b0;
        #1000;
      end
      wait (write_running);
    end
  end

  // the word written counts the write clocks
  always @(posedge write_clk) write_data <= write_data + 1;

  // Reads must come in sequence with no repeat or gap, one a clock unless held.
  task automatic watch(input int count, output logic in_sequence, output int valids, output int first);
    logic [31:0] previous;
    in_sequence = 1'b1;
    valids = 0;
    first = -1;
    previous = '0;
    repeat (count) begin
      @(posedge read_clk);
      #1;
      if (read_valid) begin
        if (first < 0) first = int'(read_data);
        else if (read_data != previous + 1) in_sequence = 1'b0;
        previous = read_data;
        valids++;
      end
    end
  endtask

  logic in_sequence;
  int   valids;
  int   first;
  int   earlier_word;
  int   later_word;
  real  phases [4] = '{0.0, 400.0, 1000.0, 1999.0};

  initial begin
    for (int p = 0; p < 4; p++) begin
      rst_n = 1'b0;
      write_phase = phases[p];
      #10000;
      rst_n = 1'b1;
      repeat (10) @(posedge read_clk);
      watch(100, in_sequence, valids, first);
      check($sformatf("write clock %0.0f ps late: every word once, in order", phases[p]),
            in_sequence && valids == 100 && !error);
    end

    // a hold of three clocks delays later words by three and loses none
    watch(4, in_sequence, valids, earlier_word);
    @(negedge read_clk) hold = 1'b1;
    repeat (3) @(negedge read_clk);
    hold = 1'b0;
    watch(1, in_sequence, valids, later_word);
    check("hold: three clocks of hold, then the next word in order",
          later_word == earlier_word + 4 && !error);
    watch(50, in_sequence, valids, first);
    check("hold: reads go on one a clock with the FIFO three deeper", in_sequence && valids == 50
          && !error);

    // a stopped word clock empties the FIFO
    write_running = 1'b0;
    repeat (12) @(posedge read_clk);
    check("a stopped word clock is reported as an error", error);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "word FIFO bench failed");
    $finish;
  end

endmodule
