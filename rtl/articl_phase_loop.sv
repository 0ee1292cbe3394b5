// Bang-bang phase detector, second-order loop and lock detector of one receive lane, at the word rate.
module articl_phase_loop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,           // word edge, every second lane clock
  input  logic        sum_enable,       // the same edge for the loop filter sums
  input  logic [8:0]  data,             // d0..d8, d8 opens the next word
  input  logic [7:0]  edges,            // e_k between d_k and d_k+1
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

  // RESET
  // Released on a word edge, as in the rest of the word logic.
  logic release_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      release_n <= 1'b0;
    else if (enable) release_n <= 1'b1;

  // PHASE DETECTOR
  logic [7:0] transition;
  logic [7:0] early;
  logic [7:0] late;
  logic [3:0] early_count;
  logic [3:0] late_count;

  assign transition = data[7:0] ^ data[8:1];
  assign early      = transition & ~(edges ^ data[7:0]);
  assign late       = transition & ~(edges ^ data[8:1]);

  always_comb begin
    early_count = '0;
    late_count  = '0;
    for (int n = 0; n < 8; n++) begin
      early_count = early_count + 4'(early[n]);
      late_count  = late_count + 4'(late[n]);
    end
  end

  // VOTES
  // The vote is registered twice, once as up and down for the integral and the
  // lock counters and once as any and sign for the proportional step and the
  // boost. The two pairs differ as functions, so synthesis cannot merge them
  // back into one high-fanout pair.
  logic vote_up;                        // clock early, step the code up
  logic vote_down;
  logic step_any;
  logic step_down;                      // meaningful with step_any only

  logic [3:0] votes_d;

  articl_load #(.WIDTH(4)) votes_load (
    .load (enable),
    .next ({early_count > late_count, late_count > early_count, early_count != late_count,
            !(early_count > late_count)}),
    .held ({vote_up, vote_down, step_any, step_down}),
    .d    (votes_d)
  );

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) {vote_up, vote_down, step_any, step_down} <= '0;
    else            {vote_up, vote_down, step_any, step_down} <= votes_d;

  // LOOP FILTER
  // One word a stage: the vote sets the proportional step and the integral,
  // the next word sums them into the phase step, and the word after adds that
  // to the phase. The integral forms both of its sums ahead of the vote.
  logic signed [INTEGRAL_BITS-1:0] integral;
  logic signed [INTEGRAL_BITS-1:0] integral_up;
  logic signed [INTEGRAL_BITS-1:0] integral_down;
  logic        [INTEGRAL_BITS:0]   sum_up;
  logic        [INTEGRAL_BITS:0]   sum_down;
  logic        [INTEGRAL_BITS:0]   integral_unit;
  logic signed [PHASE_BITS-1:0]    proportional;
  logic signed [PHASE_BITS-1:0]    phase_step;
  logic        [PHASE_BITS-1:0]    phase;
  logic        [4:0]               shift_normal;
  logic        [4:0]               shift_boost;
  logic        [4:0]               shift;
  logic        [PHASE_BITS-1:0]    step;
  logic        [6:0]               boost_left;
  logic        [6:0]               boost_less;
  logic        [PHASE_BITS-1:0]    step_sum;
  logic        [PHASE_BITS-1:0]    phase_sum;

  articl_add #(.WIDTH(INTEGRAL_BITS+1)) up_adder (
    .a({integral[INTEGRAL_BITS-1], integral}), .b(integral_unit), .carry_in(1'b0), .sum(sum_up)
  );

  articl_add #(.WIDTH(INTEGRAL_BITS+1)) down_adder (
    .a({integral[INTEGRAL_BITS-1], integral}), .b(~integral_unit), .carry_in(1'b1), .sum(sum_down)
  );

  // The integral is added whole, so a small drift is not lost to truncation
  // and both signs of integral move the phase alike.
  articl_add #(.WIDTH(PHASE_BITS)) step_adder (
    .a(proportional), .b({{(PHASE_BITS-INTEGRAL_BITS){integral[INTEGRAL_BITS-1]}}, integral}),
    .carry_in(1'b0), .sum(step_sum)
  );

  articl_add #(.WIDTH(PHASE_BITS)) phase_adder (
    .a(phase), .b(phase_step), .carry_in(1'b0), .sum(phase_sum)
  );

  assign integral_up   = (sum_up[INTEGRAL_BITS] != sum_up[INTEGRAL_BITS-1])
                       ? {1'b0, {(INTEGRAL_BITS-1){1'b1}}} : sum_up[INTEGRAL_BITS-1:0];
  assign integral_down = (sum_down[INTEGRAL_BITS] != sum_down[INTEGRAL_BITS-1])
                       ? {1'b1, {(INTEGRAL_BITS-1){1'b0}}} : sum_down[INTEGRAL_BITS-1:0];

  // After idle the step is larger for the first votes, so the held codes catch up
  // with the idle drift quickly while the locked dither stays set by gain_p.
  assign shift = (boost_left != '0) ? shift_boost : shift_normal;
  assign step  = PHASE_BITS'(1) << shift;

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      integral_unit <= '0;
      shift_normal  <= '0;
      shift_boost   <= '0;
    end else if (enable) begin
      integral_unit <= (INTEGRAL_BITS+1)'(1) << ((gain_i > 4'd12) ? 4'd12 : gain_i);
      shift_normal  <= 5'(STEP_SHIFT) + ((gain_p > 4'd12) ? 5'd12 : {1'b0, gain_p});
      shift_boost   <= 5'(STEP_SHIFT) + ((gain_p > 4'd12 - 4'(RELOCK_BOOST)) ? 5'd12
                                                                               : {1'b0, gain_p} + 5'(RELOCK_BOOST));
    end

  // The count goes down through a kept adder. Synthesis would otherwise fold
  // the word edge, a single-cycle path, into the borrow chain.
  articl_add #(.WIDTH(7)) boost_adder (.a(boost_left), .b('1), .carry_in(1'b0), .sum(boost_less));

  logic [6:0] boost_next;
  logic [6:0] boost_d;

  always_comb
    if (relock)
      boost_next = 7'(RELOCK_VOTES);
    else if (step_any && boost_left != '0)
      boost_next = boost_less;
    else
      boost_next = boost_left;

  articl_load #(.WIDTH(7)) boost_load (.load(enable), .next(boost_next), .held(boost_left), .d(boost_d));

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) boost_left <= '0;
    else            boost_left <= boost_d;

  logic signed [INTEGRAL_BITS-1:0] integral_next;
  logic signed [PHASE_BITS-1:0]    proportional_next;
  logic        [PHASE_BITS-1:0]    phase_next;
  logic [INTEGRAL_BITS+3*PHASE_BITS-1:0] sums_d;

  always_comb begin
    proportional_next = !step_any ? '0 : step_down ? -step : step;
    phase_next        = freeze ? phase : phase_sum;
    integral_next     = integral;
    if (!freeze && vote_up)   integral_next = integral_up;
    if (!freeze && vote_down) integral_next = integral_down;
  end

  articl_load #(.WIDTH(INTEGRAL_BITS + 3 * PHASE_BITS)) sums_load (
    .load (sum_enable),
    .next ({integral_next, proportional_next, step_sum, phase_next}),
    .held ({integral, proportional, phase_step, phase}),
    .d    (sums_d)
  );

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      integral     <= '0;
      proportional <= '0;
      phase_step   <= '0;
      phase        <= '0;
    end else begin
      {integral, proportional, phase_step, phase} <= sums_d;
    end

  // CODES
  logic [11:0] codes_d;

  articl_load #(.WIDTH(12)) codes_load (
    .load (enable),
    .next ({phase[PHASE_BITS-1 -: 6] + data_offset, phase[PHASE_BITS-1 -: 6] + edge_offset}),
    .held ({data_code, edge_code}),
    .d    (codes_d)
  );

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      data_code <= '0;
      edge_code <= 6'd16;
    end else begin
      {data_code, edge_code} <= codes_d;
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

  logic [5:0]  up_next;
  logic [5:0]  down_next;
  logic        locked_next;
  logic [17:0] lock_d;

  always_comb begin
    locked_next = locked;
    if (window == 5'd31) begin
      up_next   = 6'(vote_up);
      down_next = 6'(vote_down);
      if (all_votes >= 7'd8)
        locked_next = (up_votes >= 6'd2) && (down_votes >= 6'd2);
    end else begin
      up_next   = up_votes + 6'(vote_up);
      down_next = down_votes + 6'(vote_down);
    end
  end

  articl_load #(.WIDTH(18)) lock_load (
    .load (enable),
    .next ({window + 5'd1, up_next, down_next, locked_next}),
    .held ({window, up_votes, down_votes, locked}),
    .d    (lock_d)
  );

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      window     <= '0;
      up_votes   <= '0;
      down_votes <= '0;
      locked     <= 1'b0;
    end else begin
      {window, up_votes, down_votes, locked} <= lock_d;
    end

endmodule
