// Transmit word rhythm and the user-word handshake around the word-rate sequence.
module articl_tx_control
  import articl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic [1:0]           mode,              // TX_FREE, TX_ALIGN or TX_RUN
  input  logic                 prbs_mode,
  input  logic                 idle_arm,
  input  logic [MARK_BITS-1:0] idle_word,         // first entry fill word

  output logic                 word_ready,        // the lanes take the user word at the next edge
  output logic [1:0]           select,
  output logic                 keystream_restart,
  output logic                 keystream_advance,
  output logic [31:0]          word_count,        // index of the next word to send
  output logic                 in_gap
);

  // WORD RHYTHM
  // In step with the rhythm flop of every lane, which leaves reset on the same edge.
  logic word_strobe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_strobe <= 1'b0;
      word_ready  <= 1'b0;
    end else begin
      word_strobe <= ~word_strobe;
      word_ready  <= !word_strobe && (select == SELECT_USER);
    end

  articl_tx_sequence word (
    .clk               (clk),
    .rst_n             (rst_n),
    .enable            (word_strobe),
    .mode              (mode),
    .prbs_mode         (prbs_mode),
    .idle_arm          (idle_arm),
    .idle_word         (idle_word),
    .select            (select),
    .keystream_restart (keystream_restart),
    .keystream_advance (keystream_advance),
    .word_count        (word_count),
    .in_gap            (in_gap)
  );

endmodule
