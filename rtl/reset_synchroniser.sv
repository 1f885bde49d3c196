// Reset that asserts at once and releases on the second edge of its clock.
`timescale 1ns / 1ps

module reset_synchroniser (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n_out
);

  logic first;

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      first <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      first <= 1'b1;
      rst_n_out <= first;
    end
  end

endmodule
