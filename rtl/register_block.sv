// The register block holds the mode, the swing code and the overrides, and reads back status,
// training times and the codes in use. Addresses count 32-bit registers. A write that changes the
// mode also loads that mode's default swing code, and read data follows the address by one clock.
`timescale 1ns / 1ps

module register_block
  import trolleylink_pkg::*;
#(
  parameter int BITS = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   reg_write,
  input  logic [7:0]             reg_addr,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,

  output logic                   mode_long,
  output logic [3:0]             swing,
  output logic                   start,
  output logic                   trim_override,
  output logic                   delay_override,
  output logic [BITS*24-1:0]     trim_value,
  output logic [BITS*7-1:0]      delay_value,
  output logic                   error_clear,

  input  logic [STATUS_BITS-1:0] status,
  input  logic                   trained,
  input  logic [1:0]             busy,
  input  logic [3:0]             stage,
  input  logic [3:0]             link_in,
  input  logic [3:0]             link_out,
  input  logic [15:0]            lock_time,
  input  logic [15:0]            done_time,
  input  logic [BITS*4-1:0]      cal_failed,
  input  logic [BITS-1:0]        no_window,
  input  logic [BITS-1:0]        lock_errors,
  input  logic [BITS*24-1:0]     trim_in_use,
  input  logic [BITS*7-1:0]      delay_in_use,
  input  logic [BITS*16-1:0]     error_count
);

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_SWING = 8'h01;
  localparam logic [7:0] ADDR_STATUS = 8'h02;
  localparam logic [7:0] ADDR_TIME = 8'h03;
  localparam logic [7:0] ADDR_CAL_FAILED = 8'h04;
  localparam logic [7:0] ADDR_BIT_FAULTS = 8'h06;
  localparam logic [7:0] ADDR_DELAY = 8'h08;
  localparam logic [7:0] ADDR_TRIM = 8'h10;
  localparam logic [7:0] ADDR_ERRORS = 8'h20;

  logic clean;
  assign clean = status == '0;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_long <= 1'b1;
      swing <= SWING_LONG;
      start <= 1'b0;
      trim_override <= 1'b0;
      delay_override <= 1'b0;
      trim_value <= '0;
      delay_value <= '0;
      error_clear <= 1'b0;
    end else begin
      start <= 1'b0;
      error_clear <= 1'b0;
      if (reg_write) begin
        if (reg_addr == ADDR_CONTROL) begin
          mode_long <= reg_wdata[0];
          start <= reg_wdata[1];
          trim_override <= reg_wdata[2];
          delay_override <= reg_wdata[3];
          if (reg_wdata[0] != mode_long)
            swing <= reg_wdata[0] ? SWING_LONG : SWING_SHORT;
        end
        if (reg_addr == ADDR_SWING)
          swing <= reg_wdata[3:0];
        for (int i = 0; i < BITS; i++) begin
          if (reg_addr == ADDR_TRIM + 8'(i))
            for (int k = 0; k < 4; k++)
              trim_value[(i*4 + k)*6 +: 6] <= reg_wdata[k*8 +: 6];
          if (reg_addr == ADDR_DELAY + 8'(i / 4))
            delay_value[i*7 +: 7] <= reg_wdata[(i % 4)*8 +: 7];
        end
        if (reg_addr[7:4] == ADDR_ERRORS[7:4])
          error_clear <= 1'b1;
      end
    end
  end

  // reads
  logic [31:0] read_word;

  always_comb begin
    read_word = '0;
    case (reg_addr)
      ADDR_CONTROL: read_word = {28'd0, delay_override, trim_override, 1'b0, mode_long};
      ADDR_SWING: read_word = {28'd0, swing};
      ADDR_STATUS: read_word = {4'd0, link_out, link_in, stage, busy, trained && clean, trained,
                                12'(status)};
      ADDR_TIME: read_word = {done_time, lock_time};
      ADDR_CAL_FAILED: read_word = 32'(cal_failed);
      ADDR_CAL_FAILED + 8'd1: read_word = 32'(cal_failed >> 32);
      ADDR_BIT_FAULTS: read_word = {16'(lock_errors), 16'(no_window)};
      default: ;
    endcase
    for (int i = 0; i < BITS; i++) begin
      if (reg_addr == ADDR_TRIM + 8'(i))
        for (int k = 0; k < 4; k++)
          read_word[k*8 +: 6] = trim_in_use[(i*4 + k)*6 +: 6];
      if (reg_addr == ADDR_DELAY + 8'(i / 4))
        read_word[(i % 4)*8 +: 7] = delay_in_use[i*7 +: 7];
      if (reg_addr == ADDR_ERRORS + 8'(i / 2))
        read_word[(i % 2)*16 +: 16] = error_count[i*16 +: 16];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_word;
  end

endmodule
