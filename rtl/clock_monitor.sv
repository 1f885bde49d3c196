// The clock monitor counts word-clock edges of every bit on the control clock. Each bit's word
// clock drives a toggle flop, whose output is synchronised into the control clock and its changes
// counted up to a saturation. present is asserted while every bit has counted at least EDGES.
`timescale 1ns / 1ps

module clock_monitor #(
  parameter int BITS = 16,
  parameter int EDGES = 3
) (
  input  logic            ctl_clk,
  input  logic            rst_n,
  input  logic [BITS-1:0] rx_word_clk,
  input  logic            clear,
  output logic            present
);

  logic [BITS-1:0]   toggle;
  logic [BITS-1:0]   toggle_seen;
  logic [BITS-1:0]   toggle_last;
  logic [BITS*3-1:0] count;
  logic [BITS-1:0]   enough;

  for (genvar b = 0; b < BITS; b++) begin : word_clock
    logic flop;

    always_ff @(posedge rx_word_clk[b] or negedge rst_n) begin
      if (!rst_n)
        flop <= 1'b0;
      else
        flop <= !flop;
    end

    assign toggle[b] = flop;
  end

  synchroniser #(.WIDTH(BITS)) toggle_sync (
    .clk(ctl_clk), .rst_n(rst_n), .d(toggle), .q(toggle_seen)
  );

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_last <= '0;
      count <= '0;
    end else begin
      toggle_last <= toggle_seen;
      for (int b = 0; b < BITS; b++) begin
        if (clear)
          count[b*3 +: 3] <= '0;
        else if (toggle_seen[b] != toggle_last[b] && count[b*3 +: 3] != 3'd7)
          count[b*3 +: 3] <= count[b*3 +: 3] + 3'd1;
      end
    end
  end

  always_comb begin
    for (int b = 0; b < BITS; b++)
      enough[b] = count[b*3 +: 3] >= 3'(EDGES);
  end

  assign present = &enough;

endmodule
