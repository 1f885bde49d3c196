// One receive bit: four slicers, each a window of the pad, an integrator and a StrongARM, on phases from
// the bit's own delay line, and the retimer.
`timescale 1ps / 1fs

module model_rx_bit (
  input  logic        line,
  input  logic        left,
  input  logic        right,
  input  logic        ck8,
  input  logic        mode_long,
  input  logic        cal,
  input  logic        reset,
  input  logic [23:0] trim,
  input  logic [6:0]  code,
  input  int          restart,
  input  real         skew,
  input  real         offset0,
  input  real         offset1,
  input  real         offset2,
  input  real         offset3,
  output logic [7:0]  d8,
  output logic        c2,
  output logic        word_clk,
  output real         difference0,
  output real         difference1,
  output real         difference2,
  output real         difference3,
  output logic [3:0]  decided
);

  logic [3:0] phase;
  logic [3:0] q;
  real        average [4];
  real        crosstalk [4];
  real        slope_open [4];
  real        slope_close [4];
  real        crosstalk_bound [4];
  real        response [4];
  real        response_gain [4];
  real        response_open [4];
  real        response_close [4];
  real        gain [4];
  real        difference_open [4];
  real        difference_close [4];
  real        balance [4];
  logic [3:0] ready;
  real        difference [4];
  real        offsets [4];

  assign offsets[0] = offset0;
  assign offsets[1] = offset1;
  assign offsets[2] = offset2;
  assign offsets[3] = offset3;
  assign difference0 = difference[0];
  assign difference1 = difference[1];
  assign difference2 = difference[2];
  assign difference3 = difference[3];

  model_delay_line delay_line (.ck8, .code, .reset, .restart, .phase);

  // slicer k integrates from ph_k rising to ph_k+1 rising
  for (genvar k = 0; k < 4; k++) begin : slicer
    model_channel #(.SLICER(k)) channel (
      .victim(line), .left, .right, .mode_long, .cal, .offset(offsets[k]), .skew,
      .window_open(phase[k]), .window_close(phase[(k + 1) % 4]),
      .average(average[k]), .crosstalk(crosstalk[k]), .slope_open(slope_open[k]), .slope_close(slope_close[k]),
      .crosstalk_bound(crosstalk_bound[k]), .response(response[k]), .response_gain(response_gain[k]),
      .response_open(response_open[k]), .response_close(response_close[k]), .ready(ready[k])
    );
    model_integrator #(.SLICER(k)) integrator (
      .response(response[k]), .response_gain(response_gain[k]), .response_open(response_open[k]),
      .response_close(response_close[k]), .ready(ready[k]), .mode_long, .cal, .trim(trim[k * 6 +: 6]),
      .extra_offset(offsets[k]), .difference(difference[k]), .gain(gain[k]), .difference_open(difference_open[k]),
      .difference_close(difference_close[k]), .balance(balance[k]), .done(decided[k])
    );
    model_strongarm #(.SLICER(k)) strongarm (.difference(difference[k]), .done(decided[k]), .mode_long,
                                          .q(q[k]));
  end

  model_retimer retimer (.q, .ph0(phase[0]), .ph2(phase[2]), .reset, .d8, .c2, .word_clk);

endmodule
