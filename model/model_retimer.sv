// Retimer and word divider of one bit, rank by rank as in the transistors: slicers 0 and 1 taken on ph0 and
// again on ph2, slicers 2 and 3 on ph2, the earlier group held on the falling 2 GHz clock, and all eight
// bits launched on its rising edge, d0 first in time. The 2 GHz clock toggles on ph0 and the word clock
// on every second rising 2 GHz edge.
`timescale 1ps / 1fs

module model_retimer (
  input  logic [3:0] q,
  input  logic       ph0,
  input  logic       ph2,
  input  logic       reset,
  output logic [7:0] d8,
  output logic       c2,
  output logic       word_clk
);

  localparam real C2_DELAY = 20.0;       // ph0 to the 2 GHz clock, as the word divider's flop
  localparam real OUTPUT_DELAY = 10.0;   // rank 4 clock to output

  logic [3:0] sample;
  logic [1:0] align;
  logic [3:0] hold;
  logic [7:0] word;
  int         edges;

  initial begin
    c2 = 1'b0;
    word_clk = 1'b0;
    d8 = 8'h00;
    sample = 4'h0;
    align = 2'b00;
    hold = 4'h0;
    edges = 0;
  end

  always @(posedge ph0) begin
    sample[0] <= q[0];
    sample[1] <= q[1];
  end

  always @(posedge ph2) begin
    sample[2] <= q[2];
    sample[3] <= q[3];
    align <= sample[1:0];
  end

  always @(posedge reset) begin
    c2 = 1'b0;
    word_clk = 1'b0;
    edges = 0;
  end

  always @(posedge ph0) begin
    if (reset !== 1'b1) begin
      #(C2_DELAY);
      c2 = ~c2;
    end
  end

  always @(negedge c2) hold <= {sample[3:2], align};

  always @(posedge c2) begin
    word = {sample[3:2], align, hold};
    edges++;
    if (edges % 2 == 0) word_clk = ~word_clk;
    #(OUTPUT_DELAY);
    d8 = word;
  end

endmodule
