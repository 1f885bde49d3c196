// Integrator of one slicer: the response of its own large-signal transfer to the pad, which carries its
// offset, scaled by the trim's gain ratio, with the trim's shift added at the output. balance is the held
// input at which the slicer's decision turns over.
`timescale 1ps / 1fs

module model_integrator #(
  parameter int SLICER = 0
) (
  input  real        response,
  input  real        response_gain,
  input  real        response_open,
  input  real        response_close,
  input  logic       ready,
  input  logic       mode_long,
  input  logic       cal,
  input  logic [5:0] trim,
  input  real        extra_offset,
  output real        difference,
  output real        gain,
  output real        difference_open,
  output real        difference_close,
  output real        balance,
  output logic       done
);
  import model_parameters::*;

  initial begin
    difference = 0.0;
    gain = 0.0;
    difference_open = 0.0;
    difference_close = 0.0;
    balance = 0.0;
    done = 1'b0;
  end

  // With rx_cal asserted the tie's own measured difference from a driven zero input is added.
  always @(ready) begin
    int mode;
    real ratio;
    real tied;
    mode = mode_long ? LONG : SHORT;
    if ($isunknown(trim)) $error("model_integrator %0d: trim code %b is unknown", SLICER, trim);
    ratio = trim_value(mode, trim, 1);
    tied = cal ? cal_difference[mode][SLICER] : 0.0;
    difference = ratio * (response + tied) + trim_value(mode, trim, 0);
    gain = ratio * response_gain;
    difference_open = ratio * response_open;
    difference_close = ratio * response_close;
    balance = input_balance(mode, SLICER, (threshold[mode][SLICER] - trim_value(mode, trim, 0)) / ratio)
              - extra_offset;
    done = ~done;
  end

endmodule
