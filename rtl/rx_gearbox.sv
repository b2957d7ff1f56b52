// Receive gearbox of one slice. Two 1 GHz deserialiser words (four samples of each of the eight
// slicers) make one FIFO entry, written on the slice's own clock and read on the word clock once
// three entries are waiting. The read side pairs the even and odd samples into 16 symbols, selects a
// 16-symbol window at any symbol offset (slip), delays the word by up to three words to line the
// slices up, and decodes thermometer and Gray codes. It also looks for the marker word at every slip.
`default_nettype none

module rx_gearbox #(
  parameter logic [31:0] MARKER = 32'h40454051
) (
  // 1 GHz side: summers e0 e1 e2 ee o0 o1 o2 oe, q0 the oldest sample
  input  logic rx_clock,
  input  logic rx_rst_n,
  input  logic [7:0][3:0] deser,

  // word clock side
  input  logic clk,
  input  logic rst_n,
  input  logic restart,
  input  logic [1:0] pairing,
  input  logic [3:0] slip,
  input  logic [1:0] word_delay,
  output logic ready,
  output logic fifo_error,

  // each phase in time order, ahead of pairing and alignment
  output logic phase_valid,
  output logic [7:0] decision,
  output logic [7:0] even_middle,
  output logic [7:0] odd_middle,
  output logic [7:0] even_b1,
  output logic [7:0] even_b0,
  output logic [7:0] odd_b1,
  output logic [7:0] odd_b0,
  output logic [15:0] middle,

  // aligned word, symbol 0 first
  output logic valid,
  output logic first_phase,
  output logic [15:0][1:0] level,
  output logic [15:0] bubble,
  output logic [15:0] error,
  output logic [31:0] data,
  output logic marker_found,
  output logic [3:0] marker_slip
);

  localparam int DEPTH = 8;
  localparam int START_FILL = 3;

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // level of a thermometer code, and whether it is one
  function automatic logic [1:0] thermometer_level(input logic [2:0] code);
    return 2'(code[0]) + 2'(code[1]) + 2'(code[2]);
  endfunction

  function automatic logic thermometer_bubble(input logic [2:0] code);
    return !(code == 3'b000 || code == 3'b001 || code == 3'b011 || code == 3'b111);
  endfunction

  // Gray bits {b0, b1} of a level, b1 first on the line
  function automatic logic [1:0] gray_bits(input logic [1:0] value);
    case (value)
      2'd0: return 2'b00;
      2'd1: return 2'b10;
      2'd2: return 2'b11;
      default: return 2'b01;
    endcase
  endfunction

  // write side
  logic half;
  logic [7:0][3:0] first_word;
  logic [3:0] write_pointer, write_gray;
  logic [DEPTH-1:0][63:0] memory;

  always_ff @(posedge rx_clock or negedge rx_rst_n)
    if (!rx_rst_n) begin
      half <= 1'b0;
      first_word <= '0;
      write_pointer <= '0;
      write_gray <= '0;
      memory <= '0;
    end else begin
      half <= ~half;
      if (!half) begin
        first_word <= deser;
      end else begin
        memory[write_pointer[2:0]] <= {deser, first_word};
        write_pointer <= write_pointer + 1'b1;
        write_gray <= to_gray(write_pointer + 1'b1);
      end
    end

  // read side
  // write_gray changes one bit at a time, so two flops bring it safely into the word clock
  logic [3:0] gray_meta, gray_synced, read_pointer, fill;
  logic started;
  logic [63:0] entry;
  logic entry_valid;

  assign fill = from_gray(gray_synced) - read_pointer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_synced <= '0;
      read_pointer <= '0;
      started <= 1'b0;
      fifo_error <= 1'b0;
      entry <= '0;
      entry_valid <= 1'b0;
    end else begin
      gray_meta <= write_gray;
      gray_synced <= gray_meta;
      if (restart) begin
        read_pointer <= '0;
        started <= 1'b0;
        fifo_error <= 1'b0;
        entry_valid <= 1'b0;
      end else begin
        if (!started && fill >= START_FILL)
          started <= 1'b1;
        if (started || fill >= START_FILL) begin
          if (fill == 0 || fill > DEPTH - 1) begin
            fifo_error <= 1'b1;
            entry_valid <= 1'b0;
          end else begin
            entry <= memory[read_pointer[2:0]];
            read_pointer <= read_pointer + 1'b1;
            entry_valid <= 1'b1;
          end
        end
      end
    end

  assign ready = started;

  // samples: bit 8s + j is sample j of summer s, j = 0..7 in time order
  logic [63:0] sample;
  always_comb
    for (int s = 0; s < 8; s++)
      for (int j = 0; j < 8; j++)
        sample[8 * s + j] = entry[(j / 4) * 32 + s * 4 + (j % 4)];

  // pairing: 0 keeps both phases, 1 delays the even samples by one, 2 the odd samples
  // Each symbol is 4 bits: the three data slicers of its phase and, in bit 3, its error slicer.
  logic [7:0] last_sample;
  logic [63:0] word_now;
  always_comb
    for (int j = 0; j < 8; j++)
      for (int b = 0; b < 4; b++) begin
        word_now[8 * j + b] = (pairing == 2'd1) ? ((j == 0) ? last_sample[b] : sample[8 * b + j - 1])
                                                : sample[8 * b + j];
        word_now[8 * j + 4 + b] = (pairing == 2'd2) ? ((j == 0) ? last_sample[4 + b] : sample[8 * (4 + b) + j - 1])
                                                    : sample[8 * (4 + b) + j];
      end

  logic [63:0] word_current, word_previous;
  logic paired_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_sample <= '0;
      word_current <= '0;
      word_previous <= '0;
      paired_valid <= 1'b0;
      phase_valid <= 1'b0;
      decision <= '0;
      even_middle <= '0;
      odd_middle <= '0;
      even_b1 <= '0;
      even_b0 <= '0;
      odd_b1 <= '0;
      odd_b0 <= '0;
      middle <= '0;
    end else begin
      paired_valid <= entry_valid && !restart;
      phase_valid <= entry_valid && !restart;
      if (entry_valid) begin
        for (int s = 0; s < 8; s++) begin
          last_sample[s] <= sample[8 * s + 7];
          decision[s] <= sample[8 * s];
        end
        word_current <= word_now;
        word_previous <= word_current;
        even_middle <= sample[15:8];
        odd_middle <= sample[47:40];
        for (int j = 0; j < 8; j++) begin
          {even_b0[j], even_b1[j]} <= gray_bits(thermometer_level({sample[16 + j], sample[8 + j], sample[j]}));
          {odd_b0[j], odd_b1[j]} <= gray_bits(thermometer_level({sample[48 + j], sample[40 + j], sample[32 + j]}));
        end
        for (int k = 0; k < 16; k++)
          middle[k] <= word_now[4 * k + 1];
      end
    end

  // The marker holds levels 0 and 3 alone, so it is matched on the slicer codes (000 or 111) with the
  // error slicers masked, which needs no decoding of the window.
  function automatic logic [63:0] marker_code();
    logic [63:0] code;
    for (int k = 0; k < 16; k++)
      code[4 * k +: 4] = MARKER[2 * k] ? 4'b0111 : 4'b0000;
    return code;
  endfunction

  localparam logic [63:0] MARKER_CODE = marker_code();
  localparam logic [63:0] MARKER_MASK = {16{4'b0111}};

  // window of 32 symbols of 4 bits, the previous word first
  logic [127:0] window;
  logic [3:0] window_symbol [32];
  logic [3:0] selected [16];
  logic [15:0] marker_at;

  assign window = {word_current, word_previous};

  always_comb begin
    for (int k = 0; k < 32; k++)
      window_symbol[k] = window[4 * k +: 4];
    for (int k = 0; k < 16; k++)
      selected[k] = window_symbol[k + int'(slip)];
    for (int s = 0; s < 16; s++)
      marker_at[s] = ((window[4 * s +: 64] ^ MARKER_CODE) & MARKER_MASK) == 64'd0;
  end

  // word delay and decoding
  logic [3:0] delayed [3][16];
  logic [3:0] chosen [16];
  logic [2:0] delayed_valid;

  always_comb
    for (int k = 0; k < 16; k++)
      case (word_delay)
        2'd0: chosen[k] = selected[k];
        2'd1: chosen[k] = delayed[0][k];
        2'd2: chosen[k] = delayed[1][k];
        default: chosen[k] = delayed[2][k];
      endcase

  logic [15:0] marker_first;
  always_comb begin
    marker_first = '0;
    for (int s = 15; s >= 0; s--)
      if (marker_at[s])
        marker_first = 16'(s);
  end

  logic [15:0][1:0] level_next;
  logic [15:0] bubble_next, error_next;
  logic [31:0] data_next;
  always_comb
    for (int k = 0; k < 16; k++) begin
      level_next[k] = thermometer_level(chosen[k][2:0]);
      bubble_next[k] = thermometer_bubble(chosen[k][2:0]);
      error_next[k] = chosen[k][3];
      data_next[2 * k +: 2] = gray_bits(thermometer_level(chosen[k][2:0]));
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int w = 0; w < 3; w++)
        for (int k = 0; k < 16; k++)
          delayed[w][k] <= '0;
      delayed_valid <= '0;
      valid <= 1'b0;
      first_phase <= 1'b0;
      level <= '0;
      bubble <= '0;
      error <= '0;
      data <= '0;
      marker_found <= 1'b0;
      marker_slip <= '0;
    end else begin
      if (restart)
        delayed_valid <= '0;
      else if (paired_valid)
        delayed_valid <= {delayed_valid[1:0], 1'b1};
      if (paired_valid)
        for (int k = 0; k < 16; k++) begin
          delayed[2][k] <= delayed[1][k];
          delayed[1][k] <= delayed[0][k];
          delayed[0][k] <= selected[k];
        end
      marker_found <= paired_valid && (marker_at != '0);
      marker_slip <= marker_first[3:0];
      valid <= paired_valid && (word_delay == 2'd0 || delayed_valid[word_delay - 1'b1]);
      first_phase <= slip[0];
      level <= level_next;
      bubble <= bubble_next;
      error <= error_next;
      data <= data_next;
    end

endmodule

`default_nettype wire
