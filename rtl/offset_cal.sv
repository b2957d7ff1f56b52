// Offset calibration of SLICERS slicers with their inputs shorted. Each trim is found by successive
// approximation, the sign first and then the magnitude from its MSB, and then a vernier on each
// slicer's threshold code the same way, every step decided by a majority of VOTES decisions taken
// after SETTLE clocks. The vernier's step is a threshold code, several to a trim step, so the
// residual is set by the vernier and not by the trim. Started with fine_only, only the vernier is
// searched and the trims are held. A slicer whose trim or vernier still has not flipped its
// decision at the end of its range is flagged in slicer_failed, and any flag sets failed.
//
// Each slicer's threshold code is its own code of the pass plus its vernier, a signed offset kept
// in sign and magnitude like the threshold code (a low sign raises the threshold). During the trim's
// magnitude steps the code is also moved by NUDGE against the direction of the slicer's trim. The
// search keeps the last trim that does not flip the decision, which alone leaves between zero and a
// whole trim step on the side of the original offset; moved by about half a step, it leaves about
// half a step either side, so the vernier's range is spent on both sides.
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
  // threshold codes moved during the trim's magnitude steps, about half a trim step
  parameter int NUDGE = 0,
  // magnitude bits of the vernier searched, at most 6: a range of +-63 threshold codes
  parameter int VERNIER_BITS = 6
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic fine_only,                     // with start: the vernier alone, trims held
  input  logic [SLICERS-1:0][8:0] code,      // each slicer's threshold code of the pass, sign and magnitude
  input  logic [SLICERS-1:0] decision,
  output logic [SLICERS-1:0][8:0] threshold,  // each slicer's threshold code, sign and magnitude
  output logic [SLICERS-1:0] trim_sign,
  output logic [SLICERS-1:0][3:0] trim_magnitude,
  output logic [SLICERS-1:0][6:0] vernier,    // sign in 6, magnitude in 5:0
  output logic busy,
  output logic done,
  output logic failed,
  output logic [SLICERS-1:0] slicer_failed
);

  localparam int WAIT_BITS = $clog2(SETTLE + VOTES + 1);
  localparam int VOTE_BITS = $clog2(VOTES + 1);
  localparam logic [2:0] TRIM_SIGN = 3'd4;
  localparam logic [2:0] VERNIER_SIGN = 3'(VERNIER_BITS);
  localparam logic [5:0] VERNIER_FULL = 6'((1 << VERNIER_BITS) - 1);

  initial
    assert (VERNIER_BITS >= 1 && VERNIER_BITS <= 6) else $fatal(1, "offset_cal: VERNIER_BITS %0d outside 1 to 6", VERNIER_BITS);

  typedef enum logic [1:0] {IDLE, SETTLING, VOTING} state_type;

  state_type state;
  logic [WAIT_BITS-1:0] count;
  logic fine;                     // the vernier is searched
  logic [2:0] step;               // the sign step, then the magnitude bit under test
  logic sign_step;
  logic [SLICERS-1:0][VOTE_BITS-1:0] highs;
  logic [SLICERS-1:0] first_high;
  logic [SLICERS-1:0] vote_high;
  logic [SLICERS-1:0] trim_out_of_range, out_of_range, trim_failed;
  logic [SLICERS-1:0][3:0] tested_magnitude;
  logic [SLICERS-1:0] vernier_sign;
  logic [SLICERS-1:0][5:0] vernier_magnitude, tested_vernier;
  logic last_vote;

  assign sign_step = fine ? (step == VERNIER_SIGN) : (step == TRIM_SIGN);

  // A slicer that reads high gets a trim that raises its threshold (a low threshold sign raises it
  // too), so its code is lowered while the trim's magnitude is searched, and raised for one that
  // reads low.
  logic nudging;
  assign nudging = busy && !fine && !sign_step;

  always_comb
    for (int i = 0; i < SLICERS; i++) begin
      logic [8:0] own;
      logic signed [9:0] value, offset;
      own = code[i];
      value = own[8] ? -$signed({2'b00, own[7:0]}) : $signed({2'b00, own[7:0]});
      offset = $signed({4'b0000, vernier_magnitude[i]});
      value = vernier_sign[i] ? value - offset : value + offset;
      if (nudging)
        value = first_high[i] ? value - 10'(NUDGE) : value + 10'(NUDGE);
      if (value > 10'sd255)
        value = 10'sd255;
      else if (value < -10'sd255)
        value = -10'sd255;
      threshold[i] = (value < 0) ? {1'b1, 8'(-value)} : {1'b0, 8'(value)};
      vernier[i] = {vernier_sign[i], vernier_magnitude[i]};
    end

  // the vote of this clock is counted here, not yet in highs
  assign last_vote = (state == VOTING) && (count == WAIT_BITS'(VOTES - 1));

  // a flipped decision means the bit under test overshoots; then the next bit is tried
  always_comb
    for (int i = 0; i < SLICERS; i++) begin
      vote_high[i] = ({1'b0, highs[i]} + (VOTE_BITS + 1)'(decision[i])) >= (VOTE_BITS + 1)'((VOTES + 1) / 2);
      trim_out_of_range[i] = (vote_high[i] == first_high[i]) && (trim_magnitude[i] == 4'hf);
      out_of_range[i] = (vote_high[i] == first_high[i]) && (vernier_magnitude[i] == VERNIER_FULL);
      tested_magnitude[i] = trim_magnitude[i];
      tested_vernier[i] = vernier_magnitude[i];
      if (vote_high[i] != first_high[i]) begin
        tested_magnitude[i] = tested_magnitude[i] & ~(4'b0001 << step);
        tested_vernier[i] = tested_vernier[i] & ~(6'b000001 << step);
      end
      if (step != 3'd0) begin
        tested_magnitude[i] = tested_magnitude[i] | (4'b0001 << (step - 3'd1));
        tested_vernier[i] = tested_vernier[i] | (6'b000001 << (step - 3'd1));
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      fine <= 1'b0;
      step <= '0;
      highs <= '0;
      first_high <= '0;
      trim_sign <= '0;
      trim_magnitude <= '0;
      vernier_sign <= '0;
      vernier_magnitude <= '0;
      trim_failed <= '0;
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
            fine <= fine_only;
            step <= fine_only ? VERNIER_SIGN : TRIM_SIGN;
            if (!fine_only) begin
              trim_sign <= '0;
              trim_magnitude <= '0;
            end
            vernier_sign <= '0;
            vernier_magnitude <= '0;
            trim_failed <= '0;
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
          if (sign_step) begin
            first_high[i] <= vote_high[i];
            if (fine) begin
              vernier_sign[i] <= !vote_high[i];
              vernier_magnitude[i] <= 6'b000001 << (VERNIER_BITS - 1);
            end else begin
              trim_sign[i] <= vote_high[i] ? HIGH_SIGN : ~HIGH_SIGN;
              trim_magnitude[i] <= 4'b1000;
            end
          end else if (fine) begin
            vernier_magnitude[i] <= tested_vernier[i];
          end else begin
            trim_magnitude[i] <= tested_magnitude[i];
          end

        if (sign_step) begin
          step <= step - 1'b1;
        end else if (step != 3'd0) begin
          step <= step - 1'b1;
        end else if (!fine) begin
          // the trim is found; its flags wait for the vernier's
          trim_failed <= trim_out_of_range;
          fine <= 1'b1;
          step <= VERNIER_SIGN;
        end else begin
          state <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
          slicer_failed <= trim_failed | out_of_range;
          failed <= ((trim_failed | out_of_range) != '0);
        end
      end
    end

endmodule

`default_nettype wire
