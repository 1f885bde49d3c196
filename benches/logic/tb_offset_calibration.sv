// Self-checking bench of offset_calibration on slicers with known offsets in trim steps.
`timescale 1ns / 1ps

module tb_offset_calibration;

  localparam int SLICERS = 8;
  localparam int DELAY = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #1 clk = ~clk;

  int failures = 0;
  int checks = 0;

  // offsets in trim steps, from which a side-0 trim subtracts its magnitude
  real offset [SLICERS];
  real noise_amplitude = 0.0;
  logic [31:0] noise_seed = 32'd7;

  function automatic logic decide(real slicer_offset, logic [5:0] code, real noise);
    real shift;
    shift = code[5] ? -real'(code[4:0]) : real'(code[4:0]);
    return (slicer_offset - shift + noise) > 0.0;
  endfunction

  // xorshift noise from a fixed seed, uniform over +-noise_amplitude
  function automatic real noise_sample();
    noise_seed = noise_seed ^ (noise_seed << 13);
    noise_seed = noise_seed ^ (noise_seed >> 17);
    noise_seed = noise_seed ^ (noise_seed << 5);
    return noise_amplitude * (real'(noise_seed % 2001) / 1000.0 - 1.0);
  endfunction

  // product use, 8 decisions a slicer a valid behind a pipeline of DELAY valids
  logic                      start_product = 1'b0;
  logic [SLICERS*8-1:0]      decision_product;
  logic                      valid_product = 1'b0;
  logic [SLICERS*6-1:0]      trim_product;
  logic                      busy_product, done_product;
  logic [SLICERS-1:0]        failed_product;
  logic [SLICERS*6-1:0]      trim_pipeline [DELAY];

  offset_calibration #(.SLICERS(SLICERS), .VOTES(32), .SAMPLES(8), .SETTLE(DELAY)) product (
    .clk, .rst_n, .start(start_product), .decision(decision_product), .decision_valid(valid_product),
    .trim(trim_product), .busy(busy_product), .done(done_product), .failed(failed_product)
  );

  // transistor bench use, one decision a valid
  logic                      start_single = 1'b0;
  logic [SLICERS-1:0]        decision_single;
  logic                      valid_single = 1'b0;
  logic [SLICERS*6-1:0]      trim_single;
  logic                      busy_single, done_single;
  logic [SLICERS-1:0]        failed_single;

  offset_calibration #(.SLICERS(SLICERS), .VOTES(1)) single (
    .clk, .rst_n, .start(start_single), .decision(decision_single), .decision_valid(valid_single),
    .trim(trim_single), .busy(busy_single), .done(done_single), .failed(failed_single)
  );

  // decisions from the codes of DELAY valids ago
  always @(posedge clk) begin
    if (valid_product) begin
      trim_pipeline[0] <= trim_product;
      for (int d = 1; d < DELAY; d++) trim_pipeline[d] <= trim_pipeline[d-1];
    end
  end

  always @(posedge clk) begin
    #0.5;
    for (int s = 0; s < SLICERS; s++) begin
      for (int i = 0; i < 8; i++)
        decision_product[s*8 + i] = decide(offset[s], trim_pipeline[DELAY-1][s*6 +: 6], noise_sample());
      decision_single[s] = decide(offset[s], trim_single[s*6 +: 6], 0.0);
    end
  end

  logic [SLICERS*6-1:0] codes;
  int search_cycles;

  task automatic check(string name, logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-58s %s", name, condition ? "pass" : "FAIL");
  endtask

  task automatic expect_codes(string name, logic [SLICERS*6-1:0] trim, logic [SLICERS-1:0] failed,
                              logic [SLICERS-1:0] expected_failed);
    logic match;
    match = (failed == expected_failed);
    for (int s = 0; s < SLICERS; s++) begin
      if (trim[s*6 +: 6] !== codes[s*6 +: 6]) begin
        match = 1'b0;
        $display("  slicer %0d: trim %b, expected %b", s, trim[s*6 +: 6], codes[s*6 +: 6]);
      end
    end
    if (failed !== expected_failed) $display("  failed %b, expected %b", failed, expected_failed);
    check(name, match);
  endtask

  task automatic run_product(int valid_period, int limit);
    int cycles;
    @(negedge clk) start_product = 1'b1;
    @(negedge clk) start_product = 1'b0;
    cycles = 0;
    while (!done_product && cycles < limit) begin
      valid_product = (valid_period > 0) && ((cycles % valid_period) == 0);
      @(negedge clk);
      cycles++;
    end
    valid_product = 1'b0;
    search_cycles = cycles;
  endtask

  task automatic run_single(int limit);
    int cycles;
    @(negedge clk) start_single = 1'b1;
    @(negedge clk) start_single = 1'b0;
    cycles = 0;
    while (!done_single && cycles < limit) begin
      valid_single = 1'b1;
      @(negedge clk);
      cycles++;
    end
    valid_single = 1'b0;
  endtask

  initial begin
    for (int d = 0; d < DELAY; d++) trim_pipeline[d] = '0;

    // offsets of both signs, zero side, beyond trim on both sides
    offset[0] = 10.3;  codes[0*6 +: 6] = {1'b0, 5'd10};
    offset[1] = -7.6;  codes[1*6 +: 6] = {1'b1, 5'd7};
    offset[2] = 0.4;   codes[2*6 +: 6] = {1'b0, 5'd0};
    offset[3] = -0.4;  codes[3*6 +: 6] = {1'b1, 5'd0};
    offset[4] = 40.0;  codes[4*6 +: 6] = {1'b0, 5'd31};
    offset[5] = -33.0; codes[5*6 +: 6] = {1'b1, 5'd31};
    offset[6] = 30.5;  codes[6*6 +: 6] = {1'b0, 5'd30};
    offset[7] = -16.5; codes[7*6 +: 6] = {1'b1, 5'd16};

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    check("reset: idle, code 0, nothing failed",
          !busy_product && !done_product && trim_product == '0 && failed_product == '0);

    run_product(1, 400);
    check("product: done in 6 steps of 3 + 4 valids (42 clocks)",
          done_product && !busy_product && search_cycles == 42);
    expect_codes("product: codes of both signs, failures beyond trim", trim_product, failed_product,
                 8'b0011_0000);

    // with noise of +-0.3 step the majority of 32 still finds each code
    noise_amplitude = 0.3;
    run_product(1, 400);
    expect_codes("product: same codes with +-0.3 step of noise", trim_product, failed_product,
                 8'b0011_0000);
    noise_amplitude = 0.0;

    // valids every third clock
    run_product(3, 1200);
    expect_codes("product: same codes with a valid every third clock", trim_product, failed_product,
                 8'b0011_0000);

    // no valids
    run_product(0, 200);
    check("product: no decisions, still busy and not done", busy_product && !done_product);

    // swapped offsets give swapped codes
    offset[0] = -10.3; codes[0*6 +: 6] = {1'b1, 5'd10};
    offset[1] = 7.6;   codes[1*6 +: 6] = {1'b0, 5'd7};
    offset[4] = -40.0; codes[4*6 +: 6] = {1'b1, 5'd31};
    offset[5] = 2.2;   codes[5*6 +: 6] = {1'b0, 5'd2};
    run_product(1, 400);
    expect_codes("product: offsets swapped in sign, codes follow", trim_product, failed_product,
                 8'b0001_0000);

    run_single(100);
    check("single: done after 6 decisions", done_single);
    expect_codes("single: VOTES = 1 gives the same codes", trim_single, failed_single,
                 8'b0001_0000);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "offset_calibration bench failed");
    $finish;
  end

endmodule
