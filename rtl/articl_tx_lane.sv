// One transmit lane: keystream, word select and the 8:4 stage.
module articl_tx_lane
  import articl_pkg::*;
#(parameter int LANE = 0) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       word_strobe,
  input  logic [1:0] select,
  input  logic       keystream_restart,
  input  logic       keystream_advance,
  input  logic [7:0] user_word,
  output logic [3:0] bits               // d0 first on the wire
);

  localparam logic [6:0] SEED = prbs_seed(LANE);

  logic [6:0] keystream_state;
  logic [6:0] base_state;
  logic [7:0] keystream_word;
  logic [7:0] next_word;
  logic [7:0] word;

  assign base_state     = keystream_restart ? SEED : keystream_state;
  assign keystream_word = prbs_word(base_state);

  always_comb
    case (select)
      SELECT_ALIGN: next_word = ALIGN_WORD;
      SELECT_ZERO:  next_word = 8'h00;
      SELECT_KEY:   next_word = keystream_word;
      default:      next_word = keystream_word ^ user_word;
    endcase

  // 8:4 STAGE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      keystream_state <= SEED;
      word            <= '0;
      bits            <= '0;
    end else if (word_strobe) begin
      word <= next_word;
      bits <= word[7:4];
      if (keystream_restart || keystream_advance)
        keystream_state <= prbs_advance(base_state);
    end else begin
      bits <= word[3:0];
    end

endmodule
