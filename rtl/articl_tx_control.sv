// Transmit word sequencing: alignment run, word count, idle fill words and the word rhythm.
module articl_tx_control
  import articl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic [1:0]           mode,              // TX_FREE, TX_ALIGN or TX_RUN
  input  logic                 prbs_mode,
  input  logic                 idle_arm,
  input  logic [MARK_BITS-1:0] idle_word,         // first entry fill word

  output logic                 word_strobe,       // lanes take a word on this cycle
  output logic                 word_ready,
  output logic [1:0]           select,
  output logic                 keystream_restart,
  output logic                 keystream_advance,
  output logic [31:0]          word_count,        // index of the next word to send
  output logic                 in_gap
);

  typedef enum logic [2:0] {FREE, ALIGNING, RUN, FILL, GAP} state_t;

  state_t     state;
  logic [1:0] exit_fills;
  logic       idle_start;               // both flags follow word_count a cycle late,
  logic       fill_last;                // in time for the next decision

  assign in_gap = (state == GAP);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle_start <= 1'b0;
      fill_last  <= 1'b0;
    end else begin
      idle_start <= idle_arm && (word_count[MARK_BITS-1:0] == idle_word);
      fill_last  <= (word_count[MARK_BITS-1:0] - idle_word == MARK_BITS'(2));
    end

  // WORD DECISION
  // Decisions are made on the cycle before the lanes take the word, so every
  // select and keystream control is a flop output when it is used.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_strobe       <= 1'b0;
      word_ready        <= 1'b0;
      select            <= SELECT_KEY;
      keystream_restart <= 1'b0;
      keystream_advance <= 1'b0;
      word_count        <= '0;
      exit_fills        <= '0;
      state             <= FREE;
    end else begin
      word_strobe       <= ~word_strobe;
      word_ready        <= 1'b0;
      keystream_restart <= 1'b0;
      keystream_advance <= 1'b0;

      if (!word_strobe) begin
        case (state)
          FREE: begin
            if (mode == TX_ALIGN) begin
              select <= SELECT_ALIGN;
              state  <= ALIGNING;
            end else begin
              select            <= SELECT_KEY;
              keystream_advance <= 1'b1;
            end
          end

          ALIGNING: begin
            if (mode == TX_RUN) begin
              select            <= SELECT_KEY;
              keystream_restart <= 1'b1;
              word_count        <= 32'd1;
              state             <= RUN;
            end else if (mode == TX_FREE) begin
              select            <= SELECT_KEY;
              keystream_advance <= 1'b1;
              state             <= FREE;
            end else begin
              select <= SELECT_ALIGN;
            end
          end

          RUN: begin
            keystream_advance <= 1'b1;
            word_count        <= word_count + 32'd1;
            if (mode == TX_ALIGN) begin
              select            <= SELECT_ALIGN;
              keystream_advance <= 1'b0;
              word_count        <= word_count;
              state             <= ALIGNING;
            end else if (idle_start) begin
              select <= SELECT_ZERO;
              state  <= FILL;
            end else if (exit_fills != 2'd0) begin
              select     <= SELECT_KEY;
              exit_fills <= exit_fills - 2'd1;
            end else if (prbs_mode) begin
              select <= SELECT_KEY;
            end else begin
              select     <= SELECT_USER;
              word_ready <= 1'b1;
            end
          end

          FILL: begin
            select            <= SELECT_ZERO;
            keystream_advance <= 1'b1;
            word_count        <= word_count + 32'd1;
            if (fill_last) state <= GAP;
          end

          // Word count and keystream stand still until the clock has restarted
          // and idle is released, then two keystream words lead the data.
          GAP: begin
            if (!idle_arm) begin
              select            <= SELECT_KEY;
              keystream_advance <= 1'b1;
              word_count        <= word_count + 32'd1;
              exit_fills        <= 2'd1;
              state             <= RUN;
            end else begin
              select <= SELECT_ZERO;
            end
          end

          default: state <= FREE;
        endcase
      end
    end

endmodule
