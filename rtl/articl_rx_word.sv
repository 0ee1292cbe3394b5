// Word-rate part of one receive lane: alignment, descrambler, checker and loop.
module articl_rx_word
  import articl_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [6:0]           seed,             // lane's PRBS seed, tied at the top
  input  logic                 enable,           // word edge, every second lane clock
  input  logic                 loop_enable,      // the same edge for the loop
  input  logic                 sum_enable,       // and for the loop filter sums
  input  logic [23:0]          data_history,     // newest bit on top
  input  logic [7:0]           edge_history,

  // control from cfg_clk, landed on the word edge
  input  logic                 freeze,
  input  logic [3:0]           gain_p,
  input  logic [3:0]           gain_i,
  input  logic [5:0]           edge_offset,
  input  logic [5:0]           data_offset,
  input  logic                 prbs_mode,
  input  logic                 clear_toggle,     // errors clear on each change
  input  logic                 align_enable,
  input  logic                 idle_arm,
  input  logic [MARK_BITS-1:0] idle_word,
  input  logic                 deliver_enable,
  input  logic [MARK_BITS-1:0] deliver_word,

  output logic [5:0]           data_code,
  output logic [5:0]           edge_code,
  output logic                 write_enable,     // held for the word
  output logic [7:0]           write_word,

  // status to cfg_clk
  output logic [15:0]          errors,
  output logic                 cleared,          // the clear toggle last applied
  output logic                 locked,
  output logic [1:0]           word_state,
  output logic [3:0]           idle_slips
);

  logic [7:0]  first_word;
  logic [15:0] run_pair;

  assign first_word = prbs_word(seed);
  assign run_pair   = {prbs_word(prbs_advance(prbs_advance(seed))), prbs_word(prbs_advance(seed))};

  typedef enum logic [2:0] {SEARCH, CONFIRM, ALIGNED, RUN, GAP} state_t;

  // CAPTURE
  // The 4:8 stage is copied on the word edge. The controls land on the word
  // edge too, so every path inside this block starts and ends on a word-rate
  // register.
  logic [23:0] window;                  // newest bit on top
  logic [7:0]  edge_window;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window      <= '0;
      edge_window <= '0;
    end else if (enable) begin
      window      <= data_history;
      edge_window <= edge_history;
    end

  // LOOP
  // The step boost starts when the lane enters the idle gap. Only the zero
  // fill words pass before the stop, and they carry no votes.
  logic relock;
  logic gap;
  logic gap_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      gap_last <= 1'b0;
    else if (enable) gap_last <= gap;

  assign relock = gap && !gap_last;

  // The detector takes the last two lane cycles and the first bit of the cycle
  // after them, which the window holds at bits 12 to 20.
  articl_phase_loop loop (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (loop_enable),
    .sum_enable  (sum_enable),
    .data        (window[20:12]),
    .edges       (edge_window),
    .freeze      (freeze),
    .relock      (relock),
    .gain_p      (gain_p),
    .gain_i      (gain_i),
    .edge_offset (edge_offset),
    .data_offset (data_offset),
    .data_code   (data_code),
    .edge_code   (edge_code),
    .locked      (locked)
  );

  // WORD SEARCH
  // The window moves by a word at every word edge, so eight offsets cover
  // every bit position of a word.
  logic [7:0]  align_match;
  logic [7:0]  pair_match;
  logic [2:0]  align_offset;
  logic [2:0]  pair_offset;
  logic [15:0] fill_pair;               // the two exit fill words, first in the low byte
  logic        searching;

  // Each match is formed only in the state that reads it, to keep the
  // simulator from comparing every word.
  always_comb begin
    align_match = '0;
    pair_match  = '0;
    if (searching)
      for (int o = 0; o < 8; o++)
        align_match[o] = (window[16-o +: 8] == ALIGN_WORD);
    if (gap)
      for (int o = 0; o < 8; o++)
        pair_match[o] = (window[8-o +: 16] == fill_pair);
  end

  always_comb begin
    align_offset = '0;
    pair_offset  = '0;
    for (int o = 7; o >= 0; o--) begin
      if (align_match[o]) align_offset = 3'(o);
      if (pair_match[o])  pair_offset  = 3'(o);
    end
  end

  // WORD STATE
  state_t               state;
  logic [2:0]           word_offset;
  logic [7:0]           word_raw;
  logic [1:0]           confirm_count;
  logic [MARK_BITS-1:0] word_index;
  logic [15:0]          keystream;      // this word's keystream and the next, first bit in bit 0
  logic [31:0]          keystream_ahead;
  logic [7:0]           keystream_word;
  logic                 writing;
  logic [MARK_BITS-1:0] fill_position;
  logic [MARK_BITS-1:0] next_index;     // this word's index plus one, or plus two after the gap
  logic                 fill_word;
  logic                 fill_last;
  logic                 deliver_start;

  assign word_raw       = window[16-word_offset +: 8];
  assign keystream_word = keystream[7:0];
  assign fill_pair      = keystream;
  assign searching      = (state == SEARCH);
  assign gap            = (state == GAP);

  // Two more keystream words by the PRBS7 recurrence, bit n = bit n-7 ^ bit n-6.
  always_comb begin
    keystream_ahead[15:0] = keystream;
    for (int n = 16; n < 32; n++)
      keystream_ahead[n] = keystream_ahead[n-7] ^ keystream_ahead[n-6];
  end

  articl_add #(.WIDTH(MARK_BITS)) index_adder (
    .a(word_index), .b(MARK_BITS'(gap ? 2 : 1)), .carry_in(1'b0), .sum(next_index)
  );

  articl_add #(.WIDTH(MARK_BITS)) fill_adder (
    .a(word_index), .b(~idle_word), .carry_in(1'b1), .sum(fill_position)
  );
  assign fill_word     = idle_arm && (fill_position < MARK_BITS'(3));
  assign fill_last     = (fill_position == MARK_BITS'(2));
  assign deliver_start = (word_index == deliver_word);

  // Checked words go through one register before the counter and the FIFO.
  logic       check_valid;
  logic       deliver_valid;
  logic [7:0] check_plain;
  logic [7:0] check_raw;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= SEARCH;
      word_offset   <= '0;
      confirm_count <= '0;
      word_index    <= '0;
      keystream     <= '0;             // read only after run_pair loads, and a port can't be a reset value
      writing       <= 1'b0;
      idle_slips    <= '0;
      check_valid   <= 1'b0;
      deliver_valid <= 1'b0;
      check_plain   <= '0;
      check_raw     <= '0;
    end else if (enable) begin
      check_valid   <= 1'b0;
      deliver_valid <= 1'b0;

      case (state)
        SEARCH:
          if (align_enable && |align_match) begin
            word_offset   <= align_offset;
            confirm_count <= '0;
            state         <= CONFIRM;
          end

        CONFIRM:
          if (word_raw != ALIGN_WORD)
            state <= SEARCH;
          else if (confirm_count == 2'd3)
            state <= ALIGNED;
          else
            confirm_count <= confirm_count + 2'd1;

        // Alignment words until the first keystream word, which is word 0.
        ALIGNED:
          if (word_raw == first_word) begin
            word_index    <= MARK_BITS'(1);
            keystream     <= run_pair;
            confirm_count <= '0;
            state         <= RUN;
          end else if (word_raw != ALIGN_WORD) begin
            confirm_count <= confirm_count + 2'd1;
            if (confirm_count == 2'd3) state <= SEARCH;
          end

        RUN: begin
          word_index  <= next_index;
          keystream   <= keystream_ahead[23:8];
          check_plain <= word_raw ^ keystream_word;
          check_raw   <= word_raw;
          if (deliver_start) writing <= deliver_enable;
          if (fill_word) begin
            if (fill_last) state <= GAP;
          end else begin
            check_valid   <= 1'b1;
            deliver_valid <= deliver_start ? deliver_enable : writing;
          end
        end

        // Exit fill words are found by their keystream at any of the eight
        // word positions. A new position means clock edges were lost or gained.
        GAP:
          if (|pair_match) begin
            if (pair_offset != word_offset)
              if (idle_slips != 4'hF) idle_slips <= idle_slips + 4'd1;
            word_offset <= pair_offset;
            word_index  <= next_index;
            keystream   <= keystream_ahead[31:16];
            state       <= RUN;
          end

        default: state <= SEARCH;
      endcase
    end

  always_comb
    case (state)
      ALIGNED: word_state = LANE_ALIGNED;
      RUN:     word_state = LANE_RUN;
      GAP:     word_state = LANE_GAP;
      default: word_state = LANE_SEARCH;
    endcase

  // CHECKER
  // In PRBS mode a word with no transition counts as eight errors, because
  // PRBS7 never holds a level for eight bits and a stuck lane must not pass.
  logic [3:0]  word_errors;
  logic        count_valid;
  logic [3:0]  count_add;
  logic [16:0] errors_sum;

  always_comb begin
    word_errors = '0;
    for (int n = 0; n < 8; n++)
      word_errors = word_errors + 4'(check_plain[n]);
    if (check_raw == 8'h00 || check_raw == 8'hFF)
      word_errors = 4'd8;
  end

  assign errors_sum = {1'b0, errors} + {13'd0, count_add};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_valid  <= 1'b0;
      count_add    <= '0;
      cleared      <= 1'b0;
      errors       <= '0;
      write_enable <= 1'b0;
      write_word   <= '0;
    end else if (enable) begin
      count_valid  <= check_valid && prbs_mode;
      count_add    <= word_errors;
      write_enable <= deliver_valid;
      if (deliver_valid) write_word <= check_plain;

      if (clear_toggle != cleared) begin
        cleared <= clear_toggle;
        errors  <= '0;
      end else if (count_valid) begin
        errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
      end
    end

endmodule
