// Two dies on one placement: each die's logic and analog model, TX lines of each die to the RX of the
// other, and the bring-up handshake between the sequencers. The bench gives each die its clocks, power-on
// reset, register port and user words; SETTINGS_A and SETTINGS_B hold each die's bench settings.
`timescale 1ps / 1fs

module trolleylink_link #(
  parameter string PARAMS = "params.txt",
  parameter string SETTINGS_A = "",
  parameter string SETTINGS_B = "",
  parameter int    BITS = 16
) (
  input  logic [1:0]             ctl_clk,
  input  logic [1:0]             por_n,
  input  logic [1:0]             tx_clk2g,
  input  logic [1:0]             reg_write,
  input  logic [15:0]            reg_addr,
  input  logic [63:0]            reg_wdata,
  output logic [63:0]            reg_rdata,
  input  logic [2*BITS*32-1:0]   tx_word,
  output logic [2*BITS*32-1:0]   rx_word,
  output logic [1:0]             rx_word_valid,
  output logic [1:0]             mode_long
);

  logic [1:0][BITS:0] line;
  logic [1:0][3:0]    link;
  logic [1:0][3:0]    swing;

  for (genvar die = 0; die < 2; die++) begin : side
    logic [BITS*8-1:0]  tx_d8;
    logic [BITS*8-1:0]  rx_d8;
    logic [BITS-1:0]    rx_clk2g;
    logic [BITS-1:0]    rx_word_clk;
    logic [BITS*24-1:0] rx_trim;
    logic               rx_cal;
    logic [BITS*7-1:0]  rx_delay;
    logic               rx_reset;

    trolleylink_logic #(.BITS(BITS)) logic_die (
      .ctl_clk(ctl_clk[die]), .por_n(por_n[die]), .tx_clk2g(tx_clk2g[die]), .tx_d8, .tx_swing(swing[die]),
      .mode_long(mode_long[die]), .rx_d8, .rx_clk2g, .rx_word_clk, .rx_trim, .rx_cal, .rx_delay, .rx_reset,
      .reg_write(reg_write[die]), .reg_addr(reg_addr[die * 8 +: 8]), .reg_wdata(reg_wdata[die * 32 +: 32]),
      .reg_rdata(reg_rdata[die * 32 +: 32]), .link_out(link[die]), .link_in(link[1 - die]),
      .tx_word(tx_word[die * BITS * 32 +: BITS * 32]), .rx_word(rx_word[die * BITS * 32 +: BITS * 32]),
      .rx_word_valid(rx_word_valid[die])
    );

    die_analog #(.PARAMS(PARAMS), .SETTINGS(die == 0 ? SETTINGS_A : SETTINGS_B), .BITS(BITS)) analog (
      .tx_clk2g(tx_clk2g[die]), .tx_d8, .tx_swing(swing[die]), .mode_long(mode_long[die]), .tx_line(line[die]),
      .rx_line(line[1 - die]), .far_swing(swing[1 - die]), .rx_trim, .rx_cal, .rx_delay, .rx_reset, .rx_d8,
      .rx_clk2g, .rx_word_clk
    );
  end

endmodule
