// The pad of one receive line as its slicer sees it. The pad is the level of the last bit launched plus,
// for every recent transition of the line and of its two neighbours, the unsettled part of its pad step.
// Integrated over a window with the integrator's aperture (one for a nominal window held at one volt), it
// is the level times the window's length and a short sum of the tables at its opening and closing edges.
// The slicer's pair compresses the pad as it arrives, so its response is its own transfer taken sample by
// sample across the aperture and weighted there, not the transfer of the window's average.
`timescale 1ps / 1fs

module model_channel #(
  parameter int SLICER = 0
) (
  input  logic victim,
  input  logic left,
  input  logic right,
  input  logic mode_long,
  input  logic cal,
  input  real  offset,
  input  real  skew,
  input  logic window_open,
  input  logic window_close,
  output real  average,
  output real  crosstalk,
  output real  slope_open,
  output real  slope_close,
  output real  crosstalk_bound,
  output real  response,
  output real  response_gain,
  output real  response_open,
  output real  response_close,
  output logic ready
);
  import model_parameters::*;

  // On the lane's short pattern at tt, the last 4 UI of transitions read every window within 2.6 mV of
  // the last 12 UI. With 3 UI a window read up to 5.6 mV off.
  localparam real RECENT_UI = 4.0;

  // transitions of the victim (0), left (1) and right (2) lines: launch time and sense
  real launch [3][HISTORY];
  int  sense [3][HISTORY];
  int  count [3];
  real opened;
  real closed;

  // one window's samples: pad, weight and the weight's change with each edge
  real pad [SAMPLES];
  real weight [SAMPLES];
  real weight_open [SAMPLES];
  real weight_close [SAMPLES];
  real recent_launch [HISTORY];
  int  recent_sense [HISTORY];

  initial begin
    ready = 1'b0;
    average = 0.0;
    crosstalk = 0.0;
    crosstalk_bound = 0.0;
    slope_open = 0.0;
    slope_close = 0.0;
    response = 0.0;
    response_gain = 0.0;
    response_open = 0.0;
    response_close = 0.0;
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

  // A pad held at x over the whole window: its response, and that response's change with each edge, where
  // the window gains or loses x but the tables' own slopes pass through the transfer's slope.
  task automatic respond_held(input int mode, input real x, input real length);
    real value;
    real slope;
    transfer_slope(mode, SLICER, x + offset, value, slope);
    response = length * value;
    response_gain = length * slope;
    response_open = -density[mode] * value + slope * (slope_open + density[mode] * x);
    response_close = density[mode] * value + slope * (slope_close - density[mode] * x);
  endtask

  // The response of a window that holds a recent transition of the line, sampled across the aperture. The samples carry the level and the line's own recent transitions; what the linear sum holds
  // beyond them (the neighbours and older tails) is spread evenly over the window, and at each edge it
  // passes through the transfer's mean slope there. For a straight transfer the response is the linear sum
  // times the gain.
  task automatic respond_sampled(input int mode, input real level, input int recent);
    real first;
    real at;
    real closing;
    real below;
    real bell;
    real total;
    real sampled;
    real shift;
    real value;
    real slope;
    real moved_open [4];
    real moved_close [4];
    int  samples;

    first = opened + aperture_fit[mode][0] - EDGE_WIDTHS * aperture_fit[mode][1];
    samples = int'($ceil((closed + aperture_fit[mode][2] - ui + EDGE_WIDTHS * aperture_fit[mode][3] - first)
                         / sample_step[mode]));
    if (samples > SAMPLES) $fatal(1, "model_channel: a window of %0.1f ps needs %0d samples", closed - opened, samples);
    closing = (first - closed - aperture_fit[mode][2] + ui) / aperture_fit[mode][3];
    total = 0.0;
    sampled = 0.0;
    for (int i = 0; i < samples; i++) begin
      at = first + (i + 0.5) * sample_step[mode];
      normal_edge(closing + (i + 0.5) * sample_step[mode] / aperture_fit[mode][3], below, bell);
      weight[i] = density[mode] * sample_step[mode] * (opening_below[mode][i] - below);
      weight_open[i] = -density[mode] * sample_step[mode] * opening_bell[mode][i] / aperture_fit[mode][1];
      weight_close[i] = density[mode] * sample_step[mode] * bell / aperture_fit[mode][3];
      pad[i] = level;
      for (int j = 0; j < recent; j++) pad[i] += pad_remainder(mode, recent_sense[j], at - recent_launch[j]);
      total += weight[i];
      sampled += weight[i] * pad[i];
    end
    shift = (average - sampled) / total;

    // sums of the transfer, the pad and the transfer's slope against each edge's weight change
    response = 0.0;
    response_gain = 0.0;
    for (int n = 0; n < 4; n++) begin
      moved_open[n] = 0.0;
      moved_close[n] = 0.0;
    end
    for (int i = 0; i < samples; i++) begin
      transfer_slope(mode, SLICER, pad[i] + shift + offset, value, slope);
      response += weight[i] * value;
      response_gain += weight[i] * slope;
      moved_open[0] += weight_open[i] * value;
      moved_open[1] += weight_open[i] * pad[i];
      moved_open[2] += weight_open[i] * slope;
      moved_open[3] += weight_open[i];
      moved_close[0] += weight_close[i] * value;
      moved_close[1] += weight_close[i] * pad[i];
      moved_close[2] += weight_close[i] * slope;
      moved_close[3] += weight_close[i];
    end
    response_open = moved_open[0] + moved_open[2] / moved_open[3]
                    * (slope_open - moved_open[1] - shift * moved_open[3]);
    response_close = moved_close[0] + moved_close[2] / moved_close[3]
                     * (slope_close - moved_close[1] - shift * moved_close[3]);
  endtask

  // window-end sums over every remembered transition
  always @(posedge window_close) begin
    int mode;
    int index;
    int recent;
    real level;
    real length;
    real value;
    real slope;
    real parts [2];
    closed = $realtime;
    if (loaded != 0 && closed - opened < 2.0 * ui) begin
      mode = mode_long ? LONG : SHORT;
      level = (victim ? high[mode] : low[mode]) - vref[mode];
      length = 1.0 + density[mode] * (closed - opened - ui);
      parts[VICTIM] = level * length;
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

      // With rx_cal both inputs are tied to vref, so the pad plays no part.
      if (cal) begin
        transfer_slope(mode, SLICER, offset, value, slope);
        response = value;
        response_gain = slope;
        response_open = -density[mode] * value;
        response_close = density[mode] * value;
      end else begin
        recent = 0;
        for (int back = 1; back <= HISTORY && back <= count[0]; back++) begin
          index = (count[0] - back) % HISTORY;
          if (closed - launch[0][index] < RECENT_UI * ui) begin
            recent_launch[recent] = launch[0][index];
            recent_sense[recent] = sense[0][index];
            recent++;
          end
        end
        if (recent == 0) respond_held(mode, average / length, length);
        else respond_sampled(mode, level, recent);
      end
      ready = ~ready;
    end
  end

endmodule
