// The offset bench's digital side: the logic's offset calibration for one bit's four slicers, with
// one vote a step, and a bench override that holds chosen trim codes for the range runs. d_cosim
// passes each port as one 32-bit word, so no port is wider than 32 bits.
`timescale 1ps / 1ps

module offset_harness (
  input  logic [8:0]  control,  // clk, rst_n, start, valid, override, decision[3:0]
  input  logic [23:0] code,     // override codes, slicer k at [k*6 +: 6]
  output logic [29:0] slicers   // trim[23:0], busy, done, failed[3:0]
);

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        valid;
  logic        override;
  logic [3:0]  decision;
  logic [23:0] trim;
  logic        busy;
  logic        done;
  logic [3:0]  failed;

  assign {clk, rst_n, start, valid, override, decision} = control;

  offset_calibration #(.SLICERS(4), .VOTES(1)) calibration (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start),
    .decision       (decision),
    .decision_valid (valid),
    .trim           (trim),
    .busy           (busy),
    .done           (done),
    .failed         (failed)
  );

  assign slicers = {override ? code : trim, busy, done, failed};

endmodule
