// Word-rate part of one transmit lane: keystream and word select.
module articl_tx_word
  import articl_pkg::*;
#(parameter int LANE = 0) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,             // word edge, every second TX clock
  input  logic [1:0] select,
  input  logic       keystream_restart,
  input  logic       keystream_advance,
  input  logic [7:0] user_word,
  output logic [7:0] word
);

  localparam logic [6:0] SEED           = prbs_seed(LANE);
  localparam logic [7:0] FIRST_WORD     = prbs_word(SEED);
  localparam logic [7:0] SECOND_WORD    = prbs_word(prbs_advance(SEED));

  // RESET
  // The word registers leave reset on a word edge, so that the release is a
  // two-cycle path like every other path into them.
  logic release_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      release_n <= 1'b0;
    else if (enable) release_n <= 1'b1;

  // KEYSTREAM
  // The register holds the keystream word of the next advance. A restart
  // takes the lane's first two words as constants, so it only steers muxes.
  logic [7:0] keystream_next;
  logic [7:0] keystream_word;
  logic [7:0] next_word;

  assign keystream_word = keystream_restart ? FIRST_WORD : keystream_next;

  always_comb
    case (select)
      SELECT_ALIGN: next_word = ALIGN_WORD;
      SELECT_ZERO:  next_word = 8'h00;
      SELECT_KEY:   next_word = keystream_word;
      default:      next_word = keystream_word ^ user_word;
    endcase

  // The state after a word is its last seven bits, so the following word comes
  // from the held word alone.
  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      keystream_next <= FIRST_WORD;
      word           <= '0;
    end else if (enable) begin
      word <= next_word;
      if (keystream_restart)
        keystream_next <= SECOND_WORD;
      else if (keystream_advance)
        keystream_next <= prbs_word({keystream_next[1], keystream_next[2], keystream_next[3],
                                     keystream_next[4], keystream_next[5], keystream_next[6],
                                     keystream_next[7]});
    end

endmodule
