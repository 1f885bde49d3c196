// Self-checking bench of word alignment. Bits that arrive with their own bit and word delays must end
// with every received word equal to the word sent, on the same control clock on all bits.
`timescale 1ns / 1ps

module tb_word_alignment;

  import trolleylink_pkg::*;

  localparam int BITS = 4;
  localparam int LATENCY = 4;
  localparam int SLIP_LATENCY = 6;
  localparam int CYCLES = 400;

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

  logic               start = 1'b0;
  logic [BITS*32-1:0] word;
  logic [BITS-1:0]    valid;
  logic [BITS*5-1:0]  slip;
  logic [BITS-1:0]    slip_toggle;
  logic [BITS-1:0]    hold;
  logic               aligned;
  logic               done;
  logic               marker_failed;

  word_alignment #(.BITS(BITS)) alignment (
    .clk, .rst_n, .start, .word, .valid, .slip, .slip_toggle, .hold, .aligned, .done, .marker_failed
  );

  // One word is sent a control clock, the alignment word until one marker is asked for, then data.
  logic [31:0] sent [CYCLES];
  int          cycle = 0;
  int          marker_cycle = -1;
  logic        send_marker = 1'b0;

  function automatic logic stream(input int t);
    logic [31:0] mixed;
    if (t >= 0) return sent[t >> 5][t & 31];
    mixed = 32'(t) * 32'h9E37_79B9;
    return mixed[17];
  endfunction

  // Each bit has a bit delay and a word delay, takes its slip SLIP_LATENCY clocks late, and counts its holds.
  int   bit_delay [BITS] = '{5, 0, 31, 17};
  int   word_delay [BITS] = '{0, 2, 1, 0};
  int   holds [BITS] = '{0, 0, 0, 0};
  logic [4:0] slip_in_use [BITS];
  logic [4:0] slip_pipeline [BITS][SLIP_LATENCY];
  logic [BITS-1:0] toggle_seen = '0;
  logic [BITS-1:0] corrupt_marker = '0;

  always @(posedge clk) begin
    if (send_marker && marker_cycle < 0) begin
      marker_cycle = cycle;
      sent[cycle] = MARKER_WORD;
    end else begin
      sent[cycle] = (marker_cycle >= 0) ? 32'h8000_0000 | 32'(cycle) : ALIGN_WORD;
    end
    for (int b = 0; b < BITS; b++) begin
      for (int i = SLIP_LATENCY - 1; i > 0; i--) slip_pipeline[b][i] = slip_pipeline[b][i - 1];
      slip_pipeline[b][0] = (slip_toggle[b] != toggle_seen[b]) ? slip[b*5 +: 5] : slip_pipeline[b][0];
      toggle_seen[b] = slip_toggle[b];
      slip_in_use[b] = slip_pipeline[b][SLIP_LATENCY - 1];
    end
    cycle++;
  end

  always @(negedge clk) begin
    for (int b = 0; b < BITS; b++) begin
      if (hold[b] || cycle < LATENCY + 4) begin
        valid[b] = 1'b0;
        if (hold[b]) holds[b]++;
      end else begin
        int first;
        valid[b] = 1'b1;
        first = 32 * (cycle - LATENCY - word_delay[b] - holds[b]) - bit_delay[b] - int'(slip_in_use[b]);
        for (int j = 0; j < 32; j++) word[b*32 + j] = stream(first + j);
        if (corrupt_marker[b] && word[b*32 +: 32] == MARKER_WORD) word[b*32] = !word[b*32];
      end
    end
  end

  task automatic run_alignment(output int cycles_to_done, output logic together);
    int   waited;
    int   number;
    logic same;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    waited = 0;
    while (!aligned && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    repeat (5) @(negedge clk);
    send_marker = 1'b1;
    while (!done && !marker_failed && waited < 300) begin
      @(negedge clk);
      waited++;
    end
    cycles_to_done = waited;

    // after done, every valid word is the same data word on all bits
    together = done;
    repeat (20) begin
      @(negedge clk);
      #0.5;
      same = &valid;
      number = int'(word[23:0]);
      for (int b = 0; b < BITS; b++)
        if (word[b*32 +: 32] != (32'h8000_0000 | 32'(number))) same = 1'b0;
      if (!same) together = 1'b0;
    end
  endtask

  int   cycles_to_done;
  logic together;
  logic right_slips;

  initial begin
    for (int b = 0; b < BITS; b++)
      for (int i = 0; i < SLIP_LATENCY; i++) slip_pipeline[b][i] = '0;
    for (int i = 0; i < CYCLES; i++) sent[i] = '0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (6) @(negedge clk);

    run_alignment(cycles_to_done, together);
    $display("  alignment took %0d control clocks", cycles_to_done);
    right_slips = 1'b1;
    for (int b = 0; b < BITS; b++)
      if ((int'(slip[b*5 +: 5]) + bit_delay[b]) % 32 != 0) right_slips = 1'b0;
    check("slips cancel each bit's bit delay", right_slips);
    check("markers aligned, within the 200-clock budget", done && !marker_failed
          && cycles_to_done < ALIGN_TIMEOUT);
    check("after alignment every word equals the word sent, on all bits at once", together);

    // a bit that never sees its marker
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    marker_cycle = -1;
    send_marker = 1'b0;
    corrupt_marker = 4'b0100;
    for (int b = 0; b < BITS; b++) holds[b] = 0;
    run_alignment(cycles_to_done, together);
    check("a bit that misses the marker fails within the marker window", marker_failed && !done);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "word alignment bench failed");
    $finish;
  end

endmodule
