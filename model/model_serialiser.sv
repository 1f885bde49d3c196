// One TX line: the RTL frame taken at a rising tx_clk2g, each bit put on the line as its TX window opens.
`timescale 1ps / 1fs

module model_serialiser (
  input  logic       clk2g,
  input  logic [7:0] d8,
  output logic       line
);
  import model_parameters::*;

  localparam int DEPTH = 32;

  real  launch [DEPTH];
  logic value [DEPTH];
  int   pushed = 0;
  int   sent = 0;
  event queued;

  initial line = 1'b0;

  // bit j of the frame taken at T opens its window at T + (LATENCY_UI + j) UI
  always @(posedge clk2g) begin
    if (loaded != 0) begin
      if (pushed - sent > DEPTH - 8) $fatal(1, "model_serialiser: %0d bits wait to be sent", pushed - sent);
      for (int j = 0; j < 8; j++) begin
        launch[pushed % DEPTH] = $realtime + (LATENCY_UI + j) * ui;
        value[pushed % DEPTH] = d8[j];
        pushed++;
      end
      -> queued;
    end
  end

  initial forever begin
    if (sent == pushed) @(queued);
    #(launch[sent % DEPTH] - $realtime);
    line = value[sent % DEPTH];
    sent++;
  end

endmodule
