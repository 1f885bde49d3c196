// Deskew places each bit's window by error counts alone, so it needs no lock. At each delay code it
// waits for the receive pipeline, reseeds the checkers and counts COUNT_WORDS words, first at 33
// coarse codes (every fourth, and 127), then one code at a time outward from both ends of each bit's
// widest error-free coarse run that touches neither end of the range. The centre of the fine run is
// the bit's code, and a bit with no such run is flagged and parked at code 64. A check counts
// LOCK_WORDS words at the codes in use and reports the bits that saw errors.
`timescale 1ns / 1ps

module deskew
  import trolleylink_pkg::*;
#(
  parameter int BITS = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              check,
  input  logic [BITS-1:0]   result_valid,
  input  logic [BITS-1:0]   result_error,
  output logic [BITS-1:0]   reseed,
  output logic [BITS*7-1:0] code,
  output logic              busy,
  output logic              done,
  output logic [BITS-1:0]   no_window,
  output logic              check_done,
  output logic [BITS-1:0]   check_errors
);

  // The closed band of an integrating receiver is narrow, about 5 codes at tt on the model, so a
  // coarse step of 8 could miss it and merge two eyes into one run whose centre lies in the band.
  localparam int COARSE_POINTS = 33;
  localparam int COARSE_SHIFT = 2;
  localparam int FINE_STEPS = (1 << COARSE_SHIFT) - 1;
  localparam int INDEX = 6;

  localparam logic [2:0] PHASE_IDLE = 3'd0;
  localparam logic [2:0] PHASE_COARSE = 3'd1;
  localparam logic [2:0] PHASE_LEFT = 3'd2;
  localparam logic [2:0] PHASE_RIGHT = 3'd3;
  localparam logic [2:0] PHASE_CHECK = 3'd4;

  function automatic logic [6:0] coarse_code(input logic [INDEX-1:0] index);
    return (index == INDEX'(COARSE_POINTS - 1)) ? 7'd127 : 7'(index) << COARSE_SHIFT;
  endfunction

  logic [2:0]        phase;
  logic [INDEX-1:0]  step;
  logic              waiting;
  logic [3:0]        wait_count;
  logic              counting;
  logic [BITS*5-1:0] counted;
  logic [BITS-1:0]   errored;
  logic [4:0]        words;

  logic [BITS*INDEX-1:0] run_start;
  logic [BITS*INDEX-1:0] run_length;
  logic [BITS*INDEX-1:0] best_start;
  logic [BITS*INDEX-1:0] best_length;
  logic [BITS*7-1:0]     left;
  logic [BITS*7-1:0]     right;
  logic [BITS-1:0]       scanning;

  logic [BITS-1:0]   finished;
  logic              measured;

  assign words = (phase == PHASE_CHECK) ? 5'(LOCK_WORDS) : 5'(COUNT_WORDS);

  always_comb begin
    for (int b = 0; b < BITS; b++)
      finished[b] = counted[b*5 +: 5] >= words;
  end

  assign measured = counting && (&finished);
  assign busy = phase != PHASE_IDLE;

  // codes of the next measurement
  logic [INDEX-1:0]  next_step;
  logic [2:0]        next_phase;

  always_comb begin
    next_phase = phase;
    next_step = step + INDEX'(1);
    if (phase == PHASE_COARSE && step == INDEX'(COARSE_POINTS - 1)) begin
      next_phase = PHASE_LEFT;
      next_step = INDEX'(1);
    end else if (phase == PHASE_LEFT && step == INDEX'(FINE_STEPS)) begin
      next_phase = PHASE_RIGHT;
      next_step = INDEX'(1);
    end else if (phase == PHASE_RIGHT && step == INDEX'(FINE_STEPS)) begin
      next_phase = PHASE_IDLE;
    end
  end

  // per-bit results of a finished measurement
  logic [BITS*INDEX-1:0] run_start_next;
  logic [BITS*INDEX-1:0] run_length_next;
  logic [BITS*INDEX-1:0] best_start_next;
  logic [BITS*INDEX-1:0] best_length_next;
  logic [BITS*7-1:0]     left_next;
  logic [BITS*7-1:0]     right_next;
  logic [BITS-1:0]       scanning_next;
  logic [BITS*7-1:0]     code_next;

  always_comb begin
    run_start_next = run_start;
    run_length_next = run_length;
    best_start_next = best_start;
    best_length_next = best_length;
    left_next = left;
    right_next = right;
    scanning_next = scanning;
    code_next = code;

    for (int b = 0; b < BITS; b++) begin
      // coarse runs
      if (phase == PHASE_COARSE) begin
        if (!errored[b]) begin
          if (run_length[b*INDEX +: INDEX] == '0)
            run_start_next[b*INDEX +: INDEX] = step;
          run_length_next[b*INDEX +: INDEX] = run_length[b*INDEX +: INDEX] + INDEX'(1);
        end else begin
          if (run_length[b*INDEX +: INDEX] != '0 && run_start[b*INDEX +: INDEX] != '0
              && run_length[b*INDEX +: INDEX] > best_length[b*INDEX +: INDEX]) begin
            best_start_next[b*INDEX +: INDEX] = run_start[b*INDEX +: INDEX];
            best_length_next[b*INDEX +: INDEX] = run_length[b*INDEX +: INDEX];
          end
          run_length_next[b*INDEX +: INDEX] = '0;
        end
      end

      // fine edges
      if ((phase == PHASE_LEFT || phase == PHASE_RIGHT) && scanning[b]) begin
        if (errored[b])
          scanning_next[b] = 1'b0;
        else if (phase == PHASE_LEFT)
          left_next[b*7 +: 7] = code[b*7 +: 7];
        else
          right_next[b*7 +: 7] = code[b*7 +: 7];
      end

      // fine scans start from the ends of the best coarse run
      if (phase == PHASE_COARSE && next_phase == PHASE_LEFT) begin
        left_next[b*7 +: 7] = coarse_code(best_start_next[b*INDEX +: INDEX]);
        right_next[b*7 +: 7] = coarse_code(best_start_next[b*INDEX +: INDEX]
                                           + best_length_next[b*INDEX +: INDEX] - INDEX'(1));
        scanning_next[b] = best_length_next[b*INDEX +: INDEX] != '0;
      end
      if (phase == PHASE_LEFT && next_phase == PHASE_RIGHT)
        scanning_next[b] = best_length[b*INDEX +: INDEX] != '0;

      // next codes
      case (next_phase)
        PHASE_COARSE:
          code_next[b*7 +: 7] = coarse_code(next_step);
        PHASE_LEFT:
          code_next[b*7 +: 7] = scanning_next[b]
                                ? coarse_code(best_start_next[b*INDEX +: INDEX]) - 7'(next_step)
                                : left_next[b*7 +: 7];
        PHASE_RIGHT: begin
          code_next[b*7 +: 7] = right_next[b*7 +: 7];
          if (scanning_next[b]) begin
            code_next[b*7 +: 7] = coarse_code(best_start[b*INDEX +: INDEX]
                                              + best_length[b*INDEX +: INDEX] - INDEX'(1)) + 7'(next_step);
            if (code_next[b*7 +: 7] >= coarse_code(best_start[b*INDEX +: INDEX]
                                                   + best_length[b*INDEX +: INDEX])) begin
              scanning_next[b] = 1'b0;
              code_next[b*7 +: 7] = right_next[b*7 +: 7];
            end
          end
        end
        default:
          if (best_length[b*INDEX +: INDEX] == '0)
            code_next[b*7 +: 7] = 7'd64;
          else
            code_next[b*7 +: 7] = 7'((8'(left_next[b*7 +: 7]) + 8'(right_next[b*7 +: 7])) >> 1);
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      step <= '0;
      waiting <= 1'b0;
      wait_count <= '0;
      counting <= 1'b0;
      counted <= '0;
      errored <= '0;
      reseed <= '0;
      code <= '0;
      done <= 1'b0;
      no_window <= '0;
      check_done <= 1'b0;
      check_errors <= '0;
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      left <= '0;
      right <= '0;
      scanning <= '0;
    end else begin
      reseed <= '0;

      if (start || check) begin
        phase <= start ? PHASE_COARSE : PHASE_CHECK;
        step <= '0;
        waiting <= 1'b1;
        wait_count <= 4'(PIPELINE_WAIT);
        counting <= 1'b0;
        if (start) begin
          code <= '0;
          done <= 1'b0;
          no_window <= '0;
          run_start <= '0;
          run_length <= '0;
          best_start <= '0;
          best_length <= '0;
          scanning <= '0;
        end
        check_done <= 1'b0;
      end else if (waiting) begin
        if (wait_count == '0) begin
          waiting <= 1'b0;
          counting <= 1'b1;
          counted <= '0;
          errored <= '0;
          reseed <= '1;
        end else begin
          wait_count <= wait_count - 4'd1;
        end
      end else if (measured) begin
        counting <= 1'b0;
        if (phase == PHASE_CHECK) begin
          phase <= PHASE_IDLE;
          check_done <= 1'b1;
          check_errors <= errored;
        end else begin
          run_start <= run_start_next;
          run_length <= run_length_next;
          best_start <= best_start_next;
          best_length <= best_length_next;
          left <= left_next;
          right <= right_next;
          scanning <= scanning_next;
          code <= code_next;
          phase <= next_phase;
          step <= next_step;
          if (next_phase == PHASE_IDLE) begin
            done <= 1'b1;
            for (int b = 0; b < BITS; b++)
              no_window[b] <= best_length[b*INDEX +: INDEX] == '0;
          end else begin
            waiting <= 1'b1;
            wait_count <= 4'(PIPELINE_WAIT);
          end
        end
      end else if (counting) begin
        for (int b = 0; b < BITS; b++) begin
          if (result_valid[b] && !finished[b]) begin
            counted[b*5 +: 5] <= counted[b*5 +: 5] + 5'd1;
            if (result_error[b])
              errored[b] <= 1'b1;
          end
        end
      end
    end
  end

endmodule
