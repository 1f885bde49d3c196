// The offset bench's digital side: the logic's offset calibration with one vote a step, one instance a
// slicer on that slicer's own clock, so that each trim moves just after its own slicer's decision. The
// codes reach the pins through the logic's trim encoder. d_cosim passes each port as one 32-bit word.
`timescale 1ps / 1ps

module offset_harness (
  input  logic [14:0] control,  // clock[3:0], start[3:0], decision[3:0], rst_n, valid, override
  input  logic [23:0] code,     // override codes, slicer k at [k*6 +: 6]
  output logic [31:0] slicers   // pins[23:0], done[3:0], failed[3:0]
);

  logic [3:0]  clock;
  logic [3:0]  start;
  logic [3:0]  decision;
  logic        rst_n;
  logic        valid;
  logic        override;
  logic [23:0] trim;
  logic [23:0] pins;
  logic [3:0]  busy;
  logic [3:0]  done;
  logic [3:0]  failed;

  assign {clock, start, decision, rst_n, valid, override} = control;

  for (genvar k = 0; k < 4; k++) begin : slicer
    offset_calibration #(.SLICERS(1), .VOTES(1)) calibration (
      .clk            (clock[k]),
      .rst_n          (rst_n),
      .start          (start[k]),
      .decision       (decision[k]),
      .decision_valid (valid),
      .trim           (trim[k*6 +: 6]),
      .busy           (busy[k]),
      .done           (done[k]),
      .failed         (failed[k])
    );
  end

  trim_encoder #(.SLICERS(4)) encoder (
    .code (override ? code : trim),
    .pins (pins)
  );

  assign slicers = {pins, done, failed};

endmodule
