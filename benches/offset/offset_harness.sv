// Bench side of the offset calibration: one instance of the logic a slicer, each on its own slicer's
// clock, so that a trim moves just after that slicer's decision. d_cosim hands over each port as one
// 32-bit word, so no port is wider.
`timescale 1ps / 1ps

module offset_harness #(
  parameter int SETTLE = 1      // decisions dropped after start and after every code change
) (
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
    offset_calibration #(.SLICERS(1), .VOTES(1), .SETTLE(SETTLE)) calibration (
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

  assign pins = override ? code : trim;

  assign slicers = {pins, done, failed};

endmodule
