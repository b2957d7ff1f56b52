// Word alignment of the byte on the marker frame, one marker word in every eight. Each slice first
// takes the slip at which its gearbox saw the marker and the word clock (modulo 8) in which it did.
// Arrivals are then taken against slice 0 within four words either way, and every slice is delayed
// to the latest. The alignment holds when, over two frames, every slice delivers the marker in the
// same words and no slice delivers it alone.
`default_nettype none

module word_align #(
  parameter int SLICES = 8,
  parameter logic [31:0] MARKER = 32'h40454051,
  parameter int SEARCH_WORDS = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic [SLICES-1:0] valid,
  input  logic [SLICES-1:0] marker_found,
  input  logic [SLICES-1:0][3:0] marker_slip,
  input  logic [SLICES-1:0][31:0] data,
  output logic [SLICES-1:0][3:0] slip,
  output logic [SLICES-1:0][1:0] word_delay,
  output logic busy,
  output logic done,
  output logic failed,
  output logic [3:0] cause
);

  localparam logic [3:0] CAUSE_NOT_FOUND = 4'd2, CAUSE_SKEW = 4'd3, CAUSE_VERIFY = 4'd4;

  typedef enum logic [2:0] {IDLE, SEARCH, PLACE, SETTLE, VERIFY, FINISH} state_type;

  state_type state;
  logic [6:0] words;
  logic [2:0] frame;
  logic [SLICES-1:0] found;
  logic [SLICES-1:0][2:0] arrival;
  logic [SLICES-1:0] at_marker;
  logic seen;

  // arrivals against slice 0, from -4 to +3 words
  logic [SLICES-1:0][3:0] relative;
  logic signed [3:0] latest;
  logic [SLICES-1:0][3:0] needed;
  logic too_far;

  always_comb begin
    latest = -4'sd4;
    too_far = 1'b0;
    for (int i = 0; i < SLICES; i++) begin
      relative[i] = {(arrival[i] - arrival[0]) >= 3'd4, arrival[i] - arrival[0]};
      if ($signed(relative[i]) > latest)
        latest = $signed(relative[i]);
    end
    for (int i = 0; i < SLICES; i++) begin
      needed[i] = 4'(latest) - relative[i];
      if (needed[i] > 4'd3)
        too_far = 1'b1;
    end
    for (int i = 0; i < SLICES; i++)
      at_marker[i] = valid[i] && (data[i] == MARKER);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      words <= '0;
      frame <= '0;
      found <= '0;
      arrival <= '0;
      seen <= 1'b0;
      slip <= '0;
      word_delay <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      cause <= '0;
    end else begin
      frame <= frame + 1'b1;
      case (state)
        IDLE:
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            failed <= 1'b0;
            cause <= '0;
            found <= '0;
            word_delay <= '0;
            words <= '0;
            state <= SEARCH;
          end

        SEARCH: begin
          for (int i = 0; i < SLICES; i++)
            if (!found[i] && marker_found[i]) begin
              found[i] <= 1'b1;
              slip[i] <= marker_slip[i];
              arrival[i] <= frame;
            end
          words <= words + 1'b1;
          if (found == '1) begin
            state <= PLACE;
          end else if (words == 7'(SEARCH_WORDS - 1)) begin
            failed <= 1'b1;
            cause <= CAUSE_NOT_FOUND;
            state <= FINISH;
          end
        end

        PLACE:
          if (too_far) begin
            failed <= 1'b1;
            cause <= CAUSE_SKEW;
            state <= FINISH;
          end else begin
            for (int i = 0; i < SLICES; i++)
              word_delay[i] <= 2'(needed[i]);
            words <= '0;
            state <= SETTLE;
          end

        // the new slips and delays reach the outputs within a few words
        SETTLE: begin
          words <= words + 1'b1;
          seen <= 1'b0;
          if (words == 7'd7) begin
            words <= '0;
            state <= VERIFY;
          end
        end

        VERIFY: begin
          words <= words + 1'b1;
          if (at_marker != '0 && at_marker != '1) begin
            failed <= 1'b1;
            cause <= CAUSE_VERIFY;
            state <= FINISH;
          end else begin
            if (at_marker == '1)
              seen <= 1'b1;
            if (words == 7'd15) begin
              if (!(seen || at_marker == '1)) begin
                failed <= 1'b1;
                cause <= CAUSE_VERIFY;
              end
              state <= FINISH;
            end
          end
        end

        FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule

`default_nettype wire
