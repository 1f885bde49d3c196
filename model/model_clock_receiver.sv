// Forwarded clock from the far die's TX window starts to the clock receiver's output (ck8).
`timescale 1ps / 1fs

module model_clock_receiver (
  input  logic line,
  input  logic mode_long,
  input  logic present,
  output logic ck8
);
  import model_parameters::*;

  localparam int DEPTH = 16;

  real  at [DEPTH];
  logic value [DEPTH];
  int   pushed = 0;
  int   sent = 0;
  event queued;
  int   mode;

  initial ck8 = 1'b0;

  // a rising line is a window 0 or 2 start, a falling one a window 1 or 3 start
  always @(line) begin
    if (loaded != 0 && present) begin
      mode = mode_long ? LONG : SHORT;
      at[pushed % DEPTH] = $realtime + (line ? 0.5 * (clock_delay[mode][0] + clock_delay[mode][2]) + receiver[mode][RISE]
                                             : 0.5 * (clock_delay[mode][1] + clock_delay[mode][3]) + receiver[mode][FALL]);
      value[pushed % DEPTH] = line;
      pushed++;
      if (pushed - sent > DEPTH) $fatal(1, "model_clock_receiver: %0d edges in flight", pushed - sent);
      -> queued;
    end
  end

  initial forever begin
    if (sent == pushed) @(queued);
    if (at[sent % DEPTH] > $realtime) #(at[sent % DEPTH] - $realtime);
    ck8 = value[sent % DEPTH];
    sent++;
  end

endmodule
