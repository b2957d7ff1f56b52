// Sign-sign LMS of one slice. The error slicer is pointed at one level at a time, with the DFE weight
// of one data summer, in six slots: levels 0 and 1 with the low summer's weight, 1 and 2 with the
// middle one's, 2 and 3 with the high one's. Each word moves the level estimate by the sign of the
// error votes of its symbols at that level, and the weight of each phase by the sign of the error
// votes times the sign of the other phase's previous symbol. Data references sit midway between
// their two levels, and the step falls from one code a word to a sixteenth over three gears. The
// sampled outer levels can lie past the ends of the reference range (level 0 by 20 mV at ss), so the
// error summer's threshold DAC takes level 0 down and level 3 up by REACH codes, and the outer data
// summers by half as much.
`default_nettype none

module lms #(
  parameter int FRACTION = 4,
  parameter int WORDS_GEAR0 = 48,
  parameter int WORDS_GEAR1 = 32,
  parameter int WORDS_GEAR2 = 32,
  parameter logic [7:0] REACH = 8'd128,
  parameter logic [31:0] LEVEL_START = {8'd232, 8'd168, 8'd88, 8'd24}
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic fresh,
  input  logic adapt_weights,
  input  logic [1:0] first_gear,
  input  logic valid,
  input  logic first_phase,
  input  logic [15:0][1:0] level,
  input  logic [15:0] bubble,
  input  logic [15:0] error,
  output logic busy,
  output logic done,
  output logic [7:0] vref,
  output logic [7:0] vref_low,
  output logic [7:0] vref_high,
  output logic [7:0] vref_error,
  output logic [7:0][4:0] weight,
  output logic [7:0][8:0] threshold
);

  localparam int LEVEL_BITS = 8 + FRACTION;
  localparam int WEIGHT_BITS = 5 + FRACTION;
  localparam int WORD_BITS = 8;

  // slot s: level LEVEL_OF[s], weight WEIGHT_OF[s]
  function automatic logic [1:0] level_of(input logic [2:0] slot);
    case (slot)
      3'd0: return 2'd0;
      3'd1, 3'd2: return 2'd1;
      3'd3, 3'd4: return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  function automatic logic [1:0] weight_of(input logic [2:0] slot);
    case (slot)
      3'd0, 3'd1: return 2'd0;
      3'd2, 3'd3: return 2'd1;
      default: return 2'd2;
    endcase
  endfunction

  function automatic logic [7:0] rounded_level(input logic [LEVEL_BITS-1:0] value);
    logic [LEVEL_BITS:0] sum;
    sum = {1'b0, value} + (LEVEL_BITS + 1)'(1 << (FRACTION - 1));
    return sum[LEVEL_BITS] ? 8'hff : sum[LEVEL_BITS-1:FRACTION];
  endfunction

  function automatic logic [4:0] rounded_weight(input logic [WEIGHT_BITS-1:0] value);
    logic [WEIGHT_BITS:0] sum;
    sum = {1'b0, value} + (WEIGHT_BITS + 1)'(1 << (FRACTION - 1));
    return sum[WEIGHT_BITS] ? 5'h1f : sum[WEIGHT_BITS-1:FRACTION];
  endfunction

  function automatic logic [LEVEL_BITS-1:0] midway(input logic [LEVEL_BITS-1:0] low, input logic [LEVEL_BITS-1:0] high);
    logic [LEVEL_BITS:0] sum;
    sum = {1'b0, low} + {1'b0, high};
    return sum[LEVEL_BITS:1];
  endfunction

  logic [3:0][LEVEL_BITS-1:0] level_estimate;
  logic [1:0][2:0][WEIGHT_BITS-1:0] weight_estimate;   // [phase][summer]
  logic [2:0] slot;
  logic [1:0] gear;
  logic [WORD_BITS-1:0] words;
  logic [1:0] last_level;
  logic last_bubble;

  logic [1:0] target_level, target_weight;
  assign target_level = level_of(slot);
  assign target_weight = weight_of(slot);

  // votes of this word
  logic signed [5:0] level_vote;
  logic signed [4:0] even_vote, odd_vote;
  logic [1:0] previous;
  logic previous_bubble, phase, agree, previous_high;

  always_comb begin
    level_vote = '0;
    even_vote = '0;
    odd_vote = '0;
    previous = '0;
    previous_bubble = 1'b0;
    phase = 1'b0;
    agree = 1'b0;
    previous_high = 1'b0;
    for (int k = 0; k < 16; k++) begin
      previous = (k == 0) ? last_level : level[k - 1];
      previous_bubble = (k == 0) ? last_bubble : bubble[k - 1];
      phase = first_phase ^ k[0];
      previous_high = previous[1];
      if (level[k] == target_level && !bubble[k]) begin
        level_vote = error[k] ? level_vote + 6'sd1 : level_vote - 6'sd1;
        if (!previous_bubble) begin
          agree = error[k] ~^ previous_high;
          if (phase)
            odd_vote = agree ? odd_vote + 5'sd1 : odd_vote - 5'sd1;
          else
            even_vote = agree ? even_vote + 5'sd1 : even_vote - 5'sd1;
        end
      end
    end
  end

  logic [LEVEL_BITS-1:0] level_step;
  logic [WEIGHT_BITS-1:0] weight_step;
  always_comb
    case (gear)
      2'd0: begin
        level_step = LEVEL_BITS'(1 << FRACTION);
        weight_step = WEIGHT_BITS'(1 << FRACTION);
      end
      2'd1: begin
        level_step = LEVEL_BITS'(1 << (FRACTION - 2));
        weight_step = WEIGHT_BITS'(1 << (FRACTION - 2));
      end
      default: begin
        level_step = LEVEL_BITS'(1);
        weight_step = WEIGHT_BITS'(1);
      end
    endcase

  function automatic logic [LEVEL_BITS-1:0] moved_level(input logic [LEVEL_BITS-1:0] value,
                                                        input logic signed [5:0] vote,
                                                        input logic [LEVEL_BITS-1:0] step);
    logic [LEVEL_BITS:0] sum;
    if (vote > 0) begin
      sum = {1'b0, value} + {1'b0, step};
      return sum[LEVEL_BITS] ? {LEVEL_BITS{1'b1}} : sum[LEVEL_BITS-1:0];
    end else if (vote < 0) begin
      return (value < step) ? '0 : value - step;
    end
    return value;
  endfunction

  function automatic logic [WEIGHT_BITS-1:0] moved_weight(input logic [WEIGHT_BITS-1:0] value,
                                                          input logic signed [4:0] vote,
                                                          input logic [WEIGHT_BITS-1:0] step);
    logic [WEIGHT_BITS:0] sum;
    if (vote > 0) begin
      sum = {1'b0, value} + {1'b0, step};
      return sum[WEIGHT_BITS] ? {WEIGHT_BITS{1'b1}} : sum[WEIGHT_BITS-1:0];
    end else if (vote < 0) begin
      return (value < step) ? '0 : value - step;
    end
    return value;
  endfunction

  logic [WORD_BITS-1:0] slot_words;
  always_comb
    case (gear)
      2'd0: slot_words = WORD_BITS'(WORDS_GEAR0 - 1);
      2'd1: slot_words = WORD_BITS'(WORDS_GEAR1 - 1);
      default: slot_words = WORD_BITS'(WORDS_GEAR2 - 1);
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 4; k++)
        level_estimate[k] <= LEVEL_BITS'(LEVEL_START[8 * k +: 8]) << FRACTION;
      weight_estimate <= '0;
      slot <= '0;
      gear <= '0;
      words <= '0;
      last_level <= '0;
      last_bubble <= 1'b1;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      if (valid) begin
        last_level <= level[15];
        last_bubble <= bubble[15];
      end
      if (start) begin
        busy <= 1'b1;
        done <= 1'b0;
        slot <= '0;
        gear <= first_gear;
        words <= '0;
        if (fresh) begin
          for (int k = 0; k < 4; k++)
            level_estimate[k] <= LEVEL_BITS'(LEVEL_START[8 * k +: 8]) << FRACTION;
          weight_estimate <= '0;
        end
      end else if (busy && valid) begin
        level_estimate[target_level] <= moved_level(level_estimate[target_level], level_vote, level_step);
        if (adapt_weights) begin
          weight_estimate[0][target_weight] <= moved_weight(weight_estimate[0][target_weight], even_vote, weight_step);
          weight_estimate[1][target_weight] <= moved_weight(weight_estimate[1][target_weight], odd_vote, weight_step);
        end
        if (words == slot_words) begin
          words <= '0;
          if (slot == 3'd5) begin
            slot <= '0;
            if (gear == 2'd2) begin
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              gear <= gear + 1'b1;
            end
          end else begin
            slot <= slot + 1'b1;
          end
        end else begin
          words <= words + 1'b1;
        end
      end
    end

  // codes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vref <= '0;
      vref_low <= '0;
      vref_high <= '0;
      vref_error <= '0;
      weight <= '0;
      threshold <= '0;
    end else begin
      vref_low <= rounded_level(midway(level_estimate[0], level_estimate[1]));
      vref <= rounded_level(midway(level_estimate[1], level_estimate[2]));
      vref_high <= rounded_level(midway(level_estimate[2], level_estimate[3]));
      vref_error <= rounded_level(level_estimate[target_level]);
      for (int summer = 0; summer < 3; summer++) begin
        weight[summer] <= rounded_weight(weight_estimate[0][summer]);
        weight[4 + summer] <= rounded_weight(weight_estimate[1][summer]);
      end
      weight[3] <= rounded_weight(weight_estimate[0][target_weight]);
      weight[7] <= rounded_weight(weight_estimate[1][target_weight]);
      // threshold DACs, sign and magnitude, a set sign moving the threshold down
      for (int phase = 0; phase < 2; phase++) begin
        threshold[4 * phase] <= {1'b1, REACH >> 1};
        threshold[4 * phase + 1] <= '0;
        threshold[4 * phase + 2] <= {1'b0, REACH >> 1};
        threshold[4 * phase + 3] <= (target_level == 2'd0) ? {1'b1, REACH}
                                  : (target_level == 2'd3) ? {1'b0, REACH} : 9'd0;
      end
    end

endmodule

`default_nettype wire
