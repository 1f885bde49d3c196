// Parameters of the slice's real-number model, read from the file that characterise.py writes at a corner.
// Times are held in ps and voltages in V.
`timescale 1ps / 1fs

package model_parameters;

  localparam int TABLE_POINTS = 4096;
  localparam int LIST_POINTS = 64;
  localparam int HISTORY = 24;           // transitions kept on each line
  localparam int LATENCY_UI = 16;        // RTL frame at tx_clk2g to its first bit's TX window

  localparam int LONG = 0;
  localparam int SHORT = 1;
  localparam int VICTIM = 0;
  localparam int NEIGHBOUR = 1;
  localparam int RISE = 0;
  localparam int FALL = 1;
  localparam int OPENING = 0;
  localparam int CLOSING = 1;

  real ui;
  real grid;
  real tau_first;
  int  table_count;
  real decision_delay;
  int  swing [2];

  // windowed pad tables by mode, line, sense and window boundary, one after another
  real pad_table [16 * TABLE_POINTS];
  // unsettled pad of a line's own transition by mode and sense, one after another
  real pad_wave [4 * TABLE_POINTS];
  int  wave_count;

  real vref [2];
  real low [2];
  real high [2];
  real receiver [2][2];
  real clock_delay [2][4];
  real gain [2];
  real threshold [2][4];
  real cal_difference [2][4];
  real density [2];
  real aperture_fit [2][4];
  int  transfer_count [2];
  int  transfer_outputs [2];
  real transfer_input [2][LIST_POINTS];
  real transfer_output [2][4][LIST_POINTS];
  int  trim_count [2];
  int  trim_code [2][LIST_POINTS];
  real trim_output [2][LIST_POINTS];
  real trim_ratio [2][LIST_POINTS];
  int  line_count [2];
  int  line_code [2][LIST_POINTS];
  real line_delay [2][LIST_POINTS];
  real divider [4];
  int  phase_sense [4];

  string loaded_path = "";
  int    loaded = 0;
  real   numbers [TABLE_POINTS];

  localparam int NAMES = 61;            // names that the model reads; the file may hold more
  localparam int EDGE_POINTS = 1025;    // a normal edge tabulated from -8 to +8 widths
  localparam real EDGE_STEP = 1.0 / 64.0;

  // A window's pad is sampled from EDGE_WIDTHS opening widths before its opening edge to as many closing
  // widths after its closing edge, every SAMPLE_PS or every edge width where an edge is narrower, but no
  // closer than 1 ps. On the lanes' patterns at tt, 6 ps samples read every window within 0.48 mV (short)
  // and 0.13 mV (long) of 1 ps samples, and 8 ps within 2.3 mV.
  localparam real SAMPLE_PS = 6.0;
  localparam int  SAMPLES = 256;
  localparam real EDGE_WIDTHS = 3.0;

  real edge_below [EDGE_POINTS];
  real edge_bell [EDGE_POINTS];
  real sample_step [2];
  real opening_below [2][SAMPLES];
  real opening_bell [2][SAMPLES];
  real transfer_rise [2][4][LIST_POINTS];
  real transfer_scale [2];

  // Reading: each name the model needs must be there, once
  task automatic load(input string path);
    int file;
    int count;
    int status;
    int found;
    string name;
    string first;
    real value;

    if (loaded != 0) begin
      if (path != loaded_path) $fatal(1, "model parameters: %0s read after %0s", path, loaded_path);
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %0s", path);
    status = $fgets(first, file);
    if (status == 0 || first.substr(0, 0) != "#") $fatal(1, "model parameters: %0s does not begin with its comment line", path);
    found = 0;
    while ($fscanf(file, "%s %d", name, count) == 2) begin
      if (count < 1 || count > TABLE_POINTS) $fatal(1, "model parameters: %0s has %0d numbers", name, count);
      for (int i = 0; i < count; i++) begin
        status = $fscanf(file, "%g", value);
        if (status != 1) $fatal(1, "model parameters: %0s ends after %0d of %0d numbers", name, i, count);
        numbers[i] = value;
      end
      found += store(name, count);
    end
    $fclose(file);
    if (found != NAMES) $fatal(1, "model parameters: %0s holds %0d of the %0d names the model reads", path, found, NAMES);
    check_trim(path);
    for (int mode = 0; mode < 2; mode++)
      if (transfer_outputs[mode] != 4 * transfer_count[mode] || transfer_count[mode] > LIST_POINTS)
        $fatal(1, "model parameters: %0s gives %0d transfer outputs for four slicers on %0d inputs", path,
               transfer_outputs[mode], transfer_count[mode]);
    tabulate();
    loaded_path = path;
    loaded = 1;
  endtask

  // The normal edge and each transfer piece's slope, worked out once after the file is read
  task automatic tabulate();
    for (int i = 0; i < EDGE_POINTS; i++) begin
      real x;
      real z;
      real t;
      real tail;
      x = -8.0 + i * EDGE_STEP;
      edge_bell[i] = 0.3989422804014327 * $exp(-0.5 * x * x);
      // error function's rational fit (Abramowitz and Stegun 7.1.26, good to 1e-7), as neither simulator
      // offers erf
      z = (x < 0.0 ? -x : x) / 1.4142135623730951;
      t = 1.0 / (1.0 + 0.3275911 * z);
      tail = 0.5 * t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
             * $exp(-z * z);
      edge_below[i] = x < 0.0 ? tail : 1.0 - tail;
    end
    for (int mode = 0; mode < 2; mode++) begin
      sample_step[mode] = SAMPLE_PS;
      if (aperture_fit[mode][1] < sample_step[mode]) sample_step[mode] = aperture_fit[mode][1];
      if (aperture_fit[mode][3] < sample_step[mode]) sample_step[mode] = aperture_fit[mode][3];
      if (sample_step[mode] < 1.0) sample_step[mode] = 1.0;
      for (int i = 0; i < SAMPLES; i++) begin
        real below;
        real bell;
        normal_edge(-EDGE_WIDTHS + (i + 0.5) * sample_step[mode] / aperture_fit[mode][1], below, bell);
        opening_below[mode][i] = below;
        opening_bell[mode][i] = bell;
      end
      transfer_scale[mode] = (transfer_count[mode] - 1) /
                             (transfer_input[mode][transfer_count[mode] - 1] - transfer_input[mode][0]);
      for (int k = 0; k < 4; k++)
        for (int i = 0; i < transfer_count[mode] - 1; i++)
          transfer_rise[mode][k][i] = (transfer_output[mode][k][i + 1] - transfer_output[mode][k][i]) /
                                      (transfer_input[mode][i + 1] - transfer_input[mode][i]);
    end
  endtask

  // Each side's trim table must reach from magnitude 0 to 31, in rising order.
  task automatic check_trim(input string path);
    for (int mode = 0; mode < 2; mode++) begin
      for (int side = 0; side < 2; side++) begin
        int lowest;
        int highest;
        lowest = 32;
        highest = -1;
        for (int i = 0; i < trim_count[mode]; i++) begin
          if (i > 0 && trim_code[mode][i] <= trim_code[mode][i - 1])
            $fatal(1, "model parameters: %0s lists its trim codes out of order", path);
          if (trim_code[mode][i] / 32 == side) begin
            if (trim_code[mode][i] % 32 < lowest) lowest = trim_code[mode][i] % 32;
            if (trim_code[mode][i] % 32 > highest) highest = trim_code[mode][i] % 32;
          end
        end
        if (lowest != 0 || highest != 31)
          $fatal(1, "model parameters: %0s measures the trim's side %0d from magnitude %0d to %0d, not 0 to 31",
                 path, side, lowest, highest);
      end
    end
  endtask

  function automatic int store(input string name, input int count);
    if (name == "ui") ui = 1e12 * numbers[0];
    else if (name == "grid") grid = 1e12 * numbers[0];
    else if (name == "tau_first") tau_first = 1e12 * numbers[0];
    else if (name == "decision_delay") decision_delay = 1e12 * numbers[0];
    else if (name == "swing") for (int m = 0; m < 2; m++) swing[m] = int'(numbers[m]);
    else if (name == "divider") for (int k = 0; k < 4; k++) divider[k] = 1e12 * numbers[k];
    else if (name == "phase_sense") for (int k = 0; k < 4; k++) phase_sense[k] = numbers[k] > 0.5 ? RISE : FALL;
    else if (name == "line_rise_code") store_codes(RISE, count);
    else if (name == "line_fall_code") store_codes(FALL, count);
    else if (name == "line_rise_delay") for (int i = 0; i < count; i++) line_delay[RISE][i] = 1e12 * numbers[i];
    else if (name == "line_fall_delay") for (int i = 0; i < count; i++) line_delay[FALL][i] = 1e12 * numbers[i];
    else if (name.len() > 5 && name.substr(0, 4) == "long_") return store_mode(LONG, name.substr(5, name.len() - 1), count);
    else if (name.len() > 6 && name.substr(0, 5) == "short_") return store_mode(SHORT, name.substr(6, name.len() - 1), count);
    else return 0;
    return 1;
  endfunction

  function automatic void store_codes(input int sense, input int count);
    line_count[sense] = count;
    for (int i = 0; i < count; i++) line_code[sense][i] = int'(numbers[i]);
  endfunction

  function automatic int table_start(input int mode, input int line, input int sense, input int boundary);
    return (((mode * 2 + line) * 2 + sense) * 2 + boundary) * TABLE_POINTS;
  endfunction

  function automatic string table_name(input int line, input int sense, input int boundary);
    string name;
    name = line == VICTIM ? "victim_" : "fext_";
    name = {name, sense == RISE ? "rise_" : "fall_"};
    return {name, boundary == OPENING ? "open" : "close"};
  endfunction

  function automatic int store_mode(input int mode, input string name, input int count);
    if (name == "vref") vref[mode] = numbers[0];
    else if (name == "low") low[mode] = numbers[0];
    else if (name == "high") high[mode] = numbers[0];
    else if (name == "gain") gain[mode] = numbers[0];
    else if (name == "threshold") for (int k = 0; k < 4; k++) threshold[mode][k] = numbers[k];
    else if (name == "cal_difference") for (int k = 0; k < 4; k++) cal_difference[mode][k] = numbers[k];
    else if (name == "aperture_density") density[mode] = 1e-12 * numbers[0];
    else if (name == "aperture_fit") for (int i = 0; i < 4; i++) aperture_fit[mode][i] = 1e12 * numbers[i];
    else if (name == "victim_rise_pad" || name == "victim_fall_pad") begin
      wave_count = count;
      for (int i = 0; i < count; i++)
        pad_wave[(mode * 2 + (name == "victim_rise_pad" ? RISE : FALL)) * TABLE_POINTS + i] = numbers[i];
    end
    else if (name == "receiver") for (int s = 0; s < 2; s++) receiver[mode][s] = 1e12 * numbers[s];
    else if (name == "clock_delay") for (int k = 0; k < 4; k++) clock_delay[mode][k] = 1e12 * numbers[k];
    else if (name == "transfer_input") begin
      transfer_count[mode] = count;
      for (int i = 0; i < count; i++) transfer_input[mode][i] = numbers[i];
    end
    else if (name == "transfer_output") begin
      // one curve a slicer, each on the inputs' grid
      if (count % 4 != 0 || count > 4 * LIST_POINTS) $fatal(1, "model parameters: %0d transfer outputs", count);
      transfer_outputs[mode] = count;
      for (int i = 0; i < count; i++) transfer_output[mode][i / (count / 4)][i % (count / 4)] = numbers[i];
    end
    else if (name == "trim_code") begin
      trim_count[mode] = count;
      for (int i = 0; i < count; i++) trim_code[mode][i] = int'(numbers[i]);
    end
    else if (name == "trim_output") for (int i = 0; i < count; i++) trim_output[mode][i] = numbers[i];
    else if (name == "trim_ratio") for (int i = 0; i < count; i++) trim_ratio[mode][i] = numbers[i];
    else begin
      int matched;
      matched = -1;
      for (int index = 0; index < 8; index++)
        if (name == table_name(index / 4, (index / 2) % 2, index % 2)) matched = index;
      if (matched < 0) return 0;
      table_count = count;
      for (int i = 0; i < count; i++)
        pad_table[table_start(mode, matched / 4, (matched / 2) % 2, matched % 2) + i] = numbers[i];
    end
    return 1;
  endfunction

  // Lookups

  // Windowed pad table at tau ps after a launch, linear between points and held after the end, where
  // every transition has settled; slope is its change per ps there.
  task automatic pad_value(input int mode, input int line, input int sense, input int boundary, input real tau,
                           output real value, output real slope);
    real position;
    int start;
    int index;
    start = table_start(mode, line, sense, boundary);
    position = (tau - tau_first) / grid;
    if (position < 0.0) $fatal(1, "model parameters: a window edge %0.3f ps after a launch lies before the tables", tau);
    index = int'($floor(position));
    if (index >= table_count - 1) begin
      slope = 0.0;
      value = pad_table[start + table_count - 1];
    end else begin
      slope = (pad_table[start + index + 1] - pad_table[start + index]) / grid;
      value = pad_table[start + index] + (position - index) * grid * slope;
    end
  endtask

  // Unsettled pad tau ps after a line's own launch, linear between points. Before the table's start the
  // transition has not reached the pad, so its first value (the whole step still to come) holds there, as
  // a bench's skew can put a window well ahead of a launch. After the end it holds its last value, zero.
  function automatic real pad_remainder(input int mode, input int sense, input real tau);
    real position;
    int start;
    int index;
    start = (mode * 2 + sense) * TABLE_POINTS;
    position = (tau - tau_first) / grid;
    if (position <= 0.0) return pad_wave[start];
    index = int'($floor(position));
    if (index >= wave_count - 1) return pad_wave[start + wave_count - 1];
    return pad_wave[start + index] + (position - index) * (pad_wave[start + index + 1] - pad_wave[start + index]);
  endfunction

  // Normal distribution up to x and its density there, from the table
  task automatic normal_edge(input real x, output real below, output real density_at);
    real position;
    int index;
    position = (x + 8.0) / EDGE_STEP;
    if (position <= 0.0 || position >= EDGE_POINTS - 1) begin
      below = position <= 0.0 ? 0.0 : 1.0;
      density_at = 0.0;
      return;
    end
    index = int'($floor(position));
    position -= index;
    below = edge_below[index] + position * (edge_below[index + 1] - edge_below[index]);
    density_at = edge_bell[index] + position * (edge_bell[index + 1] - edge_bell[index]);
  endtask

  // Large-signal transfer of one slicer: window-end difference against a held input, linear between the
  // measured inputs and held, with no slope, beyond them. transfer_piece gives the piece that holds x, -1
  // below the inputs and the last index above them.
  function automatic int transfer_piece(input int mode, input real x);
    int last;
    int i;
    last = transfer_count[mode] - 1;
    if (x <= transfer_input[mode][0]) return -1;
    if (x >= transfer_input[mode][last]) return last;

    // start where an even grid would put x, then step to the piece that holds it
    i = int'($floor((x - transfer_input[mode][0]) * transfer_scale[mode]));
    if (i > last - 1) i = last - 1;
    if (i < 0) i = 0;
    while (i > 0 && x < transfer_input[mode][i]) i--;
    while (i < last - 1 && x >= transfer_input[mode][i + 1]) i++;
    return i;
  endfunction

  function automatic real piece_slope(input int mode, input int slicer, input int i);
    if (i < 0 || i >= transfer_count[mode] - 1) return 0.0;
    return transfer_rise[mode][slicer][i];
  endfunction

  function automatic real piece_value(input int mode, input int slicer, input int i, input real x);
    if (i < 0) return transfer_output[mode][slicer][0];
    if (i >= transfer_count[mode] - 1) return transfer_output[mode][slicer][transfer_count[mode] - 1];
    return transfer_output[mode][slicer][i] + (x - transfer_input[mode][i]) * piece_slope(mode, slicer, i);
  endfunction

  function automatic real transfer(input int mode, input int slicer, input real x);
    return piece_value(mode, slicer, transfer_piece(mode, x), x);
  endfunction

  task automatic transfer_slope(input int mode, input int slicer, input real x, output real value, output real slope);
    int i;
    i = transfer_piece(mode, x);
    value = piece_value(mode, slicer, i, x);
    slope = piece_slope(mode, slicer, i);
  endtask

  // The input at which a slicer's transfer gives a difference, found on the same straight pieces.
  function automatic real input_balance(input int mode, input int slicer, input real difference);
    int last;
    last = transfer_count[mode] - 1;
    if (difference <= transfer_output[mode][slicer][0]) return transfer_input[mode][0];
    if (difference >= transfer_output[mode][slicer][last]) return transfer_input[mode][last];
    for (int i = 0; i < last; i++)
      if (difference < transfer_output[mode][slicer][i + 1])
        return transfer_input[mode][i] + (difference - transfer_output[mode][slicer][i]) *
               (transfer_input[mode][i + 1] - transfer_input[mode][i]) /
               (transfer_output[mode][slicer][i + 1] - transfer_output[mode][slicer][i]);
    return transfer_input[mode][last];
  endfunction

  // Trim: bit 5 is the side and bits 4:0 the magnitude, and magnitude 0 of either side is no trim. Between
  // the measured codes of a side the shift and the gain ratio are interpolated in magnitude.
  function automatic real trim_value(input int mode, input logic [5:0] code, input bit ratio);
    real below_magnitude;
    real below_value;
    real magnitude;
    real here;
    real value;
    int  found;
    magnitude = real'(code[4:0]);
    found = 0;
    for (int i = 0; i < trim_count[mode]; i++) begin
      if (trim_code[mode][i] / 32 == int'(code[5])) begin
        here = real'(trim_code[mode][i] % 32);
        value = ratio ? trim_ratio[mode][i] : trim_output[mode][i];
        if (here == magnitude) return value;
        if (here > magnitude && found != 0)
          return below_value + (magnitude - below_magnitude) * (value - below_value) / (here - below_magnitude);
        below_magnitude = here;
        below_value = value;
        found = 1;
      end
    end
    $fatal(1, "model parameters: trim code %0d lies outside the measured codes of its side", code);
    return 0.0;
  endfunction

  // Delay of the line at a code, interpolated between the measured codes of that edge.
  function automatic real line_value(input int sense, input int code);
    int last;
    last = line_count[sense] - 1;
    if (code <= line_code[sense][0]) return line_delay[sense][0];
    for (int i = 0; i < last; i++)
      if (code <= line_code[sense][i + 1])
        return line_delay[sense][i] + real'(code - line_code[sense][i]) *
               (line_delay[sense][i + 1] - line_delay[sense][i]) / real'(line_code[sense][i + 1] - line_code[sense][i]);
    return line_delay[sense][last];
  endfunction

endpackage
