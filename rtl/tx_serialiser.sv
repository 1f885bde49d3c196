// The 32:8 serialiser moves each bit's control-clock word onto tx_clk2g, a byte a cycle, byte 0
// first. The control clock is tx_clk2g divided by four, so a toggle from the control side marks the
// word's arrival, and the word is loaded on the second 2 GHz edge after the toggle changes. The
// word is then 1 ns old and will not change for another 1 ns.
`timescale 1ns / 1ps

module tx_serialiser #(
  parameter int BITS = 16
) (
  input  logic                ctl_clk,
  input  logic                ctl_rst_n,
  input  logic [BITS*32-1:0]  word,
  input  logic                tx_clk2g,
  output logic [BITS*8-1:0]   tx_d8
);

  logic word_toggle;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= !word_toggle;
  end

  // 2 GHz side
  logic               tx_rst_n;
  logic [1:0]         toggle_seen;
  logic [1:0]         byte_index;
  logic [BITS*32-1:0] held;

  reset_synchroniser tx_reset (.clk(tx_clk2g), .rst_n_in(ctl_rst_n), .rst_n_out(tx_rst_n));

  always_ff @(posedge tx_clk2g or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      toggle_seen <= '0;
      byte_index <= '0;
      held <= '0;
      tx_d8 <= '0;
    end else begin
      toggle_seen <= {toggle_seen[0], word_toggle};

      if (toggle_seen[1] != toggle_seen[0]) begin
        held <= word;
        byte_index <= 2'd1;
        for (int b = 0; b < BITS; b++)
          tx_d8[b*8 +: 8] <= word[b*32 +: 8];
      end else begin
        byte_index <= byte_index + 2'd1;
        for (int b = 0; b < BITS; b++)
          tx_d8[b*8 +: 8] <= held[b*32 + 8*byte_index +: 8];
      end
    end
  end

endmodule
