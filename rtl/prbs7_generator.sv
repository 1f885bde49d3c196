// PRBS7 (x^7 + x^6 + 1) generator, 32 bits a word, bit 0 sent first.
`timescale 1ns / 1ps

module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [31:0] word
);

  // state[i] is the bit sent 7 - i bits ago
  logic [6:0]  state;
  logic [38:0] stream;

  always_comb begin
    stream = {32'd0, state};
    for (int j = 0; j < 32; j++)
      stream[7 + j] = stream[j + 1] ^ stream[j];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word <= '0;
    end else if (advance) begin
      word <= stream[38:7];
      state <= stream[38:32];
    end
  end

endmodule
