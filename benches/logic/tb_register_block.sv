// Self-checking bench of the register block.
`timescale 1ns / 1ps

module tb_register_block;

  import trolleylink_pkg::*;

  localparam int BITS = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #1 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic                   reg_write = 1'b0;
  logic [7:0]             reg_addr = '0;
  logic [31:0]            reg_wdata = '0;
  logic [31:0]            reg_rdata;
  logic                   mode_long;
  logic [3:0]             swing;
  logic                   start;
  logic                   trim_override;
  logic                   delay_override;
  logic [BITS*24-1:0]     trim_value;
  logic [BITS*7-1:0]      delay_value;
  logic                   error_clear;
  logic [STATUS_BITS-1:0] status = '0;
  logic                   trained = 1'b0;
  logic [1:0]             busy = 2'b10;
  logic [3:0]             stage = STAGE_ALIGN;
  logic [3:0]             link_in = 4'b0011;
  logic [3:0]             link_out = 4'b1010;
  logic [15:0]            lock_time = 16'd687;
  logic [15:0]            done_time = 16'd754;
  logic [BITS*4-1:0]      cal_failed = 64'h8000_0000_0000_0004;
  logic [BITS-1:0]        no_window = 16'h0120;
  logic [BITS-1:0]        lock_errors = 16'h4001;
  logic [BITS*24-1:0]     trim_in_use;
  logic [BITS*7-1:0]      delay_in_use;
  logic [BITS*16-1:0]     error_count;

  register_block #(.BITS(BITS)) registers (
    .clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .mode_long, .swing, .start,
    .trim_override, .delay_override, .trim_value, .delay_value, .error_clear, .status, .trained,
    .busy, .stage, .link_in, .link_out, .lock_time, .done_time, .cal_failed, .no_window,
    .lock_errors, .trim_in_use, .delay_in_use, .error_count
  );

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    data = reg_rdata;
  endtask

  logic [31:0] data;
  int          start_pulses;

  always @(posedge clk) if (start) start_pulses++;

  initial begin
    start_pulses = 0;
    for (int s = 0; s < BITS*4; s++) trim_in_use[s*6 +: 6] = 6'(s);
    for (int b = 0; b < BITS; b++) delay_in_use[b*7 +: 7] = 7'(100 + b);
    for (int b = 0; b < BITS; b++) error_count[b*16 +: 16] = 16'(1000 * b + 7);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    check("reset: long mode, SWING_LONG, no override",
          mode_long && swing == SWING_LONG && !trim_override && !delay_override && !start);

    write(8'h00, 32'h0);
    check("mode written short: the short swing code", !mode_long && swing == SWING_SHORT);
    write(8'h01, 32'h5);
    check("swing written: the written code", swing == 4'd5);
    write(8'h00, 32'h0);
    check("mode written again unchanged: swing kept", swing == 4'd5);
    write(8'h00, 32'h1);
    check("mode written long: the long swing code", mode_long && swing == SWING_LONG);

    write(8'h00, 32'h3);
    @(negedge clk);
    check("start: one pulse, mode kept", start_pulses == 1 && mode_long && !start);

    write(8'h00, 32'hD);
    write(8'h13, 32'h2A1F_0C05);
    write(8'h09, 32'h7F00_4011);
    check("overrides on: trim and delay",
          trim_override && delay_override && mode_long);
    check("trim override values of bit 3, slicers 0 to 3 from the low byte up",
          trim_value[12*6 +: 6] == 6'h05 && trim_value[13*6 +: 6] == 6'h0C
          && trim_value[14*6 +: 6] == 6'h1F && trim_value[15*6 +: 6] == 6'h2A
          && trim_value[11*6 +: 6] == 6'h00);
    check("delay override values of bits 4 to 7",
          delay_value[4*7 +: 7] == 7'h11 && delay_value[5*7 +: 7] == 7'h40
          && delay_value[6*7 +: 7] == 7'h00 && delay_value[7*7 +: 7] == 7'h7F);

    read(8'h00, data);
    check("control reads back", data == 32'hD);
    status[STATUS_CAL_FAILED] = 1'b1;
    read(8'h02, data);
    check("status: fields in place, not done while a bit is set",
          data == {4'd0, 4'b1010, 4'b0011, STAGE_ALIGN, 2'b10, 1'b0, 1'b0, 12'h008});
    status = '0;
    trained = 1'b1;
    read(8'h02, data);
    check("status: done once trained and clean", data[13:12] == 2'b11);
    read(8'h03, data);
    check("training times: done above, lock below", data == {16'd754, 16'd687});
    read(8'h04, data);
    check("calibration failures, low half", data == 32'h0000_0004);
    read(8'h05, data);
    check("calibration failures, high half", data == 32'h8000_0000);
    read(8'h06, data);
    check("lock errors above, no-window below", data == 32'h4001_0120);
    read(8'h1F, data);
    check("trims in use of bit 15", data == {2'b0, 6'd63, 2'b0, 6'd62, 2'b0, 6'd61, 2'b0, 6'd60});
    read(8'h0B, data);
    check("delay codes in use of bits 12 to 15", data == {8'd115, 8'd114, 8'd113, 8'd112});
    read(8'h27, data);
    check("error counts of bits 14 and 15", data == {16'd15007, 16'd14007});

    @(negedge clk);
    reg_write = 1'b1;
    reg_addr = 8'h20;
    @(posedge clk) #0.1;
    check("a write to the error counts clears them", error_clear);
    @(negedge clk) reg_write = 1'b0;

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "register block bench failed");
    $finish;
  end

endmodule
