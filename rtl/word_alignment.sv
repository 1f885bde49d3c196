// Word alignment runs while the far transmitter sends ALIGN_WORD on every bit. Because the received
// stream repeats every 32 bits, each received word is a rotation of ALIGN_WORD, and a bit finds its
// rotation by comparing one candidate a word, then moves its word boundary by that many bits in one
// slip and checks VERIFY_WORDS words. Once every bit is aligned the far side sends one MARKER_WORD,
// and the bits that see it early hold their FIFO reads until the latest, so all sixteen leave together.
`timescale 1ns / 1ps

module word_alignment
  import trolleylink_pkg::*;
#(
  parameter int BITS = 16
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [BITS*32-1:0] word,
  input  logic [BITS-1:0]    valid,
  output logic [BITS*5-1:0]  slip,
  output logic [BITS-1:0]    slip_toggle,
  output logic [BITS-1:0]    hold,
  output logic               aligned,
  output logic               done,
  output logic               marker_failed
);

  localparam logic [2:0] BIT_IDLE = 3'd0;
  localparam logic [2:0] BIT_SEARCH = 3'd1;
  localparam logic [2:0] BIT_WAIT = 3'd2;
  localparam logic [2:0] BIT_VERIFY = 3'd3;
  localparam logic [2:0] BIT_ALIGNED = 3'd4;

  localparam int SLIP_WAIT = PIPELINE_WAIT + 2;

  function automatic logic [31:0] rotation(input logic [4:0] amount);
    return 32'({ALIGN_WORD, ALIGN_WORD} >> amount);
  endfunction

  logic [BITS*3-1:0] state;
  logic [BITS*5-1:0] candidate;
  logic [BITS*4-1:0] countdown;
  logic [BITS-1:0]   bit_aligned;

  logic [BITS-1:0]   seen;
  logic [BITS*3-1:0] arrival;
  logic [BITS*3-1:0] stall;
  logic [2:0]        marker_timer;
  logic              marker_running;
  logic              stalling;
  logic [BITS-1:0]   seen_next;

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      bit_aligned[b] = state[b*3 +: 3] == BIT_ALIGNED;
      seen_next[b] = seen[b] || (aligned && valid[b] && word[b*32 +: 32] == MARKER_WORD);
      hold[b] = stall[b*3 +: 3] != '0;
    end
  end

  // slip search and check
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= {BITS{BIT_IDLE}};
      candidate <= '0;
      countdown <= '0;
      slip <= '0;
      slip_toggle <= '0;
      aligned <= 1'b0;
    end else if (start) begin
      for (int b = 0; b < BITS; b++)
        state[b*3 +: 3] <= BIT_SEARCH;
      candidate <= '0;
      slip <= '0;
      aligned <= 1'b0;
    end else begin
      aligned <= &bit_aligned;
      for (int b = 0; b < BITS; b++) begin
        case (state[b*3 +: 3])
          BIT_SEARCH:
            if (valid[b]) begin
              if (word[b*32 +: 32] == rotation(candidate[b*5 +: 5])) begin
                slip[b*5 +: 5] <= slip[b*5 +: 5] + candidate[b*5 +: 5];
                if (candidate[b*5 +: 5] != '0)
                  slip_toggle[b] <= !slip_toggle[b];
                candidate[b*5 +: 5] <= '0;
                countdown[b*4 +: 4] <= 4'(SLIP_WAIT);
                state[b*3 +: 3] <= BIT_WAIT;
              end else begin
                candidate[b*5 +: 5] <= candidate[b*5 +: 5] + 5'd1;
              end
            end
          BIT_WAIT:
            if (countdown[b*4 +: 4] == '0) begin
              countdown[b*4 +: 4] <= 4'(VERIFY_WORDS);
              state[b*3 +: 3] <= BIT_VERIFY;
            end else begin
              countdown[b*4 +: 4] <= countdown[b*4 +: 4] - 4'd1;
            end
          BIT_VERIFY:
            if (valid[b]) begin
              if (word[b*32 +: 32] != ALIGN_WORD)
                state[b*3 +: 3] <= BIT_SEARCH;
              else if (countdown[b*4 +: 4] == 4'd1)
                state[b*3 +: 3] <= BIT_ALIGNED;
              else
                countdown[b*4 +: 4] <= countdown[b*4 +: 4] - 4'd1;
            end
          default: ;
        endcase
      end
    end
  end

  // markers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen <= '0;
      arrival <= '0;
      stall <= '0;
      marker_timer <= '0;
      marker_running <= 1'b0;
      stalling <= 1'b0;
      done <= 1'b0;
      marker_failed <= 1'b0;
    end else if (start) begin
      seen <= '0;
      arrival <= '0;
      stall <= '0;
      marker_timer <= '0;
      marker_running <= 1'b0;
      stalling <= 1'b0;
      done <= 1'b0;
      marker_failed <= 1'b0;
    end else if (stalling) begin
      for (int b = 0; b < BITS; b++)
        if (hold[b])
          stall[b*3 +: 3] <= stall[b*3 +: 3] - 3'd1;
      if (!(|hold)) begin
        stalling <= 1'b0;
        done <= 1'b1;
      end
    end else if (!done && !marker_failed && (|seen_next)) begin
      seen <= seen_next;
      for (int b = 0; b < BITS; b++)
        if (seen_next[b] && !seen[b])
          arrival[b*3 +: 3] <= marker_timer;
      marker_running <= 1'b1;
      marker_timer <= marker_timer + 3'd1;

      if (&seen_next) begin
        stalling <= 1'b1;
        for (int b = 0; b < BITS; b++)
          stall[b*3 +: 3] <= marker_timer - (seen[b] ? arrival[b*3 +: 3] : marker_timer);
      end else if (marker_running && marker_timer == 3'(MARKER_WINDOW)) begin
        marker_failed <= 1'b1;
      end
    end
  end

endmodule
