// The pad of one receive line as its integrator sees it: the pad minus vref integrated over a window with
// the integrator's aperture, one for a nominal window held at one volt. The pad is the level of the last
// bit launched plus, for every recent transition of the line and of its two neighbours, the unsettled
// part of its pad step, so each window is the level times the window's length and a short sum of the
// tables at its opening and closing edges.
`timescale 1ps / 1fs

module model_channel (
  input  logic victim,
  input  logic left,
  input  logic right,
  input  logic mode_long,
  input  real  skew,
  input  logic window_open,
  input  logic window_close,
  output real  average,
  output real  crosstalk,
  output real  slope_open,
  output real  slope_close,
  output real  crosstalk_bound,
  output logic ready
);
  import model_parameters::*;

  // transitions of the victim (0), left (1) and right (2) lines: launch time and sense
  real launch [3][HISTORY];
  int  sense [3][HISTORY];
  int  count [3];
  real opened;
  real closed;

  initial begin
    ready = 1'b0;
    average = 0.0;
    crosstalk = 0.0;
    crosstalk_bound = 0.0;
    slope_open = 0.0;
    slope_close = 0.0;
    opened = -1.0e9;
    for (int line = 0; line < 3; line++) count[line] = 0;
  end

  task automatic remember(input int line, input logic level);
    launch[line][count[line] % HISTORY] = $realtime + skew;
    sense[line][count[line] % HISTORY] = level ? RISE : FALL;
    count[line]++;
  endtask

  always @(victim) remember(0, victim);
  always @(left) remember(1, left);
  always @(right) remember(2, right);

  always @(posedge window_open) opened = $realtime;

  // Worst crosstalk that both neighbours could add to this window: on each UI of the victim's launch
  // grid, the larger of a rise and a fall. It lets rises follow rises, so it bounds from above.
  function automatic real worst_crosstalk(input int mode);
    real grid_start;
    real slot;
    real rise;
    real fall;
    real bound;
    if (count[0] == 0) return 0.0;
    grid_start = launch[0][(count[0] - 1) % HISTORY];
    while (grid_start < closed) grid_start += ui;
    bound = 0.0;
    for (int back = 0; back < HISTORY; back++) begin
      slot = grid_start - back * ui;
      rise = pad_value(mode, NEIGHBOUR, RISE, OPENING, opened - slot) + pad_value(mode, NEIGHBOUR, RISE, CLOSING, closed - slot);
      fall = pad_value(mode, NEIGHBOUR, FALL, OPENING, opened - slot) + pad_value(mode, NEIGHBOUR, FALL, CLOSING, closed - slot);
      rise = rise < 0.0 ? -rise : rise;
      fall = fall < 0.0 ? -fall : fall;
      bound += 2.0 * (rise > fall ? rise : fall);
    end
    return bound;
  endfunction

  // window-end sums over every remembered transition
  always @(posedge window_close) begin
    int mode;
    int kind;
    int index;
    real level;
    real victim_part;
    real neighbour_part;
    closed = $realtime;
    if (loaded != 0 && closed - opened < 2.0 * ui) begin
      mode = mode_long ? LONG : SHORT;
      level = (victim ? high[mode] : low[mode]) - vref[mode];
      victim_part = level * (1.0 + density[mode] * (closed - opened - ui));
      neighbour_part = 0.0;
      slope_open = -density[mode] * level;
      slope_close = density[mode] * level;
      for (int line = 0; line < 3; line++) begin
        kind = line == 0 ? VICTIM : NEIGHBOUR;
        for (int back = 1; back <= HISTORY && back <= count[line]; back++) begin
          index = (count[line] - back) % HISTORY;
          if (line == 0)
            victim_part += pad_value(mode, kind, sense[line][index], OPENING, opened - launch[line][index])
                         + pad_value(mode, kind, sense[line][index], CLOSING, closed - launch[line][index]);
          else
            neighbour_part += pad_value(mode, kind, sense[line][index], OPENING, opened - launch[line][index])
                            + pad_value(mode, kind, sense[line][index], CLOSING, closed - launch[line][index]);
          slope_open += pad_slope(mode, kind, sense[line][index], OPENING, opened - launch[line][index]);
          slope_close += pad_slope(mode, kind, sense[line][index], CLOSING, closed - launch[line][index]);
        end
      end
      average = victim_part + neighbour_part;
      crosstalk = neighbour_part;
      crosstalk_bound = worst_crosstalk(mode);
      ready = ~ready;
    end
  end

endmodule
