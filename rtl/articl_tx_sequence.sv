// Transmit word sequence at the word rate: alignment run, word count and idle fill words.
module articl_tx_sequence
  import articl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,            // word edge, every second TX clock

  input  logic [1:0]           mode,
  input  logic                 prbs_mode,
  input  logic                 idle_arm,
  input  logic [MARK_BITS-1:0] idle_word,

  output logic [1:0]           select,            // for the word the lanes take at the next word edge
  output logic                 keystream_restart,
  output logic                 keystream_advance,
  output logic [31:0]          word_count,
  output logic                 in_gap
);

  typedef enum logic [2:0] {FREE, ALIGNING, RUN, FILL, GAP} state_t;

  // CONTROL COPIES
  logic [1:0]           mode_word;
  logic                 prbs_word_mode;
  logic                 idle_arm_word;
  logic [MARK_BITS-1:0] idle_mark;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_word      <= TX_FREE;
      prbs_word_mode <= 1'b0;
      idle_arm_word  <= 1'b0;
      idle_mark      <= '0;
    end else if (enable) begin
      mode_word      <= mode;
      prbs_word_mode <= prbs_mode;
      idle_arm_word  <= idle_arm;
      idle_mark      <= idle_word;
    end

  // WORD DECISION
  // Each decision is taken a word before the lanes use it, so every select and
  // keystream control is a flop output when it reaches the lanes.
  state_t     state;
  logic [1:0] exit_fills;
  logic       idle_start;
  logic       fill_last;
  logic [31:0] next_count;

  // A kept adder, so that synthesis cannot fold the word edge into the carry.
  articl_add #(.WIDTH(32)) count_adder (.a(word_count), .b('0), .carry_in(1'b1), .sum(next_count));

  assign in_gap     = (state == GAP);
  assign idle_start = idle_arm_word && (word_count[MARK_BITS-1:0] == idle_mark);
  assign fill_last  = (word_count[MARK_BITS-1:0] - idle_mark == MARK_BITS'(2));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      select            <= SELECT_KEY;
      keystream_restart <= 1'b0;
      keystream_advance <= 1'b0;
      word_count        <= '0;
      exit_fills        <= '0;
      state             <= FREE;
    end else if (enable) begin
      keystream_restart <= 1'b0;
      keystream_advance <= 1'b0;

      case (state)
        FREE: begin
          if (mode_word == TX_ALIGN) begin
            select <= SELECT_ALIGN;
            state  <= ALIGNING;
          end else begin
            select            <= SELECT_KEY;
            keystream_advance <= 1'b1;
          end
        end

        ALIGNING: begin
          if (mode_word == TX_RUN) begin
            select            <= SELECT_KEY;
            keystream_restart <= 1'b1;
            word_count        <= 32'd1;
            state             <= RUN;
          end else if (mode_word == TX_FREE) begin
            select            <= SELECT_KEY;
            keystream_advance <= 1'b1;
            state             <= FREE;
          end else begin
            select <= SELECT_ALIGN;
          end
        end

        RUN: begin
          keystream_advance <= 1'b1;
          word_count        <= next_count;
          if (mode_word == TX_ALIGN) begin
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
          end else if (prbs_word_mode) begin
            select <= SELECT_KEY;
          end else begin
            select <= SELECT_USER;
          end
        end

        FILL: begin
          select            <= SELECT_ZERO;
          keystream_advance <= 1'b1;
          word_count        <= next_count;
          if (fill_last) state <= GAP;
        end

        // Word count and keystream stand still until the clock has restarted
        // and idle is released, then two keystream words lead the data.
        GAP: begin
          if (!idle_arm_word) begin
            select            <= SELECT_KEY;
            keystream_advance <= 1'b1;
            word_count        <= next_count;
            exit_fills        <= 2'd1;
            state             <= RUN;
          end else begin
            select <= SELECT_ZERO;
          end
        end

        default: state <= FREE;
      endcase
    end

endmodule
