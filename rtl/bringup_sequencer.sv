// The bring-up sequencer runs on the free-running control clock and steps through clock present,
// divider reset, offset calibration, deskew, lock and word alignment, each under a time-out that sets
// its own status bit and stops training. Before deskew it waits until link_in shows the far die
// sending PRBS7, and after lock until it shows the far die locked, and the alignment time-out counts
// from that point. A die that is past lock restarts when the far die drops back to PRBS7.
`timescale 1ns / 1ps

module bringup_sequencer
  import trolleylink_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,

  input  logic                   clocks_present,
  output logic                   clock_clear,
  output logic                   rx_reset,
  output logic                   rx_domain_reset,
  output logic                   rx_cal,

  output logic                   cal_start,
  input  logic                   cal_done,
  input  logic                   cal_any_failed,
  output logic                   deskew_start,
  input  logic                   deskew_done,
  input  logic                   deskew_any_no_window,
  output logic                   lock_check,
  input  logic                   lock_done,
  input  logic                   lock_any_errors,
  output logic                   align_start,
  input  logic                   aligned,
  input  logic                   align_done,
  input  logic                   marker_failed,
  input  logic                   fifo_error,

  input  logic [3:0]             link_in,
  output logic [3:0]             link_out,
  output logic [1:0]             pattern,

  output logic [3:0]             stage,
  output logic [STATUS_BITS-1:0] status,
  output logic                   trained,
  output logic [15:0]            lock_time,
  output logic [15:0]            done_time
);

  localparam int LOCK_LIMIT = PIPELINE_WAIT + 8 + LOCK_TIMEOUT;
  localparam int CLEAR_LENGTH = RESET_LENGTH + 3;

  // far state, taken when two samples agree
  logic [3:0] link_seen;
  logic [3:0] link_last;
  logic [3:0] far;
  logic [2:0] far_before;

  synchroniser #(.WIDTH(4)) link_sync (.clk, .rst_n, .d(link_in), .q(link_seen));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      link_last <= '0;
      far <= '0;
      far_before <= '0;
    end else begin
      link_last <= link_seen;
      if (link_seen == link_last)
        far <= link_seen;
      far_before <= far[2:0];
    end
  end

  logic far_sending;
  logic far_locked;
  logic far_aligned;
  logic far_dropped;

  assign far_sending = far[2:0] != LINK_RESET;
  assign far_locked = !far[3] && (far[2:0] == LINK_LOCKED || far[2:0] == LINK_ALIGNED
                                  || far[2:0] == LINK_DONE);
  assign far_aligned = !far[3] && (far[2:0] == LINK_ALIGNED || far[2:0] == LINK_DONE);
  assign far_dropped = (far_before == LINK_LOCKED || far_before == LINK_ALIGNED
                        || far_before == LINK_DONE)
                       && (far[2:0] == LINK_RESET || far[2:0] == LINK_PRBS);

  logic restart;
  assign restart = start || (far_dropped && (stage == STAGE_FAR_LOCK || stage == STAGE_ALIGN
                                             || stage == STAGE_DONE || stage == STAGE_FAILED));

  // stages
  logic [15:0] timer;
  logic [15:0] elapsed;
  logic        marker_sent;
  logic [2:0]  link_state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= STAGE_CLOCK;
      status <= '0;
      timer <= '0;
      elapsed <= '0;
      lock_time <= '0;
      done_time <= '0;
      trained <= 1'b0;
      marker_sent <= 1'b0;
      link_state <= LINK_PRBS;
      pattern <= PATTERN_PRBS;
      cal_start <= 1'b0;
      deskew_start <= 1'b0;
      lock_check <= 1'b0;
      align_start <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      deskew_start <= 1'b0;
      lock_check <= 1'b0;
      align_start <= 1'b0;
      timer <= (timer == 16'hFFFF) ? timer : timer + 16'd1;
      if (stage != STAGE_DONE && stage != STAGE_FAILED && elapsed != 16'hFFFF)
        elapsed <= elapsed + 16'd1;

      if (fifo_error && stage > STAGE_CAL && stage != STAGE_FAILED)
        status[STATUS_FIFO_ERROR] <= 1'b1;

      if (restart) begin
        stage <= STAGE_CLOCK;
        status <= '0;
        timer <= '0;
        elapsed <= '0;
        lock_time <= '0;
        done_time <= '0;
        trained <= 1'b0;
        marker_sent <= 1'b0;
        link_state <= LINK_PRBS;
        pattern <= PATTERN_PRBS;
      end else begin
        case (stage)
          STAGE_CLOCK:
            if (clocks_present && timer >= 16'(CLEAR_LENGTH)) begin
              stage <= STAGE_DIVIDER;
              timer <= '0;
            end else if (timer >= 16'(CLOCK_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_CLOCK_TIMEOUT] <= 1'b1;
            end

          STAGE_DIVIDER:
            if (clocks_present && timer >= 16'(CLEAR_LENGTH)) begin
              stage <= STAGE_CAL;
              timer <= '0;
              cal_start <= 1'b1;
            end else if (timer >= 16'(DIVIDER_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_DIVIDER_TIMEOUT] <= 1'b1;
            end

          STAGE_CAL:
            if (cal_done && !cal_start) begin
              stage <= STAGE_FAR_PRBS;
              timer <= '0;
              status[STATUS_CAL_FAILED] <= cal_any_failed;
            end else if (timer >= 16'(CAL_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_CAL_TIMEOUT] <= 1'b1;
            end

          STAGE_FAR_PRBS:
            if (far_sending) begin
              stage <= STAGE_DESKEW;
              timer <= '0;
              deskew_start <= 1'b1;
            end else if (timer >= 16'(LINK_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_LINK_TIMEOUT] <= 1'b1;
            end

          STAGE_DESKEW:
            if (deskew_done && !deskew_start) begin
              stage <= STAGE_LOCK;
              timer <= '0;
              lock_check <= 1'b1;
              status[STATUS_NO_WINDOW] <= deskew_any_no_window;
            end else if (timer >= 16'(DESKEW_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_DESKEW_TIMEOUT] <= 1'b1;
            end

          STAGE_LOCK:
            if (lock_done && !lock_check) begin
              if (lock_any_errors) begin
                stage <= STAGE_FAILED;
                status[STATUS_LOCK_FAILED] <= 1'b1;
              end else begin
                stage <= STAGE_FAR_LOCK;
                timer <= '0;
                link_state <= LINK_LOCKED;
                lock_time <= elapsed;
              end
            end else if (timer >= 16'(LOCK_LIMIT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_LOCK_TIMEOUT] <= 1'b1;
            end

          STAGE_FAR_LOCK:
            if (far_locked) begin
              stage <= STAGE_ALIGN;
              timer <= '0;
              align_start <= 1'b1;
              pattern <= PATTERN_ALIGN;
            end else if (timer >= 16'(LINK_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_LINK_TIMEOUT] <= 1'b1;
            end

          STAGE_ALIGN: begin
            if (aligned && !align_start)
              link_state <= LINK_ALIGNED;
            if (aligned && !align_start && far_aligned && !marker_sent) begin
              pattern <= PATTERN_MARKER;
              marker_sent <= 1'b1;
            end else if (marker_sent) begin
              pattern <= PATTERN_DATA;
            end

            if (align_done && !align_start) begin
              stage <= STAGE_DONE;
              link_state <= LINK_DONE;
              trained <= 1'b1;
              done_time <= elapsed;
            end else if (marker_failed) begin
              stage <= STAGE_FAILED;
              status[STATUS_MARKER_FAILED] <= 1'b1;
            end else if (timer >= 16'(ALIGN_TIMEOUT)) begin
              stage <= STAGE_FAILED;
              status[STATUS_ALIGN_TIMEOUT] <= 1'b1;
            end
          end

          // the far marker came, so the far die is aligned even if its state is not seen yet
          STAGE_DONE:
            if (!marker_sent) begin
              pattern <= PATTERN_MARKER;
              marker_sent <= 1'b1;
            end else begin
              pattern <= PATTERN_DATA;
            end

          default: ;
        endcase
      end
    end
  end

  // outputs to the analog and the far die are registered, so that they never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_clear <= 1'b1;
      rx_reset <= 1'b0;
      rx_domain_reset <= 1'b1;
      rx_cal <= 1'b0;
      link_out <= {1'b0, LINK_RESET};
    end else begin
      clock_clear <= (stage == STAGE_CLOCK || stage == STAGE_DIVIDER) && timer < 16'(CLEAR_LENGTH);
      rx_reset <= stage == STAGE_DIVIDER && timer < 16'(RESET_LENGTH);
      rx_domain_reset <= stage == STAGE_CLOCK || stage == STAGE_DIVIDER;
      rx_cal <= stage == STAGE_CAL;
      link_out <= {stage == STAGE_FAILED, link_state};
    end
  end

endmodule
