// Shared constants and PRBS7 word functions of the slice logic.
package articl_pkg;

  localparam logic [7:0] ALIGN_WORD = 8'hB2;   // six transitions, no rotation equal to itself

  // Word marks (idle entry, first delivered word) are compared on the low bits
  // of the word count only. They are always set 64 words ahead of the count.
  localparam int MARK_BITS = 8;

  // TX MODES
  localparam logic [1:0] TX_FREE  = 2'd0;
  localparam logic [1:0] TX_ALIGN = 2'd1;
  localparam logic [1:0] TX_RUN   = 2'd2;

  // TX WORD SELECT
  localparam logic [1:0] SELECT_ALIGN = 2'd0;
  localparam logic [1:0] SELECT_ZERO  = 2'd1;
  localparam logic [1:0] SELECT_KEY   = 2'd2;
  localparam logic [1:0] SELECT_USER  = 2'd3;

  // RX WORD STATES
  localparam logic [1:0] LANE_SEARCH  = 2'd0;
  localparam logic [1:0] LANE_ALIGNED = 2'd1;
  localparam logic [1:0] LANE_RUN     = 2'd2;
  localparam logic [1:0] LANE_GAP     = 2'd3;

  // Each lane has its own seed, so neighbours carry the sequence at different phases.
  function automatic logic [6:0] prbs_seed(input int lane);
    return 7'h7F ^ 7'(lane);
  endfunction

  // Eight bits of x^7 + x^6 + 1, bit 0 first on the wire.
  function automatic logic [7:0] prbs_word(input logic [6:0] state);
    logic [6:0] s;
    logic [7:0] word;
    s = state;
    for (int n = 0; n < 8; n++) begin
      word[n] = s[6] ^ s[5];
      s = {s[5:0], word[n]};
    end
    return word;
  endfunction

  // State after one word: the last seven bits sent, the newest in bit 0.
  function automatic logic [6:0] prbs_advance(input logic [6:0] state);
    logic [7:0] word;
    word = prbs_word(state);
    return {word[1], word[2], word[3], word[4], word[5], word[6], word[7]};
  endfunction

endpackage
