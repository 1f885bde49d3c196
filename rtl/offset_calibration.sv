// Offset calibration finds the 6-bit trim of every slicer by one binary search that runs on all
// slicers together, with the integrator inputs tied to vref. The majority of VOTES decisions at code 0
// sets the side bit to the opposite of the value the slicer decides, because a clear side bit steers the
// trim to the pad side and raises the threshold of a slicer that decides 1. The five magnitude bits are
// then tried from the MSB, each kept while the slicer still decides as it did at code 0. A slicer that
// never flips ends at magnitude 31 and is flagged as failed.
`timescale 1ns / 1ps

module offset_calibration #(
  parameter int SLICERS = 64,
  parameter int VOTES = 32,
  parameter int SAMPLES = 1,
  parameter int SETTLE = 0
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic [SLICERS*SAMPLES-1:0]   decision,
  input  logic                         decision_valid,
  output logic [SLICERS*6-1:0]         trim,
  output logic                         busy,
  output logic                         done,
  output logic [SLICERS-1:0]           failed
);

  // SAMPLES decisions of each slicer arrive with one decision_valid, those of slicer s at bits
  // s*SAMPLES and up, and VOTES must be a multiple of SAMPLES. SETTLE decision_valid pulses are dropped
  // after every code change, so that decisions still in the receive pipeline are not counted.
  localparam int TALLY_BITS = $clog2(VOTES + SAMPLES + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE + 2);
  localparam int LAST_STEP = 5;

  logic [2:0]                  step;
  logic [TALLY_BITS-1:0]       votes;
  logic [SETTLE_BITS-1:0]      settle;
  logic [SLICERS*TALLY_BITS-1:0] ones;
  logic [SLICERS-1:0]          side;
  logic [SLICERS*5-1:0]        magnitude;
  logic [SLICERS-1:0]          flipped;

  logic [SLICERS*TALLY_BITS-1:0] ones_next;
  logic [SLICERS-1:0]          majority;
  logic [SLICERS-1:0]          side_next;
  logic [SLICERS*5-1:0]        magnitude_next;
  logic [SLICERS-1:0]          flipped_next;
  logic [TALLY_BITS-1:0]       votes_next;
  logic                        counting;
  logic                        step_end;

  assign counting = busy && decision_valid && (settle == '0);
  assign votes_next = votes + TALLY_BITS'(SAMPLES);
  assign step_end = counting && (votes_next >= TALLY_BITS'(VOTES));

  // votes of this valid
  always_comb begin
    for (int s = 0; s < SLICERS; s++) begin
      ones_next[s*TALLY_BITS +: TALLY_BITS] = ones[s*TALLY_BITS +: TALLY_BITS];
      for (int i = 0; i < SAMPLES; i++)
        ones_next[s*TALLY_BITS +: TALLY_BITS] = ones_next[s*TALLY_BITS +: TALLY_BITS]
                                                + TALLY_BITS'(decision[s*SAMPLES + i]);
      majority[s] = (32'(ones_next[s*TALLY_BITS +: TALLY_BITS]) * 2) > VOTES;
    end
  end

  // code after this step
  always_comb begin
    side_next = side;
    magnitude_next = magnitude;
    flipped_next = flipped;
    for (int s = 0; s < SLICERS; s++) begin
      if (step == 3'd0) begin
        side_next[s] = !majority[s];
        magnitude_next[s*5 + 4] = 1'b1;
      end else begin
        if (majority[s] == side[s]) begin
          magnitude_next[s*5 + LAST_STEP - 32'(step)] = 1'b0;
          flipped_next[s] = 1'b1;
        end
        if (step != 3'(LAST_STEP))
          magnitude_next[s*5 + LAST_STEP - 1 - 32'(step)] = 1'b1;
      end
    end
  end

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= '0;
      votes <= '0;
      settle <= '0;
      ones <= '0;
      side <= '0;
      magnitude <= '0;
      flipped <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      step <= '0;
      votes <= '0;
      settle <= SETTLE_BITS'(SETTLE);
      ones <= '0;
      side <= '0;
      magnitude <= '0;
      flipped <= '0;
      busy <= 1'b1;
      done <= 1'b0;
    end else if (busy && decision_valid && settle != '0) begin
      settle <= settle - 1'b1;
    end else if (step_end) begin
      votes <= '0;
      ones <= '0;
      settle <= SETTLE_BITS'(SETTLE);
      step <= step + 1'b1;
      side <= side_next;
      magnitude <= magnitude_next;
      flipped <= flipped_next;
      if (step == 3'(LAST_STEP)) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end else if (counting) begin
      votes <= votes_next;
      ones <= ones_next;
    end
  end

  always_comb begin
    for (int s = 0; s < SLICERS; s++) begin
      trim[s*6 +: 6] = {side[s], magnitude[s*5 +: 5]};
      failed[s] = done && !flipped[s];
    end
  end

endmodule
