// Register defaults, fixed words, stage budgets and link states of the slice logic.
`timescale 1ns / 1ps

package trolleylink_pkg;

  // swing codes the register takes when the mode is set
  localparam logic [3:0] SWING_LONG = 4'd13;
  localparam logic [3:0] SWING_SHORT = 4'd15;

  // ALIGN_WORD differs from each of its rotations in at least 14 bits, and MARKER_WORD from every
  // rotation of ALIGN_WORD in at least 12.
  localparam logic [31:0] ALIGN_WORD = 32'hC2CD_789A;
  localparam logic [31:0] MARKER_WORD = 32'hC8F5_436C;

  // stage budgets in word clocks
  localparam int CLOCK_TIMEOUT = 16;
  localparam int DIVIDER_TIMEOUT = 16;
  localparam int CAL_TIMEOUT = 100;
  localparam int DESKEW_TIMEOUT = 1000;
  localparam int LOCK_TIMEOUT = 16;
  localparam int ALIGN_TIMEOUT = 200;
  localparam int LINK_TIMEOUT = 2000;

  // receive pipeline
  localparam int RESET_LENGTH = 2;
  localparam int PRESENT_EDGES = 3;
  localparam int PIPELINE_WAIT = 8;
  localparam int COUNT_WORDS = 8;
  localparam int LOCK_WORDS = 16;
  localparam int VERIFY_WORDS = 4;
  localparam int MARKER_WINDOW = 4;

  // link_out[2:0] is Gray coded so that each step changes one wire, and link_out[3] flags a failure.
  localparam logic [2:0] LINK_RESET = 3'b000;
  localparam logic [2:0] LINK_PRBS = 3'b001;
  localparam logic [2:0] LINK_LOCKED = 3'b011;
  localparam logic [2:0] LINK_ALIGNED = 3'b010;
  localparam logic [2:0] LINK_DONE = 3'b110;

  // transmit patterns
  localparam logic [1:0] PATTERN_PRBS = 2'd0;
  localparam logic [1:0] PATTERN_ALIGN = 2'd1;
  localparam logic [1:0] PATTERN_MARKER = 2'd2;
  localparam logic [1:0] PATTERN_DATA = 2'd3;

  // sequencer stages, as read in the status register
  localparam logic [3:0] STAGE_CLOCK = 4'd1;
  localparam logic [3:0] STAGE_DIVIDER = 4'd2;
  localparam logic [3:0] STAGE_CAL = 4'd3;
  localparam logic [3:0] STAGE_FAR_PRBS = 4'd4;
  localparam logic [3:0] STAGE_DESKEW = 4'd5;
  localparam logic [3:0] STAGE_LOCK = 4'd6;
  localparam logic [3:0] STAGE_FAR_LOCK = 4'd7;
  localparam logic [3:0] STAGE_ALIGN = 4'd8;
  localparam logic [3:0] STAGE_DONE = 4'd9;
  localparam logic [3:0] STAGE_FAILED = 4'd10;

  // status bits
  localparam int STATUS_CLOCK_TIMEOUT = 0;
  localparam int STATUS_DIVIDER_TIMEOUT = 1;
  localparam int STATUS_CAL_TIMEOUT = 2;
  localparam int STATUS_CAL_FAILED = 3;
  localparam int STATUS_DESKEW_TIMEOUT = 4;
  localparam int STATUS_NO_WINDOW = 5;
  localparam int STATUS_LOCK_TIMEOUT = 6;
  localparam int STATUS_LOCK_FAILED = 7;
  localparam int STATUS_LINK_TIMEOUT = 8;
  localparam int STATUS_ALIGN_TIMEOUT = 9;
  localparam int STATUS_MARKER_FAILED = 10;
  localparam int STATUS_FIFO_ERROR = 11;
  localparam int STATUS_BITS = 12;

endpackage
