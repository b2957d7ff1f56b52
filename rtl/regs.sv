// Register block of the byte on a 32-bit word-addressed bus, described in doc/registers.rst. Every
// trained code is held here: while training runs, each code follows the engine that trains it (the
// trims and verniers are stored at the end of each calibration pass, and the verniers' change with
// the DFE weights on at the end of each phase's second weights-on search) and bus writes to codes
// are ignored; at any other time the bus reads and writes them.
`default_nettype none

module regs #(
  parameter int SLICES = 8,
  parameter logic [4:0] FINE_PER_COARSE = 5'd24
) (
  input  logic clk,
  input  logic rst_n,

  // bus
  input  logic [9:0] address,
  input  logic write,
  input  logic [31:0] write_data,
  output logic [31:0] read_data,

  // control and status
  output logic train_start,
  output logic transmit_prbs,
  output logic [4:0] fine_per_coarse,
  input  logic busy,
  input  logic done,
  input  logic failed,
  input  logic [7:0] status,
  input  logic [31:0] training_words,
  input  logic [SLICES-1:0][7:0] slicer_failed,

  // trained codes from the engines
  input  logic [SLICES-1:0][3:0][7:0] lms_reference,
  input  logic [SLICES-1:0][7:0][4:0] lms_weight,
  input  logic [SLICES-1:0][7:0][8:0] lms_threshold,
  input  logic [SLICES-1:0][3:0] strobe_even_coarse,
  input  logic [SLICES-1:0][4:0] strobe_even_fine,
  input  logic [SLICES-1:0][3:0] strobe_odd_coarse,
  input  logic [SLICES-1:0][4:0] strobe_odd_fine,
  input  logic [SLICES-1:0][1:0] strobe_pairing,
  input  logic [SLICES-1:0][3:0] align_slip,
  input  logic [SLICES-1:0][1:0] align_word_delay,
  input  logic offset_store,
  input  logic [1:0] store_pass,
  input  logic [1:0] store_search,
  input  logic [SLICES-1:0][7:0] offset_sign,
  input  logic [SLICES-1:0][7:0][3:0] offset_magnitude,
  input  logic [SLICES-1:0][7:0][6:0] offset_vernier,
  input  logic [SLICES-1:0][7:0][7:0] weights_change,
  input  logic [SLICES-1:0][15:0] prbs_errors,
  input  logic [SLICES-1:0] prbs_locked,

  // codes to the slices: references v, vl, vh, ve; summers e0 e1 e2 ee o0 o1 o2 oe
  output logic [SLICES-1:0][3:0][7:0] reference,
  output logic [SLICES-1:0][7:0][8:0] threshold,
  output logic [SLICES-1:0][7:0][4:0] trim_zero,
  output logic [SLICES-1:0][7:0][4:0] trim_plus,
  output logic [SLICES-1:0][7:0][4:0] trim_minus,
  output logic [SLICES-1:0][7:0][6:0] vernier_zero,
  output logic [SLICES-1:0][7:0][6:0] vernier_plus,
  output logic [SLICES-1:0][7:0][6:0] vernier_minus,
  output logic [SLICES-1:0][7:0][7:0] dfe_change,
  output logic [SLICES-1:0][7:0][4:0] weight,
  output logic [SLICES-1:0][3:0] even_coarse,
  output logic [SLICES-1:0][4:0] even_fine,
  output logic [SLICES-1:0][3:0] odd_coarse,
  output logic [SLICES-1:0][4:0] odd_fine,
  output logic [SLICES-1:0][1:0] pairing,
  output logic [SLICES-1:0][3:0] slip,
  output logic [SLICES-1:0][1:0] word_delay
);

  localparam logic [9:0] CONTROL = 10'h000, STATUS = 10'h001, TRAINING_TIME = 10'h002,
                         SLICER_FAILED_LOW = 10'h003, SLICER_FAILED_HIGH = 10'h004;

  logic bus_write;
  assign bus_write = write && !busy;

  // control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_start <= 1'b0;
      transmit_prbs <= 1'b0;
      fine_per_coarse <= FINE_PER_COARSE;
    end else begin
      train_start <= write && address == CONTROL && write_data[0] && !busy;
      if (write && address == CONTROL) begin
        transmit_prbs <= write_data[1];
        if (!busy)
          fine_per_coarse <= write_data[12:8];
      end
    end

  // codes of each slice, at 0x100 + 16 s, and its verniers at 0x200 + 16 s
  // Every field has its own register process with constant indexes, which keeps the logic (and its
  // simulation) small; the address picks the field.
  logic [SLICES-1:0][31:0] slice_read;
  logic [SLICES-1:0] slice_selected;

  for (genvar s = 0; s < SLICES; s++) begin : slice
    logic [3:0] offset;
    logic selected, vernier_selected, training_store;
    logic [31:0] summer_word [8];
    logic [31:0] vernier_word [8];
    assign selected = (address[9:8] == 2'b01) && (address[7:4] == 4'(s));
    assign vernier_selected = (address[9:8] == 2'b10) && (address[7:4] == 4'(s)) && !address[3];
    assign offset = address[3:0];
    assign slice_selected[s] = selected || vernier_selected;
    assign training_store = busy && offset_store;

    // references, delays and alignment
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        reference[s] <= '0;
        even_coarse[s] <= '0;
        even_fine[s] <= '0;
        odd_coarse[s] <= '0;
        odd_fine[s] <= '0;
        pairing[s] <= '0;
        slip[s] <= '0;
        word_delay[s] <= '0;
      end else if (busy) begin
        reference[s] <= lms_reference[s];
        even_coarse[s] <= strobe_even_coarse[s];
        even_fine[s] <= strobe_even_fine[s];
        odd_coarse[s] <= strobe_odd_coarse[s];
        odd_fine[s] <= strobe_odd_fine[s];
        pairing[s] <= strobe_pairing[s];
        slip[s] <= align_slip[s];
        word_delay[s] <= align_word_delay[s];
      end else if (bus_write && selected) begin
        if (offset == 4'd0)
          reference[s] <= write_data;
        if (offset == 4'd9) begin
          even_coarse[s] <= (write_data[3:0] > 4'd10) ? 4'd10 : write_data[3:0];
          even_fine[s] <= write_data[8:4];
          odd_coarse[s] <= (write_data[19:16] > 4'd10) ? 4'd10 : write_data[19:16];
          odd_fine[s] <= write_data[24:20];
        end
        if (offset == 4'd10) begin
          pairing[s] <= (write_data[1:0] == 2'd3) ? 2'd0 : write_data[1:0];
          slip[s] <= write_data[7:4];
          word_delay[s] <= write_data[9:8];
        end
      end

    // summers: threshold, trims and weight; outer trims three summers to a register
    for (genvar k = 0; k < 8; k++) begin : summer
      localparam logic [3:0] OUTER_REGISTER = 4'(11 + k / 3);
      localparam int OUTER_FIELD = 10 * (k % 3);

      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          threshold[s][k] <= '0;
          trim_zero[s][k] <= '0;
          trim_plus[s][k] <= '0;
          trim_minus[s][k] <= '0;
          weight[s][k] <= '0;
        end else if (busy) begin
          threshold[s][k] <= lms_threshold[s][k];
          weight[s][k] <= lms_weight[s][k];
          if (training_store && store_pass == 2'd0)
            trim_zero[s][k] <= {offset_sign[s][k], offset_magnitude[s][k]};
          if (training_store && store_pass == 2'd1)
            trim_plus[s][k] <= {offset_sign[s][k], offset_magnitude[s][k]};
          if (training_store && store_pass == 2'd2)
            trim_minus[s][k] <= {offset_sign[s][k], offset_magnitude[s][k]};
        end else if (bus_write && selected) begin
          if (offset == 4'(k + 1)) begin
            threshold[s][k] <= write_data[8:0];
            trim_zero[s][k] <= {write_data[13], write_data[12:9]};
            weight[s][k] <= write_data[18:14];
          end
          if (offset == OUTER_REGISTER) begin
            trim_plus[s][k] <= write_data[OUTER_FIELD +: 5];
            trim_minus[s][k] <= write_data[OUTER_FIELD + 5 +: 5];
          end
        end

      assign summer_word[k] = {13'd0, weight[s][k], trim_zero[s][k], threshold[s][k]};

      // verniers; a phase's change with the weights on is stored after its level-2 search
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          vernier_zero[s][k] <= '0;
          vernier_plus[s][k] <= '0;
          vernier_minus[s][k] <= '0;
          dfe_change[s][k] <= '0;
        end else if (training_store) begin
          if (store_pass == 2'd0) begin
            vernier_zero[s][k] <= offset_vernier[s][k];
            dfe_change[s][k] <= '0;
          end
          if (store_pass == 2'd1)
            vernier_plus[s][k] <= offset_vernier[s][k];
          if (store_pass == 2'd2)
            vernier_minus[s][k] <= offset_vernier[s][k];
          if (store_pass == 2'd3 && store_search == {k >= 4, 1'b1})
            dfe_change[s][k] <= weights_change[s][k];
        end else if (bus_write && vernier_selected && offset == 4'(k)) begin
          vernier_zero[s][k] <= write_data[6:0];
          vernier_plus[s][k] <= write_data[14:8];
          vernier_minus[s][k] <= write_data[22:16];
          dfe_change[s][k] <= write_data[31:24];
        end

      assign vernier_word[k] = {dfe_change[s][k], 1'b0, vernier_minus[s][k], 1'b0, vernier_plus[s][k], 1'b0,
                                vernier_zero[s][k]};
    end

    always_comb begin
      slice_read[s] = '0;
      if (vernier_selected)
        slice_read[s] = vernier_word[3'(offset)];
      else
        case (offset)
          4'd0: slice_read[s] = reference[s];
          4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8: slice_read[s] = summer_word[3'(offset - 4'd1)];
          4'd9: slice_read[s] = {7'd0, odd_fine[s], odd_coarse[s], 7'd0, even_fine[s], even_coarse[s]};
          4'd10: slice_read[s] = {22'd0, word_delay[s], slip[s], 2'd0, pairing[s]};
          4'd11: slice_read[s] = {2'd0, trim_minus[s][2], trim_plus[s][2], trim_minus[s][1], trim_plus[s][1],
                                  trim_minus[s][0], trim_plus[s][0]};
          4'd12: slice_read[s] = {2'd0, trim_minus[s][5], trim_plus[s][5], trim_minus[s][4], trim_plus[s][4],
                                  trim_minus[s][3], trim_plus[s][3]};
          4'd13: slice_read[s] = {12'd0, trim_minus[s][7], trim_plus[s][7], trim_minus[s][6], trim_plus[s][6]};
          4'd14: slice_read[s] = {15'd0, prbs_locked[s], prbs_errors[s]};
          default: ;
        endcase
    end
  end

  // read
  always_comb begin
    read_data = '0;
    case (address)
      CONTROL: read_data = {19'd0, fine_per_coarse, 6'd0, transmit_prbs, 1'b0};
      STATUS: read_data = {16'd0, status, 5'd0, failed, done, busy};
      TRAINING_TIME: read_data = training_words;
      SLICER_FAILED_LOW: read_data = {slicer_failed[3], slicer_failed[2], slicer_failed[1], slicer_failed[0]};
      SLICER_FAILED_HIGH: read_data = {slicer_failed[7], slicer_failed[6], slicer_failed[5], slicer_failed[4]};
      default:
        for (int s = 0; s < SLICES; s++)
          if (slice_selected[s])
            read_data = slice_read[s];
    endcase
  end

endmodule

`default_nettype wire
