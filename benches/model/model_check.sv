// Known-answer check of one slicer of the model: a line held low, then one rise at +rise= ps launched
// +skew= ps later still, through windows the bench places itself; each window's input, difference,
// gain, slopes, balance and decision are printed.
`timescale 1ps / 1fs

module model_check;
  import model_parameters::*;

  string      params_path;
  real        stretch;
  real        rise;
  real        skew;
  real        offset;
  int         trim_value;
  logic       mode_long = 1'b1;
  logic       cal = 1'b0;
  logic       victim = 1'b0;
  logic       quiet = 1'b0;
  logic       open_edge = 1'b0;
  logic       close_edge = 1'b0;
  real        average;
  real        crosstalk;
  real        slope_open;
  real        slope_close;
  real        bound;
  real        response;
  real        response_gain;
  real        response_open;
  real        response_close;
  real        difference;
  real        gain;
  real        difference_open;
  real        difference_close;
  real        balance;
  logic       ready;
  logic       done;
  logic       q;
  logic [5:0] trim;

  model_channel #(.SLICER(1)) channel (
    .victim, .left(quiet), .right(quiet), .mode_long, .cal, .offset, .skew, .window_open(open_edge),
    .window_close(close_edge), .average, .crosstalk, .slope_open, .slope_close, .crosstalk_bound(bound), .response,
    .response_gain, .response_open, .response_close, .ready
  );
  model_integrator #(.SLICER(1)) integrator (
    .response, .response_gain, .response_open, .response_close, .ready, .mode_long, .cal, .trim,
    .extra_offset(offset), .difference, .gain, .difference_open, .difference_close, .balance, .done
  );
  model_strongarm #(.SLICER(1)) strongarm (.difference, .done, .mode_long, .q);

  task automatic window_at(input real opening, input real length);
    #(opening - $realtime);
    open_edge = 1'b1;
    #(length);
    close_edge = 1'b1;
    #(ui);
    $write("window average %.6f difference %.6f balance %.6f decision %0d slope_open %.6f slope_close %.6f",
           average, difference, balance, q, slope_open, slope_close);
    $display(" gain %.6f difference_open %.6f difference_close %.6f", gain, difference_open, difference_close);
    open_edge = 1'b0;
    close_edge = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_check: +params= is missing");
    if (!$value$plusargs("stretch=%f", stretch)) stretch = 0.0;
    if (!$value$plusargs("rise=%f", rise)) rise = 1000.0;
    if (!$value$plusargs("skew=%f", skew)) skew = 0.0;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if ($value$plusargs("trim=%d", trim_value)) trim = trim_value[5:0];
    else trim = 6'd0;
    if ($test$plusargs("short")) mode_long = 1'b0;
    if ($test$plusargs("cal")) cal = 1'b1;
    load(params_path);
    #(rise);
    victim = 1'b1;
    window_at(5000.0, ui + stretch);
    window_at(6000.0, ui);
    $finish;
  end

endmodule
