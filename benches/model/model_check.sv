// Known-answer check of one slicer of the model: a line held high, then one rise, through windows the
// bench places itself; each window's input, difference, balance and decision are printed.
`timescale 1ps / 1fs

module model_check;
  import model_parameters::*;

  string      params_path;
  real        stretch;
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
  real        difference;
  real        balance;
  logic       ready;
  logic       done;
  logic       q;
  logic [5:0] trim;

  model_channel channel (.victim, .left(quiet), .right(quiet), .mode_long, .skew(0.0),
                         .window_open(open_edge), .window_close(close_edge), .average, .crosstalk, .slope_open,
                         .slope_close, .crosstalk_bound(bound), .ready);
  model_integrator #(.SLICER(1)) integrator (.average, .ready, .mode_long, .cal, .trim,
                                             .extra_offset(0.0), .difference, .balance, .done);
  model_strongarm #(.SLICER(1)) strongarm (.difference, .done, .mode_long, .q);

  task automatic window_at(input real opening, input real length);
    #(opening - $realtime);
    open_edge = 1'b1;
    #(length);
    close_edge = 1'b1;
    #(ui);
    $display("window average %.6f difference %.6f balance %.6f decision %0d slope_open %.6f slope_close %.6f",
             average, difference, balance, q, slope_open, slope_close);
    open_edge = 1'b0;
    close_edge = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_check: +params= is missing");
    if (!$value$plusargs("stretch=%f", stretch)) stretch = 0.0;
    if ($value$plusargs("trim=%d", trim_value)) trim = trim_value[5:0];
    else if ($value$plusargs("pins=%d", trim_value)) trim = trim_of_pins(trim_value[5:0]);
    else trim = 6'd0;
    if ($test$plusargs("short")) mode_long = 1'b0;
    if ($test$plusargs("cal")) cal = 1'b1;
    load(params_path);
    #1000.0;
    victim = 1'b1;
    window_at(5000.0, ui + stretch);
    window_at(6000.0, ui);
    $finish;
  end

endmodule
