// Asynchronous FIFO of one bit's words from its word clock into the control clock, with Gray
// pointers. Every word clock writes a word. The read side starts once START_LEVEL words are seen and
// then reads one word a control clock, except while hold is asserted, which delays every later word
// by one control clock. Reading an empty FIFO or finding it full sets error until reset.
`timescale 1ns / 1ps

module word_fifo #(
  parameter int WIDTH = 32,
  parameter int ADDRESS_BITS = 3,
  parameter int START_LEVEL = 2
) (
  input  logic             write_clk,
  input  logic             write_rst_n,
  input  logic [WIDTH-1:0] write_data,
  input  logic             read_clk,
  input  logic             read_rst_n,
  input  logic             hold,
  output logic [WIDTH-1:0] read_data,
  output logic             read_valid,
  output logic             error
);

  localparam int DEPTH = 1 << ADDRESS_BITS;

  logic [WIDTH-1:0] memory [DEPTH];

  // write side
  logic [ADDRESS_BITS:0] write_pointer;
  logic [ADDRESS_BITS:0] write_gray;

  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else begin
      write_pointer <= write_pointer + 1'b1;
      write_gray <= (write_pointer + 1'b1) ^ ((write_pointer + 1'b1) >> 1);
    end
  end

  always_ff @(posedge write_clk)
    memory[write_pointer[ADDRESS_BITS-1:0]] <= write_data;

  // read side
  logic [ADDRESS_BITS:0] write_gray_seen;
  logic [ADDRESS_BITS:0] write_seen;
  logic [ADDRESS_BITS:0] read_pointer;
  logic [ADDRESS_BITS:0] level;
  logic                  started;

  synchroniser #(.WIDTH(ADDRESS_BITS + 1)) pointer_sync (
    .clk(read_clk), .rst_n(read_rst_n), .d(write_gray), .q(write_gray_seen)
  );

  always_comb begin
    for (int i = 0; i <= ADDRESS_BITS; i++)
      write_seen[i] = ^(write_gray_seen >> i);
  end

  assign level = write_seen - read_pointer;

  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_pointer <= '0;
      started <= 1'b0;
      read_data <= '0;
      read_valid <= 1'b0;
      error <= 1'b0;
    end else begin
      read_valid <= 1'b0;
      if (!started) begin
        started <= level >= (ADDRESS_BITS + 1)'(START_LEVEL);
      end else if (!hold) begin
        if (level == '0) begin
          error <= 1'b1;
        end else begin
          read_data <= memory[read_pointer[ADDRESS_BITS-1:0]];
          read_pointer <= read_pointer + 1'b1;
          read_valid <= 1'b1;
        end
      end
      if (level > (ADDRESS_BITS + 1)'(DEPTH - 1))
        error <= 1'b1;
    end
  end

endmodule
