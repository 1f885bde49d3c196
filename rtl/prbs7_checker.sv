// The self-synchronising PRBS7 checker predicts each received bit from the bits received 6 and 7
// before it, so it needs no seed and follows any phase of the sequence after 7 correct bits.
// A word of zeros counts as 32 errors, because a dead line would otherwise pass. After reseed the next
// word is checked only where its own bits make the prediction. Errors of each word are given one clock
// later, and a saturating counter keeps their sum until clear.
`timescale 1ns / 1ps

module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        valid,
  input  logic        reseed,
  input  logic        clear,
  output logic [5:0]  word_errors,
  output logic        word_errors_valid,
  output logic [15:0] error_count
);

  logic [6:0]  history;
  logic        armed;
  logic [38:0] stream;
  logic [31:0] wrong;
  logic [5:0]  errors;
  logic [16:0] total;

  always_comb begin
    stream = {word, history};
    errors = '0;
    for (int j = 0; j < 32; j++) begin
      wrong[j] = stream[7 + j] ^ stream[j + 1] ^ stream[j];
      if ((reseed || armed) && j < 7)
        wrong[j] = 1'b0;
      errors = errors + 6'(wrong[j]);
    end
    if (word == '0)
      errors = 6'd32;
  end

  assign total = {1'b0, error_count} + 17'(errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      armed <= 1'b0;
      word_errors <= '0;
      word_errors_valid <= 1'b0;
      error_count <= '0;
    end else begin
      word_errors_valid <= valid;
      if (valid) begin
        history <= word[31:25];
        word_errors <= errors;
      end
      armed <= (reseed || armed) && !valid;

      if (clear)
        error_count <= '0;
      else if (valid)
        error_count <= total[16] ? 16'hFFFF : total[15:0];
    end
  end

endmodule
