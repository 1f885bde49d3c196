// The logic of one die holds the transmit words and their serialiser, and for each received bit a
// deserialiser with bit slip, a FIFO into the control clock and a PRBS7 checker. Offset calibration,
// deskew and word alignment run under the bring-up sequencer. Everything but the
// serialiser's and deserialisers' 2 GHz and word-clock sides runs on the control clock.
`timescale 1ns / 1ps

module trolleylink_logic
  import trolleylink_pkg::*;
#(
  parameter int BITS = 16
) (
  input  logic                ctl_clk,
  input  logic                por_n,
  input  logic                tx_clk2g,
  output logic [BITS*8-1:0]   tx_d8,
  output logic [3:0]          tx_swing,
  output logic                mode_long,
  input  logic [BITS*8-1:0]   rx_d8,
  input  logic [BITS-1:0]     rx_clk2g,
  input  logic [BITS-1:0]     rx_word_clk,
  output logic [BITS*24-1:0]  rx_trim,
  output logic                rx_cal,
  output logic [BITS*7-1:0]   rx_delay,
  output logic                rx_reset,
  input  logic                reg_write,
  input  logic [7:0]          reg_addr,
  input  logic [31:0]         reg_wdata,
  output logic [31:0]         reg_rdata,
  output logic [3:0]          link_out,
  input  logic [3:0]          link_in,
  input  logic [BITS*32-1:0]  tx_word,
  output logic [BITS*32-1:0]  rx_word,
  output logic                rx_word_valid
);

  logic rst_n;

  reset_synchroniser control_reset (.clk(ctl_clk), .rst_n_in(por_n), .rst_n_out(rst_n));

  // registers
  logic                   start;
  logic                   trim_override;
  logic                   delay_override;
  logic [BITS*24-1:0]     trim_value;
  logic [BITS*7-1:0]      delay_value;
  logic                   error_clear;
  logic [STATUS_BITS-1:0] status;
  logic                   trained;
  logic [3:0]             stage;
  logic [15:0]            lock_time;
  logic [15:0]            done_time;
  logic [BITS*4-1:0]      cal_failed;
  logic [BITS-1:0]        no_window;
  logic [BITS-1:0]        lock_errors;
  logic [BITS*24-1:0]     cal_trim;
  logic [BITS*24-1:0]     trim_code;
  logic [BITS*7-1:0]      deskew_code;
  logic [BITS*16-1:0]     error_count;
  logic                   cal_busy;
  logic                   deskew_busy;

  register_block #(.BITS(BITS)) registers (
    .clk(ctl_clk), .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .mode_long, .swing(tx_swing), .start, .trim_override, .delay_override, .trim_value,
    .delay_value, .error_clear, .status, .trained, .busy({deskew_busy, cal_busy}), .stage, .link_in,
    .link_out, .lock_time, .done_time, .cal_failed, .no_window, .lock_errors, .trim_in_use(trim_code),
    .delay_in_use(rx_delay), .error_count
  );

  assign trim_code = trim_override ? trim_value : cal_trim;
  assign rx_trim = trim_code;
  assign rx_delay = delay_override ? delay_value : deskew_code;

  // transmit
  logic [1:0]         pattern;
  logic [BITS*32-1:0] tx_pattern_word;

  tx_pattern #(.BITS(BITS)) transmit_words (
    .clk(ctl_clk), .rst_n, .pattern, .data(tx_word), .word(tx_pattern_word)
  );

  tx_serialiser #(.BITS(BITS)) serialiser (
    .ctl_clk, .ctl_rst_n(rst_n), .word(tx_pattern_word), .tx_clk2g, .tx_d8
  );

  // receive, per bit
  logic                  rx_domain_reset;
  logic                  receive_rst_n;
  logic [BITS*5-1:0]     slip;
  logic [BITS-1:0]       slip_toggle;
  logic [BITS-1:0]       hold;
  logic [BITS*32-1:0]    received;
  logic [BITS-1:0]       received_valid;
  logic [BITS-1:0]       fifo_error;
  logic [BITS-1:0]       reseed;
  logic [BITS*6-1:0]     word_errors;
  logic [BITS-1:0]       result_valid;
  logic [BITS-1:0]       result_error;

  assign receive_rst_n = rst_n && !rx_domain_reset;

  for (genvar b = 0; b < BITS; b++) begin : receive
    logic [31:0] deserialised;

    rx_deserialiser deserialiser (
      .rst_n(receive_rst_n), .rx_clk2g(rx_clk2g[b]), .rx_word_clk(rx_word_clk[b]),
      .rx_d8(rx_d8[b*8 +: 8]), .slip(slip[b*5 +: 5]), .slip_toggle(slip_toggle[b]),
      .word(deserialised)
    );

    word_fifo fifo (
      .write_clk(rx_word_clk[b]), .write_rst_n(receive_rst_n), .write_data(deserialised),
      .read_clk(ctl_clk), .read_rst_n(receive_rst_n), .hold(hold[b]),
      .read_data(received[b*32 +: 32]), .read_valid(received_valid[b]), .error(fifo_error[b])
    );

    prbs7_checker prbs_check (
      .clk(ctl_clk), .rst_n, .word(received[b*32 +: 32]), .valid(received_valid[b]),
      .reseed(reseed[b]), .clear(error_clear), .word_errors(word_errors[b*6 +: 6]),
      .word_errors_valid(result_valid[b]), .error_count(error_count[b*16 +: 16])
    );

    assign result_error[b] = word_errors[b*6 +: 6] != '0;
  end

  // Slicer k of a bit decides word bits 4i + k, which holds because the slip is zero until alignment.
  logic            cal_start;
  logic            cal_done;
  logic [BITS*32-1:0] decision;

  always_comb begin
    for (int b = 0; b < BITS; b++)
      for (int k = 0; k < 4; k++)
        for (int i = 0; i < 8; i++)
          decision[(b*4 + k)*8 + i] = received[b*32 + 4*i + k];
  end

  offset_calibration #(.SLICERS(BITS*4), .VOTES(32), .SAMPLES(8), .SETTLE(PIPELINE_WAIT)) calibration (
    .clk(ctl_clk), .rst_n, .start(cal_start), .decision, .decision_valid(&received_valid),
    .trim(cal_trim), .busy(cal_busy), .done(cal_done), .failed(cal_failed)
  );

  // deskew and lock
  logic deskew_start;
  logic deskew_done;
  logic lock_check;
  logic lock_done;

  deskew #(.BITS(BITS)) window (
    .clk(ctl_clk), .rst_n, .start(deskew_start), .check(lock_check), .result_valid,
    .result_error, .reseed, .code(deskew_code), .busy(deskew_busy), .done(deskew_done), .no_window,
    .check_done(lock_done), .check_errors(lock_errors)
  );

  // word alignment
  logic align_start;
  logic aligned;
  logic align_done;
  logic marker_failed;

  word_alignment #(.BITS(BITS)) alignment (
    .clk(ctl_clk), .rst_n(receive_rst_n), .start(align_start), .word(received),
    .valid(received_valid), .slip, .slip_toggle, .hold, .aligned, .done(align_done), .marker_failed
  );

  // bring-up
  logic clocks_present;
  logic clock_clear;

  clock_monitor #(.BITS(BITS), .EDGES(PRESENT_EDGES)) clocks (
    .ctl_clk, .rst_n, .rx_word_clk, .clear(clock_clear), .present(clocks_present)
  );

  bringup_sequencer sequencer (
    .clk(ctl_clk), .rst_n, .start, .clocks_present, .clock_clear, .rx_reset, .rx_domain_reset,
    .rx_cal, .cal_start, .cal_done, .cal_any_failed(|cal_failed), .deskew_start, .deskew_done,
    .deskew_any_no_window(|no_window), .lock_check, .lock_done, .lock_any_errors(|lock_errors),
    .align_start, .aligned, .align_done, .marker_failed, .fifo_error(|fifo_error), .link_in,
    .link_out, .pattern, .stage, .status, .trained, .lock_time, .done_time
  );

  // user words
  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      rx_word <= '0;
      rx_word_valid <= 1'b0;
    end else begin
      rx_word <= received;
      rx_word_valid <= stage == STAGE_DONE && (&received_valid);
    end
  end

endmodule
