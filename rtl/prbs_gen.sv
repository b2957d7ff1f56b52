// PRBS7 generator, x^7 + x^6 + 1, WIDTH bits a word with bit 0 first on the line
`default_nettype none

module prbs_gen #(
  parameter int WIDTH = 32,
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic load,
  input  logic [6:0] seed,
  output logic [WIDTH-1:0] data
);

  logic [6:0] state, next_state, start;
  logic [WIDTH-1:0] next_data;

  // an all-zero seed would lock the register, so it loads the default
  assign start = (seed == 7'd0) ? SEED : seed;

  // stage 1 in bit 0, stage 7 in bit 6, as in escarp/pattern.py
  always_comb begin
    next_state = state;
    for (int i = 0; i < WIDTH; i++) begin
      next_data[i] = next_state[6] ^ next_state[5];
      next_state = {next_state[5:0], next_data[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEED;
      data <= '0;
    end else if (load) begin
      state <= start;
      data <= '0;
    end else if (enable) begin
      state <= next_state;
      data <= next_data;
    end

endmodule

`default_nettype wire
