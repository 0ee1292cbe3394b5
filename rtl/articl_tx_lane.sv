// One transmit lane: word-rate keystream and select, and the 8:4 stage.
module articl_tx_lane
  import articl_pkg::*;
#(parameter int LANE = 0) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] select,
  input  logic       keystream_restart,
  input  logic       keystream_advance,
  input  logic [7:0] user_word,
  output logic [3:0] bits               // d0 first on the wire
);

  // Each lane keeps its own word rhythm, so the enable has no fanout across
  // the bus. Every rhythm flop leaves reset on the same edge.
  logic       word_strobe;
  logic [7:0] sent_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_strobe <= 1'b0;
    else        word_strobe <= ~word_strobe;

  articl_tx_word #(.LANE(LANE)) word (
    .clk               (clk),
    .rst_n             (rst_n),
    .enable            (word_strobe),
    .select            (select),
    .keystream_restart (keystream_restart),
    .keystream_advance (keystream_advance),
    .user_word         (user_word),
    .word              (sent_word)
  );

  // 8:4 STAGE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           bits <= '0;
    else if (word_strobe) bits <= sent_word[7:4];
    else                  bits <= sent_word[3:0];

endmodule
