// A behavioural stand-in of die_analog for the logic bench only, with its ports and no physics. The
// eye of each bit is open over a band of window positions around the bit's centre and closed
// elsewhere, every slicer has an offset in trim steps, and the dividers restart after rx_reset at set
// phases.
`timescale 1ps / 1fs

module die_analog #(
  parameter string PARAMS = "params.txt",
  parameter int BITS = 16
) (
  input  logic                tx_clk2g,
  input  logic [BITS*8-1:0]   tx_d8,
  input  logic [3:0]          tx_swing,
  input  logic                mode_long,
  output logic [BITS:0]       tx_line,
  input  logic [BITS:0]       rx_line,
  input  logic [3:0]          far_swing,
  input  logic [BITS*24-1:0]  rx_trim,
  input  logic                rx_cal,
  input  logic [BITS*7-1:0]   rx_delay,
  input  logic                rx_reset,
  output logic [BITS*8-1:0]   rx_d8,
  output logic [BITS-1:0]     rx_clk2g,
  output logic [BITS-1:0]     rx_word_clk
);

  localparam real UI = 62.5;
  localparam real HALF_CYCLE = 250.0;
  localparam int SLOTS = 64;

  // settings, read from PARAMS as lines of "name index value"
  real launch_ps = 20.0;
  real clock_start_ns = 0.0;
  int  clock_absent = 0;
  real step_ps = 1.5;
  real skew_ps = 10.0;
  real open_long_ps = 14.0;
  real open_short_ps = 18.0;
  real latency_ps = 500.0;
  real restart_ps = 300.0;
  real word_delay_ps = 20.0;
  real cal_noise = 0.3;
  real residual_limit = 20.0;
  int  restart_after_reset = 1;
  int  seed = 1;
  real bit_skew_ps [BITS];
  int  byte_phase [BITS];
  int  word_phase [BITS];
  real offset [BITS*4];

  // faults the bench can set while running
  logic [BITS-1:0] stop_word_clock = '0;
  logic [BITS-1:0] scramble = '0;

  initial begin
    int     file;
    int     fields;
    int     index;
    real    value;
    reg [8*32-1:0] name;

    for (int b = 0; b < BITS; b++) begin
      bit_skew_ps[b] = 0.0;
      byte_phase[b] = 0;
      word_phase[b] = 0;
    end
    for (int s = 0; s < BITS*4; s++) offset[s] = 0.0;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "die_analog stand-in: cannot open %0s", PARAMS);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %f\n", name, index, value);
      if (fields == 3) begin
        case (name)
          "launch_ps": launch_ps = value;
          "clock_start_ns": clock_start_ns = value;
          "clock_absent": clock_absent = int'(value);
          "step_ps": step_ps = value;
          "skew_ps": skew_ps = value;
          "open_long_ps": open_long_ps = value;
          "open_short_ps": open_short_ps = value;
          "latency_ps": latency_ps = value;
          "restart_ps": restart_ps = value;
          "word_delay_ps": word_delay_ps = value;
          "cal_noise": cal_noise = value;
          "residual_limit": residual_limit = value;
          "restart_after_reset": restart_after_reset = int'(value);
          "seed": seed = int'(value);
          "bit_skew_ps": bit_skew_ps[index] = value;
          "byte_phase": byte_phase[index] = int'(value);
          "word_phase": word_phase[index] = int'(value);
          "offset": offset[index] = value;
          default: $fatal(1, "die_analog stand-in: unknown setting %0s in %0s", name, PARAMS);
        endcase
      end else if (fields > 0) begin
        $fatal(1, "die_analog stand-in: unreadable line in %0s", PARAMS);
      end
    end
    $fclose(file);
  end

  // pseudo-random bits and noise
  logic [31:0] random_state = 32'h1234_5678;

  initial begin
    #0.001;
    random_state = 32'h1234_5678 ^ 32'(seed);
  end

  function automatic logic [31:0] next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic real trim_shift(input logic [5:0] code);
    return code[5] ? -real'(code[4:0]) : real'(code[4:0]);
  endfunction

  // window centre of a bit against its data bit, in ps from the bit's start
  function automatic real window_position(input int b, input logic [6:0] code);
    return skew_ps + bit_skew_ps[b] + real'(code) * step_ps;
  endfunction

  function automatic logic window_open(input int b, input logic [6:0] code, input logic long_mode);
    real position;
    real fraction;
    position = window_position(b, code);
    fraction = position - UI * $floor(position / UI);
    return (fraction - UI / 2.0 <= (long_mode ? open_long_ps : open_short_ps))
           && (UI / 2.0 - fraction <= (long_mode ? open_long_ps : open_short_ps));
  endfunction

  // Each byte leaves launch_ps after its edge, bit 0 first, beside the 1010 clock copy.
  logic [BITS*8-1:0] tx_byte;
  logic              clock_running;

  always @(posedge tx_clk2g) tx_byte <= tx_d8;

  initial begin
    tx_line = '0;
    clock_running = 1'b0;
    @(posedge tx_clk2g);
    #(launch_ps);
    forever begin
      for (int i = 0; i < 8; i++) begin
        if (clock_absent == 0 && $realtime >= clock_start_ns * 1000.0)
          clock_running = 1'b1;
        for (int b = 0; b < BITS; b++) tx_line[b] = tx_byte[b*8 + i];
        tx_line[BITS] = clock_running && (i % 2 == 0);
        #(UI);
      end
    end
  end

  // The bit of each forwarded-clock UI is taken half a UI after its clock edge.
  logic [BITS-1:0] slot_bits [SLOTS];
  longint          slot_count = 0;
  logic            clock_seen = 1'b0;
  real             reference = 0.0;

  initial begin
    forever begin
      @(rx_line[BITS]);
      if (clock_seen || rx_line[BITS] === 1'b1) begin
        if (!clock_seen) begin
          clock_seen = 1'b1;
          reference = $realtime;
        end
        #(UI / 2.0);
        slot_bits[slot_count % SLOTS] = rx_line[BITS-1:0];
        slot_count++;
      end
    end
  end

  // one decision of slicer k of bit b for the UI slot given
  function automatic logic decide(input int b, input longint slot);
    int         k;
    logic [5:0] code;
    logic [6:0] delay;
    real        position;
    longint     source;
    real        residual;

    k = int'(slot % 4);
    code = rx_trim[(b*4 + k)*6 +: 6];
    if (code[5]) code[4:0] = ~code[4:0];
    residual = offset[b*4 + k] - trim_shift(code);
    if (rx_cal) begin
      return residual + cal_noise * (real'(next_random() % 2001) / 1000.0 - 1.0) > 0.0;
    end

    delay = rx_delay[b*7 +: 7];
    position = window_position(b, delay);
    source = slot + longint'($floor(position / UI));
    if (source >= slot_count || source < slot_count - SLOTS)
      $fatal(1, "die_analog stand-in: bit %0d asked for UI %0d, %0d recorded", b, source, slot_count);
    if (window_open(b, delay, mode_long) && !scramble[b]
        && residual <= residual_limit && residual >= -residual_limit)
      return slot_bits[source % SLOTS][b];
    return next_random() % 2 == 1;
  endfunction

  // The 2 GHz clock of a bit's byte j rises latency_ps after the byte's last window.
  logic dividers_stuck = 1'b0;

  always @(posedge rx_reset) begin
    if (restart_after_reset == 0) dividers_stuck = 1'b1;
  end

  for (genvar b = 0; b < BITS; b++) begin : divider
    initial begin
      longint byte_number;
      real    edge_time;
      rx_clk2g[b] = 1'b0;
      rx_word_clk[b] = 1'b0;
      rx_d8[b*8 +: 8] = '0;

      forever begin
        wait (clock_seen && !rx_reset && !stop_word_clock[b] && !dividers_stuck);

        // first byte whose edge is far enough ahead to restart on
        byte_number = longint'($floor(($realtime + restart_ps - reference - latency_ps) / (8.0 * UI)));
        if (byte_number < 1) byte_number = 1;

        while (!rx_reset && !stop_word_clock[b] && !dividers_stuck) begin
          edge_time = reference + (real'(8 * byte_number + 4 * byte_phase[b] + 8)) * UI
                      + real'(rx_delay[b*7 +: 7]) * step_ps + latency_ps;
          if (edge_time - HALF_CYCLE > $realtime) #(edge_time - HALF_CYCLE - $realtime);
          rx_clk2g[b] = 1'b0;
          for (int i = 0; i < 8; i++)
            rx_d8[b*8 + i] = decide(b, 8 * byte_number + 4 * byte_phase[b] + i);

          if (edge_time > $realtime) #(edge_time - $realtime);
          else #(1.0);
          rx_clk2g[b] = 1'b1;

          #(word_delay_ps);
          rx_word_clk[b] = ((byte_number - longint'(word_phase[b])) % 4 + 4) % 4 < 2;
          byte_number++;
        end

        rx_clk2g[b] = 1'b0;
        rx_word_clk[b] = 1'b0;
      end
    end
  end

endmodule
