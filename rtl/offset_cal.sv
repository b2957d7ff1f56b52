// Offset calibration of SLICERS slicers with their inputs shorted. Each trim is found by successive
// approximation, the sign first and then the magnitude from its MSB, every step decided by a
// majority of VOTES decisions taken after SETTLE clocks. A slicer whose decision has still not
// flipped at the last trim code is flagged in slicer_failed, and any flag sets failed.
//
// Each slicer's threshold code is its own code of the pass, and during the magnitude steps that code
// moved by NUDGE against the direction of the slicer's trim. The search keeps the last trim that does not flip
// the decision, which alone leaves a residual between zero and a whole trim step on the side of the
// original offset; moved by about half a step, the balance it searches for lies half a step over, and
// the residual is centred on zero. The threshold code moves each slicer on its own, where a shared
// reference could not, and at the summer output within a clock.
`default_nettype none

module offset_cal #(
  parameter int SLICERS = 8,
  parameter int VOTES = 3,
  // Sign given to a slicer that decides high with zero trim. In rx_summer a low rs sinks the trim
  // current from outp and moves the threshold up, which takes out an offset that reads high.
  parameter logic HIGH_SIGN = 1'b0,
  // clocks from a trim change to the first decision that sees it: 1 on a bare slicer, more
  // behind the deserialiser and the receive FIFO
  parameter int SETTLE = 1,
  // threshold codes moved during the magnitude steps, about half a trim step
  parameter int NUDGE = 0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic [SLICERS-1:0][8:0] code,      // each slicer's threshold code of the pass, sign and magnitude
  input  logic [SLICERS-1:0] decision,
  output logic [SLICERS-1:0][8:0] threshold,  // each slicer's threshold code, sign and magnitude
  output logic [SLICERS-1:0] trim_sign,
  output logic [SLICERS-1:0][3:0] trim_magnitude,
  output logic busy,
  output logic done,
  output logic failed,
  output logic [SLICERS-1:0] slicer_failed
);

  localparam int WAIT_BITS = $clog2(SETTLE + VOTES + 1);
  localparam int VOTE_BITS = $clog2(VOTES + 1);

  typedef enum logic [1:0] {IDLE, SETTLING, VOTING} state_type;

  state_type state;
  logic [WAIT_BITS-1:0] count;
  logic [2:0] step;               // 4 for the sign, then the magnitude bit under test
  logic [SLICERS-1:0][VOTE_BITS-1:0] highs;
  logic [SLICERS-1:0] first_high;
  logic [SLICERS-1:0] vote_high;
  logic [SLICERS-1:0] out_of_range;
  logic [SLICERS-1:0][3:0] tested_magnitude;
  logic last_vote;

  // A slicer that reads high gets a trim that raises its threshold (a low threshold sign raises it
  // too), so its code is lowered while the magnitude is searched, and raised for one that reads low.
  logic searching;
  assign searching = busy && (step != 3'd4);

  always_comb
    for (int i = 0; i < SLICERS; i++) begin
      logic [8:0] own;
      logic signed [9:0] value;
      own = code[i];
      value = own[8] ? -$signed({2'b00, own[7:0]}) : $signed({2'b00, own[7:0]});
      if (searching)
        value = first_high[i] ? value - 10'(NUDGE) : value + 10'(NUDGE);
      if (value > 10'sd255)
        value = 10'sd255;
      else if (value < -10'sd255)
        value = -10'sd255;
      threshold[i] = (value < 0) ? {1'b1, 8'(-value)} : {1'b0, 8'(value)};
    end

  // the vote of this clock is counted here, not yet in highs
  assign last_vote = (state == VOTING) && (count == WAIT_BITS'(VOTES - 1));

  always_comb
    for (int i = 0; i < SLICERS; i++) begin
      vote_high[i] = ({1'b0, highs[i]} + (VOTE_BITS + 1)'(decision[i])) >= (VOTE_BITS + 1)'((VOTES + 1) / 2);
      out_of_range[i] = (vote_high[i] == first_high[i]) && (trim_magnitude[i] == 4'hf);
      // a flipped decision means the bit under test overshoots; then the next bit is tried
      tested_magnitude[i] = trim_magnitude[i];
      if (vote_high[i] != first_high[i])
        tested_magnitude[i] = tested_magnitude[i] & ~(4'b0001 << step[1:0]);
      if (step[1:0] != 2'd0)
        tested_magnitude[i] = tested_magnitude[i] | (4'b0001 << (step[1:0] - 2'd1));
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      step <= '0;
      highs <= '0;
      first_high <= '0;
      trim_sign <= '0;
      trim_magnitude <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      slicer_failed <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state <= SETTLING;
            count <= '0;
            step <= 3'd4;
            trim_sign <= '0;
            trim_magnitude <= '0;
            busy <= 1'b1;
            done <= 1'b0;
            failed <= 1'b0;
            slicer_failed <= '0;
          end

        SETTLING: begin
          highs <= '0;
          if (count == WAIT_BITS'(SETTLE - 1)) begin
            state <= VOTING;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        VOTING: begin
          for (int i = 0; i < SLICERS; i++)
            highs[i] <= highs[i] + VOTE_BITS'(decision[i]);
          if (count == WAIT_BITS'(VOTES - 1)) begin
            state <= SETTLING;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      // decide a step once its last vote is in
      if (last_vote) begin
        for (int i = 0; i < SLICERS; i++)
          if (step == 3'd4) begin
            first_high[i] <= vote_high[i];
            trim_sign[i] <= vote_high[i] ? HIGH_SIGN : ~HIGH_SIGN;
            trim_magnitude[i] <= 4'b1000;
          end else begin
            trim_magnitude[i] <= tested_magnitude[i];
          end
        if (step == 3'd0) begin
          state <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
          slicer_failed <= out_of_range;
          failed <= (out_of_range != '0);
        end
        step <= (step == 3'd4) ? 3'd3 : step - 1'b1;
      end
    end

endmodule

`default_nettype wire
