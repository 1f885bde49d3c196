// The 8:32 deserialiser of one bit keeps the last 64 received bits on rx_clk2g and cuts a word out of
// them at the slip position, so a slip of s moves the word boundary s bits earlier. The word is cut on
// the 2 GHz edge after rx_word_clk is first seen high, which leaves at least one 2 GHz cycle to either
// edge of the word clock, and the word clock then takes it over. A new slip comes from the control
// clock as a value and a toggle, and the value is taken when the synchronised toggle changes.
`timescale 1ns / 1ps

module rx_deserialiser (
  input  logic        rst_n,
  input  logic        rx_clk2g,
  input  logic        rx_word_clk,
  input  logic [7:0]  rx_d8,
  input  logic [4:0]  slip,
  input  logic        slip_toggle,
  output logic [31:0] word
);

  logic        fast_rst_n;
  logic        word_rst_n;
  logic [63:0] history;
  logic [1:0]  word_clock_seen;
  logic [2:0]  slip_seen;
  logic [4:0]  slip_in_use;
  logic [31:0] cut;

  reset_synchroniser fast_reset (.clk(rx_clk2g), .rst_n_in(rst_n), .rst_n_out(fast_rst_n));
  reset_synchroniser word_reset (.clk(rx_word_clk), .rst_n_in(rst_n), .rst_n_out(word_rst_n));

  // 2 GHz side, newest byte on top
  always_ff @(posedge rx_clk2g or negedge fast_rst_n) begin
    if (!fast_rst_n) begin
      history <= '0;
      word_clock_seen <= '0;
      slip_seen <= '0;
      slip_in_use <= '0;
      cut <= '0;
    end else begin
      history <= {rx_d8, history[63:8]};
      word_clock_seen <= {word_clock_seen[0], rx_word_clk};
      slip_seen <= {slip_seen[1:0], slip_toggle};

      if (slip_seen[2] != slip_seen[1])
        slip_in_use <= slip;

      if (word_clock_seen[0] && !word_clock_seen[1])
        cut <= history[6'd32 - 6'(slip_in_use) +: 32];
    end
  end

  // word clock side
  always_ff @(posedge rx_word_clk or negedge word_rst_n) begin
    if (!word_rst_n)
      word <= '0;
    else
      word <= cut;
  end

endmodule
