// Parameters of the slice's real-number model, read from the file that characterise.py writes at a corner.
// Times are held in ps and voltages in V.
`timescale 1ps / 1fs

package model_parameters;

  localparam int TABLE_POINTS = 4096;
  localparam int LIST_POINTS = 32;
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

  real vref [2];
  real low [2];
  real high [2];
  real receiver [2][2];
  real clock_delay [2][4];
  real gain [2];
  real threshold [2][4];
  real cal_difference [2][4];
  real density [2];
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

  localparam int NAMES = 55;            // names that the model reads; the file may hold more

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
    loaded_path = path;
    loaded = 1;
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

  // Large-signal transfer of one slicer: window-end difference against the aperture-weighted input, held at
  // its ends.
  function automatic real transfer(input int mode, input int slicer, input real x);
    int last;
    last = transfer_count[mode] - 1;
    if (x <= transfer_input[mode][0]) return transfer_output[mode][slicer][0];
    if (x >= transfer_input[mode][last]) return transfer_output[mode][slicer][last];
    for (int i = 0; i < last; i++)
      if (x < transfer_input[mode][i + 1])
        return transfer_output[mode][slicer][i] + (x - transfer_input[mode][i]) *
               (transfer_output[mode][slicer][i + 1] - transfer_output[mode][slicer][i]) /
               (transfer_input[mode][i + 1] - transfer_input[mode][i]);
    return transfer_output[mode][slicer][last];
  endfunction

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

  // A slicer's trim code from its cell's pins, which carry the magnitude inverted while the side bit is set.
  function automatic logic [5:0] trim_of_pins(input logic [5:0] pins);
    return {pins[5], pins[4:0] ^ {5{pins[5]}}};
  endfunction

  // Trim: bit 5 is the side and bits 4:0 the magnitude, and magnitude 0 is half a step on its side. Between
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
