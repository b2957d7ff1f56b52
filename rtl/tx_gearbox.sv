// Transmit gearbox: 16 symbols a word at 500 MHz into four symbols a 2 GHz clock for the serialisers.
// The 2 GHz side finds each new word from a toggle that the word clock sends with it, so the two
// clocks only need edges that line up, not a known reset phase. Each symbol is split into the two
// segment streams, MSB = b1 and LSB = b1 xor b0.
`default_nettype none

module tx_gearbox (
  input  logic clk,
  input  logic rst_n,
  input  logic [31:0] data,
  input  logic clk2g,
  input  logic rst2g_n,
  output logic [3:0] msb,
  output logic [3:0] lsb
);

  logic [31:0] word;
  logic toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word <= '0;
      toggle <= 1'b0;
    end else begin
      word <= data;
      toggle <= ~toggle;
    end

  // 2 GHz side
  // The toggle and the word are launched by the word clock and taken a whole 2 GHz cycle or more
  // later, on edges that line up with it, so neither path needs a synchroniser.
  logic toggle_seen, toggle_last;
  logic [15:0] msb_word, lsb_word;
  logic [11:0] msb_rest, lsb_rest;

  always_comb
    for (int k = 0; k < 16; k++) begin
      msb_word[k] = word[2 * k];
      lsb_word[k] = word[2 * k] ^ word[2 * k + 1];
    end

  always_ff @(posedge clk2g or negedge rst2g_n)
    if (!rst2g_n) begin
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      msb <= '0;
      lsb <= '0;
      msb_rest <= '0;
      lsb_rest <= '0;
    end else begin
      toggle_seen <= toggle;
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        msb <= msb_word[3:0];
        lsb <= lsb_word[3:0];
        msb_rest <= msb_word[15:4];
        lsb_rest <= lsb_word[15:4];
      end else begin
        msb <= msb_rest[3:0];
        lsb <= lsb_rest[3:0];
        msb_rest <= {4'd0, msb_rest[11:4]};
        lsb_rest <= {4'd0, lsb_rest[11:4]};
      end
    end

endmodule

`default_nettype wire
