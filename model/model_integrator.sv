// Integrator of one slicer: its own measured large-signal transfer, which carries its offset, applied to the
// aperture-weighted input, scaled by the trim's gain ratio, with the trim's shift added at the output.
// balance is the input at which the slicer's decision turns over.
`timescale 1ps / 1fs

module model_integrator #(
  parameter int SLICER = 0
) (
  input  real        average,
  input  logic       ready,
  input  logic       mode_long,
  input  logic       cal,
  input  logic [5:0] trim,
  input  real        extra_offset,
  output real        difference,
  output real        balance,
  output logic       done
);
  import model_parameters::*;

  initial begin
    difference = 0.0;
    balance = 0.0;
    done = 1'b0;
  end

  // With rx_cal both inputs are tied to vref, so only the offsets and the trim remain, and the tie's own
  // measured difference from a driven zero input.
  always @(ready) begin
    int mode;
    real input_level;
    real tied;
    mode = mode_long ? LONG : SHORT;
    if ($isunknown(trim)) $error("model_integrator %0d: trim code %b is unknown", SLICER, trim);
    input_level = (cal ? 0.0 : average) + extra_offset;
    tied = cal ? cal_difference[mode][SLICER] : 0.0;
    difference = trim_value(mode, trim, 1) * (transfer(mode, SLICER, input_level) + tied)
                 + trim_value(mode, trim, 0);
    balance = input_balance(mode, SLICER,
                            (threshold[mode][SLICER] - trim_value(mode, trim, 0)) / trim_value(mode, trim, 1))
              - extra_offset;
    done = ~done;
  end

endmodule
