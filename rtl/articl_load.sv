// Word-edge load mux in front of a register, kept whole so that the edge stays its last gate.
(* keep_hierarchy *)
module articl_load #(parameter int WIDTH = 1) (
  input  logic             load,
  input  logic [WIDTH-1:0] next,
  input  logic [WIDTH-1:0] held,
  output logic [WIDTH-1:0] d
);

  // Synthesis otherwise folds the edge into the next-state logic as a flop
  // enable and then spreads it through that logic, which puts a single-cycle
  // path from the word-edge flop through the whole next-state cone.
  assign d = load ? next : held;

endmodule
