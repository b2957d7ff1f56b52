// Training sequencer of the byte. From train_start it enables the receiver and releases the
// dividers, trims every slicer with its inputs shorted at threshold code zero and at both outer
// codes, centres the sampling delays coarsely on the burst of levels 0 and 3 with the DFE off,
// pairs the phases, trains levels and references and then the DFE, centres the delays finely, pairs
// again, trains the DFE once more, calibrates the verniers again with the DFE weights on, aligns the
// words on the marker frame and checks the PRBS. Every step and every search in it has a time-out,
// and a failure ends in failed with the step and its cause in status.
//
// Each calibration pass moves the references (all onto the calibration code, and the calibration
// reference by the pass's difference), whose 1 pF decoupling behind about 36 kohm settles in 36 ns a
// time constant. A pass therefore starts REFERENCE_SETTLE words after its step begins, and after the
// last pass the references return to their operating codes for as long again before the sampling
// delays are centred: 256 words, 512 ns, are 14 time constants, which leave 0.1 uV of a 100 mV move.
//
// With the DFE weights on, the vernier is searched four times under the zero-code pass's references:
// each phase in turn, while the other phase's data slicers hold level 1 and then level 2, whose
// ideal DFE terms are equal and opposite. Each search restarts the step's time-out.
`default_nettype none

module train_seq #(
  parameter int SLICES = 8,
  parameter int ENABLE_WORDS = 16,
  parameter int CHECK_WORDS = 64,
  // the read pipeline's longest latency, all three words of the gearbox's delay included
  parameter int REFILL_WORDS = 16,
  parameter int REFERENCE_SETTLE = 256,
  parameter logic [15:0] LIMIT_START = 16'd512,
  parameter logic [15:0] LIMIT_OFFSET = 16'd512,
  parameter logic [15:0] LIMIT_COARSE = 16'd2048,
  parameter logic [15:0] LIMIT_PAIR = 16'd512,
  parameter logic [15:0] LIMIT_LMS = 16'd2048,
  parameter logic [15:0] LIMIT_FINE = 16'd24576,
  parameter logic [15:0] LIMIT_ALIGN = 16'd512,
  parameter logic [15:0] LIMIT_CHECK = 16'd256
) (
  input  logic clk,
  input  logic rst_n,
  input  logic train_start,

  // receiver controls
  output logic rx_enable,
  output logic cal,
  output logic divider_reset,
  output logic [1:0] training_pattern,
  input  logic [SLICES-1:0] gearbox_ready,
  input  logic [SLICES-1:0] fifo_error,

  // offset calibration: pass 0 at threshold zero, 1 at +outer, 2 at -outer, 3 with the weights on
  // (offset_fine: the vernier alone); the weights-on searches, searched phase in 1 (odd) and the
  // other phase's held level in 0 (level 1 or 2)
  output logic offset_start,
  output logic offset_fine,
  output logic offset_active,
  output logic [1:0] offset_pass,
  output logic [1:0] weights_search,
  output logic offset_store,
  output logic [1:0] store_pass,
  output logic [1:0] store_search,
  input  logic [SLICES-1:0] offset_done,
  input  logic [SLICES-1:0] offset_failed,

  // sampling delays and pairing
  output logic strobe_start,
  output logic [1:0] strobe_mode,
  output logic data_checks,
  input  logic [SLICES-1:0] strobe_done,
  input  logic [SLICES-1:0] strobe_failed,
  input  logic [SLICES-1:0][3:0] strobe_cause,

  // levels, references and DFE
  output logic lms_start,
  output logic lms_fresh,
  output logic lms_adapt_weights,
  output logic [1:0] lms_first_gear,
  input  logic [SLICES-1:0] lms_done,

  // word alignment
  output logic align_start,
  input  logic align_done,
  input  logic align_failed,
  input  logic [3:0] align_cause,

  // final check
  output logic check_clear,
  input  logic [SLICES-1:0] check_locked,
  input  logic [SLICES-1:0] check_errors,

  output logic busy,
  output logic done,
  output logic failed,
  output logic [7:0] status,
  output logic [31:0] training_words
);

  localparam logic [1:0] PATTERN_PRBS = 2'd0, PATTERN_BURST = 2'd1, PATTERN_MARKER = 2'd2;
  localparam logic [1:0] STROBE_COARSE = 2'd0, STROBE_FINE = 2'd1, STROBE_PAIR = 2'd2;
  localparam logic [3:0] CAUSE_TIMEOUT = 4'd1, CAUSE_RANGE = 4'd2, CAUSE_ERRORS = 4'd3, CAUSE_FIFO = 4'd8;

  // step numbers, reported in status[7:4]; the failed state itself is never reported, so every
  // reported step fits four bits
  typedef enum logic [4:0] {
    IDLE = 5'd0, START = 5'd1, OFFSET = 5'd2, OUTER_PLUS = 5'd3, OUTER_MINUS = 5'd4,
    CENTRE_COARSE = 5'd5, PAIR_BURST = 5'd6, LEVELS = 5'd7, DFE_ADAPT = 5'd8, CENTRE_FINE = 5'd9,
    PAIR_DATA = 5'd10, DFE_AGAIN = 5'd11, WEIGHTS_ON = 5'd12, WORD_ALIGN = 5'd13, PRBS_CHECK = 5'd14,
    DONE = 5'd15, FAILED = 5'd16
  } step_type;

  step_type step;
  logic [15:0] step_words, limit;
  logic entered;        // the clock after a step's start pulse, when engines have cleared done
  logic enabled;
  logic releasing;      // the last pass is stored and the references return to their operating codes
  logic [1:0] search;   // weights-on search: the odd phase searched in 1, level 2 held in 0

  always_comb
    case (step)
      START: limit = LIMIT_START;
      OFFSET, OUTER_PLUS, OUTER_MINUS, WEIGHTS_ON: limit = LIMIT_OFFSET;
      CENTRE_COARSE: limit = LIMIT_COARSE;
      PAIR_BURST, PAIR_DATA: limit = LIMIT_PAIR;
      LEVELS, DFE_ADAPT, DFE_AGAIN: limit = LIMIT_LMS;
      CENTRE_FINE: limit = LIMIT_FINE;
      WORD_ALIGN: limit = LIMIT_ALIGN;
      default: limit = LIMIT_CHECK;
    endcase

  // controls of each step
  always_comb begin
    rx_enable = (step != IDLE) || done;
    cal = ((step == OFFSET) || (step == OUTER_PLUS) || (step == OUTER_MINUS) || (step == WEIGHTS_ON))
          && !releasing;
    offset_active = cal;
    case (step)
      OFFSET: offset_pass = 2'd0;
      OUTER_PLUS: offset_pass = 2'd1;
      OUTER_MINUS: offset_pass = 2'd2;
      WEIGHTS_ON: offset_pass = 2'd3;
      default: offset_pass = 2'd0;
    endcase
    offset_fine = (step == WEIGHTS_ON);
    weights_search = search;
    case (step)
      CENTRE_COARSE, PAIR_BURST: training_pattern = PATTERN_BURST;
      WORD_ALIGN: training_pattern = PATTERN_MARKER;
      default: training_pattern = PATTERN_PRBS;
    endcase
    case (step)
      CENTRE_FINE: strobe_mode = STROBE_FINE;
      PAIR_BURST, PAIR_DATA: strobe_mode = STROBE_PAIR;
      default: strobe_mode = STROBE_COARSE;
    endcase
    data_checks = (step == CENTRE_FINE) || (step == PAIR_DATA) || (step == PRBS_CHECK);
    lms_fresh = (step == LEVELS);
    lms_adapt_weights = (step == DFE_ADAPT) || (step == DFE_AGAIN);
    lms_first_gear = (step == DFE_AGAIN) ? 2'd1 : 2'd0;
  end

  task automatic enter(input step_type next);
    step <= next;
    step_words <= '0;
    entered <= 1'b0;
  endtask

  task automatic fail(input logic [3:0] cause);
    status <= {step[3:0], cause};
    failed <= 1'b1;
    busy <= 1'b0;
    step <= FAILED;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= IDLE;
      step_words <= '0;
      entered <= 1'b0;
      enabled <= 1'b0;
      releasing <= 1'b0;
      search <= '0;
      divider_reset <= 1'b1;
      offset_start <= 1'b0;
      offset_store <= 1'b0;
      store_pass <= '0;
      store_search <= '0;
      strobe_start <= 1'b0;
      lms_start <= 1'b0;
      align_start <= 1'b0;
      check_clear <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      status <= '0;
      training_words <= '0;
    end else begin
      offset_start <= 1'b0;
      offset_store <= 1'b0;
      strobe_start <= 1'b0;
      lms_start <= 1'b0;
      align_start <= 1'b0;
      if (busy)
        training_words <= training_words + 1'b1;

      if (step != IDLE && step != DONE && step != FAILED) begin
        step_words <= step_words + 1'b1;
        entered <= 1'b1;
      end

      if (train_start && !busy) begin
        busy <= 1'b1;
        done <= 1'b0;
        failed <= 1'b0;
        status <= '0;
        training_words <= '0;
        enabled <= 1'b0;
        releasing <= 1'b0;
        search <= '0;
        divider_reset <= 1'b1;
        enter(START);
      end else if (busy && step_words == limit) begin
        fail(CAUSE_TIMEOUT);
      end else if (busy && step > START && fifo_error != '0) begin
        fail(CAUSE_FIFO);
      end else begin
        case (step)
          // enable the receiver, release the dividers, wait for every FIFO to start
          START:
            if (!enabled) begin
              if (step_words == 16'(ENABLE_WORDS)) begin
                enabled <= 1'b1;
                divider_reset <= 1'b0;
              end
            end else if (gearbox_ready == '1) begin
              enter(OFFSET);
            end

          // each pass starts once its references have settled; its done is read from the second clock
          // after its start, when the engines have cleared it
          OFFSET, OUTER_PLUS, OUTER_MINUS:
            if (releasing) begin
              if (step_words == 16'(REFERENCE_SETTLE)) begin
                releasing <= 1'b0;
                strobe_start <= 1'b1;
                enter(CENTRE_COARSE);
              end
            end else if (step_words == 16'(REFERENCE_SETTLE)) begin
              offset_start <= 1'b1;
            end else if (step_words > 16'(REFERENCE_SETTLE + 1) && offset_done == '1) begin
              // the pass goes with the store, since the step moves on in the same clock
              offset_store <= 1'b1;
              store_pass <= offset_pass;
              if (offset_failed != '0) begin
                fail(CAUSE_RANGE);
              end else if (step == OUTER_MINUS) begin
                releasing <= 1'b1;
                step_words <= '0;
              end else if (step == OFFSET) begin
                enter(OUTER_PLUS);
              end else begin
                enter(OUTER_MINUS);
              end
            end

          // each search starts as the references have settled or as the last search is stored, and
          // the step's time-out restarts with it
          WEIGHTS_ON:
            if (releasing) begin
              if (step_words == 16'(REFERENCE_SETTLE)) begin
                releasing <= 1'b0;
                align_start <= 1'b1;
                enter(WORD_ALIGN);
              end
            end else if (step_words == 16'(REFERENCE_SETTLE)) begin
              offset_start <= 1'b1;
            end else if (step_words > 16'(REFERENCE_SETTLE + 1) && offset_done == '1) begin
              offset_store <= 1'b1;
              store_pass <= offset_pass;
              store_search <= search;
              if (offset_failed != '0) begin
                fail(CAUSE_RANGE);
              end else if (search == 2'd3) begin
                releasing <= 1'b1;
                step_words <= '0;
              end else begin
                search <= search + 1'b1;
                step_words <= 16'(REFERENCE_SETTLE);
              end
            end

          CENTRE_COARSE, PAIR_BURST, CENTRE_FINE, PAIR_DATA:
            if (entered && strobe_done == '1) begin
              if (strobe_failed != '0) begin
                for (int i = SLICES - 1; i >= 0; i--)
                  if (strobe_failed[i])
                    status <= {step[3:0], strobe_cause[i]};
                failed <= 1'b1;
                busy <= 1'b0;
                step <= FAILED;
              end else if (step == CENTRE_COARSE) begin
                strobe_start <= 1'b1;
                enter(PAIR_BURST);
              end else if (step == PAIR_BURST) begin
                lms_start <= 1'b1;
                enter(LEVELS);
              end else if (step == CENTRE_FINE) begin
                strobe_start <= 1'b1;
                enter(PAIR_DATA);
              end else begin
                lms_start <= 1'b1;
                enter(DFE_AGAIN);
              end
            end

          LEVELS, DFE_ADAPT, DFE_AGAIN:
            if (entered && lms_done == '1) begin
              if (step == LEVELS) begin
                lms_start <= 1'b1;
                enter(DFE_ADAPT);
              end else if (step == DFE_ADAPT) begin
                strobe_start <= 1'b1;
                enter(CENTRE_FINE);
              end else begin
                search <= '0;
                enter(WEIGHTS_ON);
              end
            end

          WORD_ALIGN:
            if (entered && align_done) begin
              if (align_failed) begin
                fail(align_cause);
              end else begin
                check_clear <= 1'b1;
                enter(PRBS_CHECK);
              end
            end

          // the checkers are cleared while the PRBS refills the pipeline, then watched
          PRBS_CHECK:
            if (step_words == 16'(REFILL_WORDS)) begin
              check_clear <= 1'b0;
            end else if (step_words == 16'(REFILL_WORDS + CHECK_WORDS)) begin
              if (check_locked != '1 || check_errors != '0) begin
                fail(CAUSE_ERRORS);
              end else begin
                step <= DONE;
                done <= 1'b1;
                busy <= 1'b0;
                status <= {DONE[3:0], 4'd0};
              end
            end

          default: ;
        endcase
      end
    end

endmodule

`default_nettype wire
