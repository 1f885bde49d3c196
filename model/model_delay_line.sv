// Delay line, divider2 and phase buffer of one bit: each edge of ck8 raises the next of the four phases
// after the line's delay at the code it met and the divider's delay to that phase. A phase falls as its
// complement rises. rx_reset stops the phases; after it the divider restarts a number of cycles of the
// 8 GHz clock later (restart), with ph0 on the edge sense that raises it.
`timescale 1ps / 1fs

module model_delay_line (
  input  logic       ck8,
  input  logic [6:0] code,
  input  logic       reset,
  input  int         restart,
  output logic [3:0] phase
);
  import model_parameters::*;

  localparam int DEPTH = 16;

  real  at [DEPTH];
  int   which [DEPTH];
  int   pushed = 0;
  int   sent = 0;
  event queued;
  int   next = 0;
  int   waiting = 0;
  int   running = 0;
  real  last = 0.0;
  real  when;
  int   sense;

  initial phase = 4'b0000;

  always @(posedge reset) begin
    running = 0;
    sent = pushed;
    phase = 4'b0000;
  end

  always @(negedge reset) begin
    waiting = restart;
    next = 0;
    running = 1;
  end

  initial begin
    #0;
    if (reset !== 1'b1) begin
      waiting = restart;
      running = 1;
    end
  end

  always @(ck8) begin
    sense = ck8 ? RISE : FALL;
    if (loaded != 0 && running != 0 && reset !== 1'b1) begin
      if (next == 0 && (sense != phase_sense[0] || waiting > 0)) begin
        if (sense == phase_sense[0] && waiting > 0) waiting--;
      end else begin
        when = $realtime + line_value(sense, int'(code)) + divider[next];
        if (when <= last) when = last + 0.001;
        last = when;
        at[pushed % DEPTH] = when;
        which[pushed % DEPTH] = next;
        pushed++;
        if (pushed - sent > DEPTH) $fatal(1, "model_delay_line: %0d edges in flight", pushed - sent);
        next = (next + 1) % 4;
        -> queued;
      end
    end
  end

  initial forever begin
    if (sent == pushed) @(queued);
    if (at[sent % DEPTH] > $realtime) #(at[sent % DEPTH] - $realtime);
    if (sent != pushed) begin
      phase[which[sent % DEPTH]] = 1'b1;
      phase[(which[sent % DEPTH] + 2) % 4] = 1'b0;
      sent++;
    end
  end

endmodule
