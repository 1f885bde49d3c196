// Trim codes to the slicers' trim pins: rx_trim takes the magnitude inverted while the side bit is set.
`timescale 1ns / 1ps

module trim_encoder #(
  parameter int SLICERS = 64
) (
  input  logic [SLICERS*6-1:0] code,
  output logic [SLICERS*6-1:0] pins
);

  always_comb begin
    for (int s = 0; s < SLICERS; s++)
      pins[s*6 +: 6] = {code[s*6 + 5], code[s*6 +: 5] ^ {5{code[s*6 + 5]}}};
  end

endmodule
