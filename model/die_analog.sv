// Analog of one die in real numbers: sixteen TX lines and the forwarded clock, and sixteen receive bits on
// the far die's lines. The lines lie across the slice as bits 0 to 7, the clock, bits 8 to 15, so each
// bit's neighbours are the lines beside it there. Parameters come from PARAMS, or from +model_params= when
// the run gives it; SETTINGS, when given, holds bench settings as "name index value" lines (restart,
// offset, skew, clock_start, clock_absent).
`timescale 1ps / 1fs

module die_analog #(
  parameter string PARAMS = "params.txt",
  parameter string SETTINGS = "",
  parameter int    BITS = 16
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
  import model_parameters::*;

  // bench settings
  int   restart [BITS];
  real  skew [BITS];
  real  extra_offset [BITS*4];
  real  clock_start = 0.0;
  int   clock_absent = 0;
  logic clock_present = 1'b0;

  initial begin
    string path;
    for (int b = 0; b < BITS; b++) begin
      restart[b] = 0;
      skew[b] = 0.0;
    end
    for (int s = 0; s < BITS * 4; s++) extra_offset[s] = 0.0;
    path = PARAMS;
    if ($value$plusargs("model_params=%s", path)) ;
    load(path);
    if (SETTINGS != "") read_settings(SETTINGS);
    if (clock_absent == 0) begin
      #(clock_start);
      clock_present = 1'b1;
    end
  end

  task automatic read_settings(input string path);
    int file;
    int index;
    real value;
    string name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "die_analog: cannot open the settings %0s", path);
    while ($fscanf(file, "%s %d %g", name, index, value) == 3) begin
      if (name == "restart" && index >= 0 && index < BITS) restart[index] = int'(value);
      else if (name == "skew" && index >= 0 && index < BITS) skew[index] = 1e12 * value;
      else if (name == "offset" && index >= 0 && index < BITS * 4) extra_offset[index] = value;
      else if (name == "clock_start") clock_start = 1e12 * value;
      else if (name == "clock_absent") clock_absent = int'(value);
      else $fatal(1, "die_analog: %0s sets %0s %0d, which the model does not have", path, name, index);
    end
    $fclose(file);
  endtask

  // The pad tables hold the mode's register default swing only.
  always @(far_swing or tx_swing or mode_long or loaded) begin
    if (loaded != 0 && !$isunknown({far_swing, tx_swing, mode_long}) && far_swing != 4'd0 && tx_swing != 4'd0) begin
      if (int'(far_swing) != swing[mode_long ? LONG : SHORT] || int'(tx_swing) != swing[mode_long ? LONG : SHORT])
        $warning("die_analog: swing codes %0d sent and %0d received, but the %0s trace was characterised at %0d",
                 tx_swing, far_swing, mode_long ? "long" : "short", swing[mode_long ? LONG : SHORT]);
    end
  end

  // Transmit
  for (genvar b = 0; b < BITS; b++) begin : transmit
    model_serialiser serialiser (.clk2g(tx_clk2g), .d8(tx_d8[b * 8 +: 8]), .line(tx_line[b]));
  end
  model_serialiser forwarded (.clk2g(tx_clk2g), .d8(8'b0101_0101), .line(tx_line[BITS]));

  // Receive
  logic ck8;
  logic [BITS+2:0] across;       // the far die's lines in their order across the slice, quiet at both ends

  model_clock_receiver clock_receiver (.line(rx_line[BITS]), .mode_long, .present(clock_present), .ck8);

  assign across[0] = 1'b0;
  assign across[BITS+2] = 1'b0;
  for (genvar p = 0; p <= BITS; p++) begin : order
    if (p < BITS / 2) begin : lower
      assign across[p + 1] = rx_line[p];
    end else if (p == BITS / 2) begin : clock
      assign across[p + 1] = rx_line[BITS];
    end else begin : upper
      assign across[p + 1] = rx_line[p - 1];
    end
  end

  for (genvar b = 0; b < BITS; b++) begin : receive
    localparam int POSITION = b < BITS / 2 ? b + 1 : b + 2;
    real difference [4];
    logic [3:0] decided;
    model_rx_bit bit_slice (
      .line(across[POSITION]), .left(across[POSITION - 1]), .right(across[POSITION + 1]), .ck8, .mode_long,
      .cal(rx_cal), .reset(rx_reset), .trim(rx_trim[b * 24 +: 24]), .code(rx_delay[b * 7 +: 7]),
      .restart(restart[b]), .skew(skew[b]),
      .offset0(extra_offset[b * 4]), .offset1(extra_offset[b * 4 + 1]), .offset2(extra_offset[b * 4 + 2]),
      .offset3(extra_offset[b * 4 + 3]),
      .d8(rx_d8[b * 8 +: 8]), .c2(rx_clk2g[b]), .word_clk(rx_word_clk[b]),
      .difference0(difference[0]), .difference1(difference[1]), .difference2(difference[2]),
      .difference3(difference[3]), .decided
    );
  end

endmodule
