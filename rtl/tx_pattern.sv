// Transmit words of every bit on the control clock, which are PRBS7 with a seed of its own per bit,
// the alignment word, the marker word or the user's data.
`timescale 1ns / 1ps

module tx_pattern
  import trolleylink_pkg::*;
#(
  parameter int BITS = 16
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [1:0]         pattern,
  input  logic [BITS*32-1:0] data,
  output logic [BITS*32-1:0] word
);

  logic [BITS*32-1:0] prbs;

  for (genvar b = 0; b < BITS; b++) begin : generator
    prbs7_generator #(.SEED(7'h7F ^ 7'(b))) prbs7 (
      .clk, .rst_n, .advance(1'b1), .word(prbs[b*32 +: 32])
    );
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
    end else begin
      case (pattern)
        PATTERN_PRBS: word <= prbs;
        PATTERN_ALIGN: word <= {BITS{ALIGN_WORD}};
        PATTERN_MARKER: word <= {BITS{MARKER_WORD}};
        default: word <= data;
      endcase
    end
  end

endmodule
