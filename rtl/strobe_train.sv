// Sampling-delay training of one slice. A delay index runs from 0 to 10 K + 31, coarse code i / K
// (at most 10) and fine code the rest, K being the fine codes that make up one coarse step, so that
// the index grows with the delay. Coarse centring scans both phases together over the whole range in
// steps of half a coarse step on the burst of levels 0 and 3. The burst's eye is open over most of a
// UI, so an eye is a run of clean points closed by errors on both sides: the even phase takes the
// closed run nearest the middle of the range (the longest open one if none is closed), and the odd
// phase the run nearest the even one, so that both sample neighbouring symbols. Fine centring walks
// one phase at a time up and then down from its centre and puts it midway between the last clean
// codes. A centre that the burst found clean can show errors on the data, whose eye is narrower and
// sits elsewhere under crosstalk and the DFE: the walk then seeks the nearest clean code within one
// coarse step above and then below the centre, and walks from there; none fails the step. Pairing tries the three ways of pairing even and odd samples into words. The checkers are
// cleared after every code change, which realigns them on the new symbol boundary.
`default_nettype none

module strobe_train #(
  parameter int SETTLE_WORDS = 6,
  parameter int WINDOW_WORDS = 16,
  parameter int WALK_STEP = 2,
  parameter logic [4:0] FINE_MIDDLE = 5'd16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic [1:0] mode,
  input  logic [4:0] fine_per_coarse,

  output logic clear_checks,
  input  logic check_valid,
  input  logic even_error,
  input  logic odd_error,
  input  logic stream_error,

  output logic [1:0] pairing,
  output logic [3:0] even_coarse,
  output logic [4:0] even_fine,
  output logic [3:0] odd_coarse,
  output logic [4:0] odd_fine,
  output logic busy,
  output logic done,
  output logic failed,
  output logic [3:0] cause
);

  localparam logic [1:0] MODE_COARSE = 2'd0, MODE_FINE = 2'd1;
  localparam logic [3:0] CAUSE_EVEN_EYE = 4'd2, CAUSE_ODD_EYE = 4'd3, CAUSE_SPLIT = 4'd4,
                         CAUSE_PAIRING = 4'd5, CAUSE_EVEN_CENTRE = 4'd6, CAUSE_ODD_CENTRE = 4'd7;
  localparam int COUNT_BITS = $clog2(SETTLE_WORDS + WINDOW_WORDS + 4);
  localparam logic [8:0] STEP = 9'(WALK_STEP);

  typedef enum logic [4:0] {
    IDLE, MEASURE, CONVERT,
    COARSE_NEXT, COARSE_ODD, COARSE_FIND, COARSE_PLACE, COARSE_PLACE_ODD,
    FINE_START, FINE_CENTRE, FINE_UP, FINE_UP_CHECK, FINE_DOWN_START, FINE_DOWN, FINE_DOWN_CHECK, FINE_PLACE,
    PAIR_CHECK, FINISH
  } state_type;

  state_type state, after_measure, after_convert;
  logic [COUNT_BITS-1:0] count;
  logic even_seen, odd_seen, stream_seen;
  logic [5:0] scan_point, scan_last;
  logic [8:0] scan_index;
  logic [31:0] even_pass, odd_pass;
  logic [5:0] even_twice, odd_twice;
  logic [5:0] best_distance, best_length;
  logic best_closed;
  logic [5:0] run_start;
  logic in_run, run_found, finding_odd;
  logic [8:0] even_index, odd_index, walk_index, edge_low, edge_high, index_max;
  logic walking_odd, seeking;
  logic [8:0] convert_rest;
  logic [3:0] convert_coarse;
  logic convert_odd;

  assign index_max = 9'(fine_per_coarse) * 9'd10 + 9'd31;

  function automatic logic [5:0] distance(input logic [5:0] a, input logic [5:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // scan points are half a coarse step apart
  logic [8:0] half_step;
  assign half_step = 9'(fine_per_coarse >> 1);

  function automatic logic [8:0] point_index(input logic [5:0] twice, input logic [8:0] half);
    logic [14:0] product;
    product = 15'(twice) * 15'(half);
    return 9'(product >> 1);
  endfunction

  // run search of the coarse scan, one point a clock; a run is closed when errors bound both ends
  logic here, run_ends, run_closed, take_run;
  logic [5:0] run_twice, run_length, target;
  assign here = (scan_point <= scan_last) && (finding_odd ? odd_pass[scan_point[4:0]] : even_pass[scan_point[4:0]]);
  assign run_ends = in_run && !here;
  assign run_twice = run_start + scan_point - 6'd1;
  assign run_length = scan_point - run_start;
  assign run_closed = (run_start != 6'd0) && (scan_point <= scan_last);
  assign target = finding_odd ? even_twice : scan_last;
  always_comb begin
    take_run = 1'b0;
    if (run_ends) begin
      if (run_closed && (!best_closed || distance(run_twice, target) < best_distance))
        take_run = 1'b1;
      else if (!run_closed && !best_closed && !run_found)
        take_run = 1'b1;
      else if (!run_closed && !best_closed
               && (finding_odd ? distance(run_twice, target) < best_distance : run_length > best_length))
        take_run = 1'b1;
    end
  end

  logic walking_seen;
  assign walking_seen = walking_odd ? odd_seen : even_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      after_measure <= IDLE;
      after_convert <= IDLE;
      count <= '0;
      even_seen <= 1'b0;
      odd_seen <= 1'b0;
      stream_seen <= 1'b0;
      scan_point <= '0;
      scan_last <= '0;
      scan_index <= '0;
      even_pass <= '0;
      odd_pass <= '0;
      even_twice <= '0;
      odd_twice <= '0;
      best_distance <= '1;
      best_length <= '0;
      best_closed <= 1'b0;
      run_start <= '0;
      in_run <= 1'b0;
      run_found <= 1'b0;
      finding_odd <= 1'b0;
      even_index <= '0;
      odd_index <= '0;
      walk_index <= '0;
      edge_low <= '0;
      edge_high <= '0;
      walking_odd <= 1'b0;
      seeking <= 1'b0;
      convert_rest <= '0;
      convert_coarse <= '0;
      convert_odd <= 1'b0;
      clear_checks <= 1'b0;
      pairing <= '0;
      even_coarse <= '0;
      even_fine <= FINE_MIDDLE;
      odd_coarse <= '0;
      odd_fine <= FINE_MIDDLE;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      cause <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            failed <= 1'b0;
            cause <= '0;
            count <= '0;
            state <= MEASURE;
            case (mode)
              MODE_COARSE: begin
                scan_point <= '0;
                scan_index <= '0;
                even_coarse <= '0;
                odd_coarse <= '0;
                even_fine <= '0;
                odd_fine <= '0;
                after_measure <= COARSE_NEXT;
              end
              MODE_FINE: begin
                walking_odd <= 1'b0;
                state <= FINE_START;
              end
              default: begin
                pairing <= '0;
                after_measure <= PAIR_CHECK;
              end
            endcase
          end

        // hold the checkers clear while the new code settles, then watch a window of words
        MEASURE: begin
          if (count < COUNT_BITS'(SETTLE_WORDS)) begin
            clear_checks <= 1'b1;
            even_seen <= 1'b0;
            odd_seen <= 1'b0;
            stream_seen <= 1'b0;
            count <= count + 1'b1;
          end else begin
            clear_checks <= 1'b0;
            even_seen <= even_seen | (check_valid & even_error);
            odd_seen <= odd_seen | (check_valid & odd_error);
            stream_seen <= stream_seen | (check_valid & stream_error);
            // two more clocks for the checkers' own registers
            if (count == COUNT_BITS'(SETTLE_WORDS + WINDOW_WORDS + 2)) begin
              count <= '0;
              state <= after_measure;
            end else if (check_valid || count >= COUNT_BITS'(SETTLE_WORDS + WINDOW_WORDS)) begin
              count <= count + 1'b1;
            end
          end
        end

        // an index into coarse and fine codes of one phase, by repeated subtraction
        CONVERT:
          if (convert_rest >= 9'(fine_per_coarse) && convert_coarse < 4'd10) begin
            convert_rest <= convert_rest - 9'(fine_per_coarse);
            convert_coarse <= convert_coarse + 1'b1;
          end else begin
            if (convert_odd) begin
              odd_coarse <= convert_coarse;
              odd_fine <= convert_rest[4:0];
            end else begin
              even_coarse <= convert_coarse;
              even_fine <= convert_rest[4:0];
            end
            count <= '0;
            state <= after_convert;
          end

        // coarse scan, both phases at once
        COARSE_NEXT: begin
          even_pass[scan_point[4:0]] <= !even_seen;
          odd_pass[scan_point[4:0]] <= !odd_seen;
          if (scan_index + half_step > index_max || scan_point == 6'd31) begin
            scan_last <= scan_point;
            scan_point <= '0;
            in_run <= 1'b0;
            run_found <= 1'b0;
            best_closed <= 1'b0;
            best_distance <= '1;
            best_length <= '0;
            finding_odd <= 1'b0;
            state <= COARSE_FIND;
          end else begin
            scan_point <= scan_point + 1'b1;
            scan_index <= scan_index + half_step;
            convert_rest <= scan_index + half_step;
            convert_coarse <= '0;
            convert_odd <= 1'b0;
            after_convert <= COARSE_ODD;
            after_measure <= COARSE_NEXT;
            state <= CONVERT;
          end
        end

        // the odd phase takes the same scan point as the even one
        COARSE_ODD: begin
          odd_coarse <= even_coarse;
          odd_fine <= even_fine;
          count <= '0;
          state <= MEASURE;
        end

        COARSE_FIND: begin
          if (here && !in_run) begin
            in_run <= 1'b1;
            run_start <= scan_point;
          end
          if (run_ends)
            in_run <= 1'b0;
          if (take_run) begin
            run_found <= 1'b1;
            best_closed <= run_closed;
            best_distance <= distance(run_twice, target);
            best_length <= run_length;
            if (finding_odd)
              odd_twice <= run_twice;
            else
              even_twice <= run_twice;
          end
          if (scan_point == scan_last + 6'd2) begin
            scan_point <= '0;
            in_run <= 1'b0;
            run_found <= 1'b0;
            best_closed <= 1'b0;
            best_distance <= '1;
            best_length <= '0;
            if (!run_found) begin
              failed <= 1'b1;
              cause <= finding_odd ? CAUSE_ODD_EYE : CAUSE_EVEN_EYE;
              state <= FINISH;
            end else if (!finding_odd) begin
              finding_odd <= 1'b1;
            end else begin
              state <= COARSE_PLACE;
            end
          end else begin
            scan_point <= scan_point + 1'b1;
          end
        end

        // both phases within two scan points of each other, each placed at its run's centre
        COARSE_PLACE:
          if (distance(even_twice, odd_twice) > 6'd4) begin
            failed <= 1'b1;
            cause <= CAUSE_SPLIT;
            state <= FINISH;
          end else begin
            even_index <= point_index(even_twice, half_step);
            odd_index <= point_index(odd_twice, half_step);
            convert_rest <= point_index(even_twice, half_step);
            convert_coarse <= '0;
            convert_odd <= 1'b0;
            after_convert <= COARSE_PLACE_ODD;
            state <= CONVERT;
          end

        COARSE_PLACE_ODD: begin
          convert_rest <= odd_index;
          convert_coarse <= '0;
          convert_odd <= 1'b1;
          after_convert <= FINISH;
          state <= CONVERT;
        end

        // fine centring of the walking phase, the other held at its centre
        FINE_START: begin
          seeking <= 1'b0;
          walk_index <= walking_odd ? odd_index : even_index;
          edge_high <= walking_odd ? odd_index : even_index;
          edge_low <= walking_odd ? odd_index : even_index;
          convert_rest <= walking_odd ? odd_index : even_index;
          convert_coarse <= '0;
          convert_odd <= walking_odd;
          after_convert <= MEASURE;
          after_measure <= FINE_CENTRE;
          state <= CONVERT;
        end

        // a centre with errors is kept in edge_low and edge_high while the walk seeks a clean code
        FINE_CENTRE: begin
          seeking <= walking_seen;
          state <= FINE_UP;
        end

        FINE_UP:
          if (walk_index + STEP > index_max
              || (seeking && walk_index + STEP > edge_low + 9'(fine_per_coarse))) begin
            state <= FINE_DOWN_START;
          end else begin
            walk_index <= walk_index + STEP;
            convert_rest <= walk_index + STEP;
            convert_coarse <= '0;
            convert_odd <= walking_odd;
            after_convert <= MEASURE;
            after_measure <= FINE_UP_CHECK;
            state <= CONVERT;
          end

        FINE_UP_CHECK:
          if (seeking) begin
            // the first clean code above a dirty centre is the run's low edge
            if (!walking_seen) begin
              seeking <= 1'b0;
              edge_low <= walk_index;
              edge_high <= walk_index;
            end
            state <= FINE_UP;
          end else if (walking_seen) begin
            state <= FINE_DOWN_START;
          end else begin
            edge_high <= walk_index;
            state <= FINE_UP;
          end

        // down from the run's low edge, which is the centre unless the seek moved it
        FINE_DOWN_START: begin
          walk_index <= edge_low;
          state <= FINE_DOWN;
        end

        FINE_DOWN:
          if (walk_index < STEP
              || (seeking && walk_index + 9'(fine_per_coarse) < edge_high + STEP)) begin
            state <= FINE_PLACE;
          end else begin
            walk_index <= walk_index - STEP;
            convert_rest <= walk_index - STEP;
            convert_coarse <= '0;
            convert_odd <= walking_odd;
            after_convert <= MEASURE;
            after_measure <= FINE_DOWN_CHECK;
            state <= CONVERT;
          end

        FINE_DOWN_CHECK:
          if (seeking) begin
            // the first clean code below a dirty centre is the run's high edge
            if (!walking_seen) begin
              seeking <= 1'b0;
              edge_low <= walk_index;
              edge_high <= walk_index;
            end
            state <= FINE_DOWN;
          end else if (walking_seen) begin
            state <= FINE_PLACE;
          end else begin
            edge_low <= walk_index;
            state <= FINE_DOWN;
          end

        // midway between the last clean codes; then the other phase
        FINE_PLACE: if (seeking) begin
          failed <= 1'b1;
          cause <= walking_odd ? CAUSE_ODD_CENTRE : CAUSE_EVEN_CENTRE;
          state <= FINISH;
        end else begin
          if (walking_odd)
            odd_index <= 9'((10'(edge_low) + 10'(edge_high)) >> 1);
          else
            even_index <= 9'((10'(edge_low) + 10'(edge_high)) >> 1);
          convert_rest <= 9'((10'(edge_low) + 10'(edge_high)) >> 1);
          convert_coarse <= '0;
          convert_odd <= walking_odd;
          walking_odd <= 1'b1;
          if (walking_odd)
            after_convert <= FINISH;
          else
            after_convert <= FINE_START;
          state <= CONVERT;
        end

        PAIR_CHECK:
          if (!stream_seen) begin
            state <= FINISH;
          end else if (pairing == 2'd2) begin
            failed <= 1'b1;
            cause <= CAUSE_PAIRING;
            state <= FINISH;
          end else begin
            pairing <= pairing + 1'b1;
            count <= '0;
            state <= MEASURE;
          end

        FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          clear_checks <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule

`default_nettype wire
