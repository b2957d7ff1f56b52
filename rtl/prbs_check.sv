// PRBS7 checker. Each bit is checked against the bits six and seven places before it, so the check
// needs no seed and holds on any word boundary: after a clear, the first word only fills the history.
// One wrong bit is counted up to three times. A stream of zeros also obeys the recurrence, so a word
// of zeros counts as one error: PRBS7 never holds seven zeros in a row. Each phase's errors come from
// checkers of its own streams, since every second or fourth bit of a PRBS7 is a PRBS7 again.
`default_nettype none

module prbs_check #(
  parameter int WIDTH = 32,
  parameter int LOCK_WORDS = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic valid,
  input  logic [WIDTH-1:0] data,
  output logic locked,
  output logic word_error,
  output logic [15:0] error_count
);

  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  logic [6:0] history;
  logic history_valid;
  logic [WIDTH+6:0] extended;
  logic [WIDTH-1:0] error_bits;
  logic [COUNT_BITS-1:0] errors;
  logic [$clog2(LOCK_WORDS + 1)-1:0] clean_words;

  // history holds the last seven bits of the previous word, oldest in bit 0
  assign extended = {data, history};

  always_comb begin
    errors = (data == '0) ? COUNT_BITS'(1) : '0;
    for (int i = 0; i < WIDTH; i++) begin
      error_bits[i] = extended[i + 7] ^ extended[i + 1] ^ extended[i];
      errors = errors + COUNT_BITS'(error_bits[i]);
    end
  end

  function automatic logic [15:0] saturated(input logic [15:0] count, input logic [COUNT_BITS-1:0] more);
    logic [16:0] sum;
    sum = {1'b0, count} + 17'(more);
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      history_valid <= 1'b0;
      word_error <= 1'b0;
      error_count <= '0;
      clean_words <= '0;
      locked <= 1'b0;
    end else if (clear) begin
      history_valid <= 1'b0;
      word_error <= 1'b0;
      error_count <= '0;
      clean_words <= '0;
      locked <= 1'b0;
    end else if (valid) begin
      history <= data[WIDTH-1:WIDTH-7];
      history_valid <= 1'b1;
      if (history_valid) begin
        word_error <= (errors != '0);
        error_count <= saturated(error_count, errors);
        if (errors != '0) begin
          clean_words <= '0;
          locked <= 1'b0;
        end else if (clean_words < LOCK_WORDS) begin
          clean_words <= clean_words + 1'b1;
          locked <= (clean_words == LOCK_WORDS - 1);
        end
      end
    end

endmodule

`default_nettype wire
