// StrongARM of one slicer: the sign of the window-end difference against its own threshold in the mode,
// on its output after the measured decision time.
`timescale 1ps / 1fs

module model_strongarm #(
  parameter int SLICER = 0
) (
  input  real  difference,
  input  logic done,
  input  logic mode_long,
  output logic q
);
  import model_parameters::*;

  logic decision;

  initial q = 1'b0;

  always @(done) begin
    decision = difference > threshold[mode_long ? LONG : SHORT][SLICER];
    #(decision_delay);
    q = decision;
  end

endmodule
