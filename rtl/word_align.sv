// Word alignment of the byte on the marker frame, one marker word in every eight. Each slice takes
// the slip at which its gearbox saw the marker together with the word clock (modulo 8) in which it
// did, and every slice is delayed so that all deliver the marker in one word, the latest arrival's
// plus a spare word. A later search can then move a slice across a word boundary by changing slip
// and delay together. The alignment holds when, in each of the verify frames, every slice delivers
// the marker in the same word and no slice delivers it alone.
`default_nettype none

module word_align #(
  parameter int SLICES = 8,
  parameter logic [31:0] MARKER = 32'h40454051,
  parameter int SEARCH_WORDS = 64,
  parameter int VERIFY_FRAMES = 4,
  // Any other 16 symbols of the frame differ from the marker in six symbols or more, so a marker
  // with two wrong symbols is still taken; a slice that loses more has no eye for the frame.
  parameter int MARKER_ERRORS = 2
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
  localparam int VERIFY_WORDS = 8 * VERIFY_FRAMES;

  typedef enum logic [2:0] {IDLE, SEARCH, PLACE, SETTLE, VERIFY, FINISH} state_type;

  state_type state;
  logic [6:0] words;
  logic [2:0] frame;
  logic [SLICES-1:0] found;
  logic [SLICES-1:0][2:0] arrival;
  logic [3:0] markers_seen;

  // symbols of a word that differ from the marker
  function automatic logic [4:0] marker_errors(input logic [31:0] word);
    logic [4:0] count;
    count = '0;
    for (int k = 0; k < 16; k++)
      if (word[2 * k +: 2] != MARKER[2 * k +: 2])
        count = count + 1'b1;
    return count;
  endfunction

  logic [SLICES-1:0] at_marker;
  always_comb
    for (int i = 0; i < SLICES; i++)
      at_marker[i] = valid[i] && (marker_errors(data[i]) <= 5'(MARKER_ERRORS));

  // arrivals against slice 0, from -4 to +3 words
  logic [SLICES-1:0][3:0] relative;
  logic signed [3:0] latest, earliest;
  logic [SLICES-1:0][3:0] needed;
  logic too_far;

  always_comb begin
    latest = -4'sd4;
    earliest = 4'sd3;
    for (int i = 0; i < SLICES; i++) begin
      relative[i] = {(arrival[i] - arrival[0]) >= 3'd4, arrival[i] - arrival[0]};
      if ($signed(relative[i]) > latest)
        latest = $signed(relative[i]);
      if ($signed(relative[i]) < earliest)
        earliest = $signed(relative[i]);
    end

    // Arrivals over two words leave every slice a spare word each way. Over three, the earliest
    // slice takes the longest delay and has no spare above it.
    too_far = (latest - earliest) > 4'sd2;
    for (int i = 0; i < SLICES; i++)
      needed[i] = 4'(latest) - relative[i] + 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      words <= '0;
      frame <= '0;
      found <= '0;
      arrival <= '0;
      markers_seen <= '0;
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

        // slip and arrival from the same marker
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
          markers_seen <= '0;
          if (words == 7'd7) begin
            words <= '0;
            state <= VERIFY;
          end
        end

        // the marker in one word of every frame, in all slices at once
        VERIFY: begin
          words <= words + 1'b1;
          if (at_marker == '1)
            markers_seen <= markers_seen + 1'b1;
          if (at_marker != '0 && at_marker != '1) begin
            failed <= 1'b1;
            cause <= CAUSE_VERIFY;
            state <= FINISH;
          end else if (words == 7'(VERIFY_WORDS - 1)) begin
            if (markers_seen + 4'(at_marker == '1) != 4'(VERIFY_FRAMES)) begin
              failed <= 1'b1;
              cause <= CAUSE_VERIFY;
            end
            state <= FINISH;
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
