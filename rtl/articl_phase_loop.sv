// Bang-bang phase detector, second-order loop and lock detector of one receive lane.
module articl_phase_loop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_phase,       // high on the second cycle of each word
  input  logic [3:0]  data,             // q0..q3, q0 earliest
  input  logic [3:0]  edges,            // e_k between q_k and q_k+1
  input  logic        freeze,
  input  logic        relock,           // idle gap entered, boost the next votes
  input  logic [3:0]  gain_p,
  input  logic [3:0]  gain_i,
  input  logic [5:0]  edge_offset,
  input  logic [5:0]  data_offset,      // two's complement, margin scan and centring
  output logic [5:0]  data_code,
  output logic [5:0]  edge_code,
  output logic        locked
);

  localparam int PHASE_BITS    = 20;    // 6 code bits over 14 fraction bits
  localparam int INTEGRAL_BITS = 16;    // same LSB as the phase
  localparam int STEP_SHIFT    = 6;     // proportional unit is 1/256 code
  localparam int RELOCK_BOOST  = 3;
  localparam int RELOCK_VOTES  = 64;

  // PHASE DETECTOR
  logic [3:0] data_last;
  logic [3:0] edges_last;
  logic [3:0] next_bit;
  logic [3:0] transition;
  logic [3:0] early;
  logic [3:0] late;
  logic [2:0] early_count;
  logic [2:0] late_count;
  logic [2:0] early_half;
  logic [2:0] late_half;
  logic [3:0] early_word;
  logic [3:0] late_word;

  assign next_bit   = {data[0], data_last[3:1]};
  assign transition = data_last ^ next_bit;
  assign early      = transition & ~(edges_last ^ data_last);
  assign late       = transition & ~(edges_last ^ next_bit);

  assign early_count = 3'(early[0]) + 3'(early[1]) + 3'(early[2]) + 3'(early[3]);
  assign late_count  = 3'(late[0]) + 3'(late[1]) + 3'(late[2]) + 3'(late[3]);

  assign early_word = {1'b0, early_half} + {1'b0, early_count};
  assign late_word  = {1'b0, late_half} + {1'b0, late_count};

  // VOTE
  logic vote_up;       // clock early, step the code up
  logic vote_down;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_last  <= '0;
      edges_last <= '0;
      early_half <= '0;
      late_half  <= '0;
      vote_up    <= 1'b0;
      vote_down  <= 1'b0;
    end else begin
      data_last  <= data;
      edges_last <= edges;
      if (!word_phase) begin
        early_half <= early_count;
        late_half  <= late_count;
      end else begin
        vote_up   <= early_word > late_word;
        vote_down <= late_word > early_word;
      end
    end

  // LOOP FILTER
  // Each adder has a cycle of its own: the vote is filtered on the first cycle
  // of a word, the step is summed on the second and lands on the next first.
  logic signed [INTEGRAL_BITS-1:0] integral;
  logic signed [INTEGRAL_BITS:0]   integral_sum;
  logic        [INTEGRAL_BITS:0]   integral_unit;
  logic signed [PHASE_BITS-1:0]    proportional;
  logic signed [PHASE_BITS-1:0]    phase_step;
  logic        [PHASE_BITS-1:0]    phase;
  logic        [3:0]               shift_p;
  logic        [3:0]               shift_i;
  logic        [4:0]               shift_boost;
  logic        [6:0]               boost_left;

  // After idle the step is larger for the first votes, so the held codes catch up
  // with the idle drift quickly while the locked dither stays set by gain_p.
  assign shift_boost = {1'b0, gain_p} + ((boost_left != '0) ? 5'(RELOCK_BOOST) : 5'd0);
  assign shift_p     = (shift_boost > 5'd12) ? 4'd12 : shift_boost[3:0];
  assign shift_i     = (gain_i > 4'd12) ? 4'd12 : gain_i;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      boost_left <= '0;
    else if (relock)
      boost_left <= 7'(RELOCK_VOTES);
    else if (!word_phase && (vote_up || vote_down) && boost_left != '0)
      boost_left <= boost_left - 7'd1;

  // Up and down sums are formed side by side to keep one carry chain per cycle.
  assign integral_unit = (INTEGRAL_BITS+1)'(1) << shift_i;
  assign integral_sum  = vote_down ? {integral[INTEGRAL_BITS-1], integral} - integral_unit
                                   : {integral[INTEGRAL_BITS-1], integral} + integral_unit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral     <= '0;
      proportional <= '0;
      phase_step   <= '0;
      phase        <= '0;
    end else if (!word_phase) begin
      proportional <= '0;
      if (vote_up)   proportional <= PHASE_BITS'(1) <<< (shift_p + STEP_SHIFT);
      if (vote_down) proportional <= -(PHASE_BITS'(1) <<< (shift_p + STEP_SHIFT));
      if (!freeze) begin
        phase <= phase + phase_step;
        if (vote_up || vote_down)
          if (integral_sum[INTEGRAL_BITS] != integral_sum[INTEGRAL_BITS-1])
            integral <= integral_sum[INTEGRAL_BITS] ? {1'b1, {(INTEGRAL_BITS-1){1'b0}}}
                                                     : {1'b0, {(INTEGRAL_BITS-1){1'b1}}};
          else
            integral <= integral_sum[INTEGRAL_BITS-1:0];
      end
    end else begin
      // The integral is added whole, so a small drift is not lost to truncation
      // and both signs of integral move the phase alike.
      phase_step <= proportional + {{(PHASE_BITS-INTEGRAL_BITS){integral[INTEGRAL_BITS-1]}}, integral};
    end

  // CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_code <= '0;
      edge_code <= 6'd16;
    end else begin
      data_code <= phase[PHASE_BITS-1 -: 6] + data_offset;
      edge_code <= phase[PHASE_BITS-1 -: 6] + edge_offset;
    end

  // LOCK DETECTOR
  // A lane counts as locked once a 32-word window holds at least two votes each
  // way. Windows with fewer than eight votes leave the flag alone, so a lane
  // with no transitions never locks and a quiet idle does not unlock.
  logic [4:0] window;
  logic [5:0] up_votes;
  logic [5:0] down_votes;
  logic [6:0] all_votes;

  assign all_votes = {1'b0, up_votes} + {1'b0, down_votes};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window     <= '0;
      up_votes   <= '0;
      down_votes <= '0;
      locked     <= 1'b0;
    end else if (!word_phase) begin
      window <= window + 5'd1;
      if (window == 5'd31) begin
        up_votes   <= 6'(vote_up);
        down_votes <= 6'(vote_down);
        if (all_votes >= 7'd8)
          locked <= (up_votes >= 6'd2) && (down_votes >= 6'd2);
      end else begin
        up_votes   <= up_votes + 6'(vote_up);
        down_votes <= down_votes + 6'(vote_down);
      end
    end

endmodule
