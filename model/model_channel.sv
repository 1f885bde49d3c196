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
  task automatic worst_crosstalk(input int mode, output real bound);
    real grid_start;
    real slot;
    real part [2];
    real value;
    real slope;
    bound = 0.0;
    if (count[0] == 0) return;
    grid_start = launch[0][(count[0] - 1) % HISTORY];
    while (grid_start < closed) grid_start += ui;
    for (int back = 0; back < HISTORY; back++) begin
      slot = grid_start - back * ui;
      for (int sense = 0; sense < 2; sense++) begin
        part[sense] = 0.0;
        for (int boundary = 0; boundary < 2; boundary++) begin
          pad_value(mode, NEIGHBOUR, sense, boundary, (boundary == OPENING ? opened : closed) - slot, value, slope);
          part[sense] += value;
        end
        if (part[sense] < 0.0) part[sense] = -part[sense];
      end
      bound += 2.0 * (part[RISE] > part[FALL] ? part[RISE] : part[FALL]);
    end
  endtask

  // window-end sums over every remembered transition
  always @(posedge window_close) begin
    int mode;
    int index;
    real level;
    real value;
    real slope;
    real parts [2];
    closed = $realtime;
    if (loaded != 0 && closed - opened < 2.0 * ui) begin
      mode = mode_long ? LONG : SHORT;
      level = (victim ? high[mode] : low[mode]) - vref[mode];
      parts[VICTIM] = level * (1.0 + density[mode] * (closed - opened - ui));
      parts[NEIGHBOUR] = 0.0;
      slope_open = -density[mode] * level;
      slope_close = density[mode] * level;
      for (int line = 0; line < 3; line++) begin
        for (int back = 1; back <= HISTORY && back <= count[line]; back++) begin
          index = (count[line] - back) % HISTORY;
          for (int boundary = 0; boundary < 2; boundary++) begin
            pad_value(mode, line == 0 ? VICTIM : NEIGHBOUR, sense[line][index], boundary,
                      (boundary == OPENING ? opened : closed) - launch[line][index], value, slope);
            parts[line == 0 ? VICTIM : NEIGHBOUR] += value;
            if (boundary == OPENING) slope_open += slope;
            else slope_close += slope;
          end
        end
      end
      average = parts[VICTIM] + parts[NEIGHBOUR];
      crosstalk = parts[NEIGHBOUR];
      worst_crosstalk(mode, crosstalk_bound);
      ready = ~ready;
    end
  end

endmodule
