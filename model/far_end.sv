// Far end of the read path: the memory's 48 ohm driver on each lane and its centred strobe. It sends
// the pattern that training asks for: PRBS7 taken in pairs into Gray symbols, the burst of levels 0
// and 3 (one PRBS7 bit a symbol) or the marker frame (the marker word, then seven words of level 0).
// The two lines beside each lane carry PRBS11 in Gray pairs from seeds of their own, as the lane's
// aggressors do, whatever the pattern.
`timescale 1ps/1fs
`default_nettype none

module far_end #(
  parameter logic [31:0] MARKER = 32'h40454051
) (
  input  logic run,
  input  logic [1:0] pattern,
  output logic strobe
);

  import model_pkg::*;
  import channel_pkg::*;

  localparam logic [1:0] PRBS = 2'd0, BURST = 2'd1, FRAME = 2'd2;

  // symbol n leaves every source at start + n UI, each lane late by its own skew
  longint symbol;
  real start_ps;
  logic [6:0] data_state [SLICES];
  logic [6:0] burst_state [SLICES];
  logic [10:0] aggressor_state [SLICES][2];

  // sent words, bit 2k the b1 of symbol k, by word index
  localparam int KEPT = 1024;
  logic [31:0] sent [SLICES][KEPT];
  logic [1:0] sent_pattern [KEPT];
  logic [SLICES-1:0][31:0] word_bits;

  // next PRBS7 state, x^7 + x^6 + 1, stage 1 in bit 0 as in escarp/pattern.py; the new bit is bit 0
  function automatic logic [6:0] next_state(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // next PRBS11 state, x^11 + x^9 + 1, stage 1 in bit 0 as in escarp/pattern.py
  function automatic logic [10:0] next_aggressor(input logic [10:0] state);
    return {state[9:0], state[10] ^ state[8]};
  endfunction

  function automatic int gray_level(input logic b1, input logic b0);
    case ({b1, b0})
      2'b00: return 0;
      2'b01: return 1;
      2'b11: return 2;
      default: return 3;
    endcase
  endfunction

  initial begin
    strobe = 1'b0;
    symbol = 0;
    for (int i = 0; i < SLICES; i++) begin
      data_state[i] = 7'(7'h7f - i);
      burst_state[i] = 7'(7'h41 + 3 * i);
      // slice 0 takes the lane's aggressor seeds
      aggressor_state[i][0] = 11'(11'h035 + 11'(5 * i));
      aggressor_state[i][1] = 11'(11'h4b2 + 11'(7 * i));
    end
  end

  always begin
    wait (run);
    start_ps = $realtime;
    forever begin
      for (int i = 0; i < SLICES; i++) begin
        logic b1, b0;
        int level;
        case (pattern)
          BURST: begin
            burst_state[i] = next_state(burst_state[i]);
            b1 = burst_state[i][0];
            b0 = 1'b0;
            level = b1 ? 3 : 0;
          end
          FRAME: begin
            b1 = ((symbol / 16) % 8 == 0) && MARKER[2 * (symbol % 16)];
            b0 = 1'b0;
            level = b1 ? 3 : 0;
          end
          default: begin
            data_state[i] = next_state(data_state[i]);
            b1 = data_state[i][0];
            data_state[i] = next_state(data_state[i]);
            b0 = data_state[i][0];
            level = gray_level(b1, b0);
          end
        endcase
        begin
          int neighbour [2];
          for (int a = 0; a < 2; a++) begin
            logic c1, c0;
            aggressor_state[i][a] = next_aggressor(aggressor_state[i][a]);
            c1 = aggressor_state[i][a][0];
            aggressor_state[i][a] = next_aggressor(aggressor_state[i][a]);
            c0 = aggressor_state[i][a][0];
            neighbour[a] = gray_level(c1, c0);
          end
          lanes[i].launch(level, neighbour[0], neighbour[1], $realtime + lane_skew_ps[i]);
        end
        word_bits[i][2 * (symbol % 16)] = b1;
        word_bits[i][2 * (symbol % 16) + 1] = b0;
        if (symbol % 16 == 15)
          sent[i][(symbol / 16) % KEPT] = word_bits[i];
      end
      if (symbol % 16 == 15)
        sent_pattern[(symbol / 16) % KEPT] = pattern;

      // the strobe leaves its source at each symbol's centre, rising on even symbols, and crosses at
      // its pads after its own line's delay for the 4 GHz clock
      fork
        begin
          automatic logic rising = (symbol % 2 == 0);
          #(UI_PS / 2.0 + strobe_pad_delay_ps + strobe_skew_ps);
          strobe = rising;
        end
      join_none

      symbol++;
      #(UI_PS);
    end
  end

endmodule

`default_nettype wire
