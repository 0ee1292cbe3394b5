// Kogge-Stone adder, written out so that synthesis keeps a logarithmic carry.
(* keep_hierarchy *)
module articl_add #(parameter int WIDTH = 16) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum
);

  // The prefix levels are whole-vector operations, which simulate as fast as a
  // plain sum. The block is kept whole through synthesis, so that the flattened
  // logic around it is not merged into its carry tree.
  localparam int LEVELS = $clog2(WIDTH);

  logic [WIDTH-1:0] propagate;
  logic [WIDTH-1:0] carry_generate;
  logic [WIDTH-1:0] group_generate;
  logic [WIDTH-1:0] group_propagate;
  logic [WIDTH:0]   carry;

  assign propagate      = a ^ b;
  assign carry_generate = (a & b) | WIDTH'(propagate[0] & carry_in);

  always_comb begin
    group_generate  = carry_generate;
    group_propagate = propagate;
    for (int level = 0; level < LEVELS; level++) begin
      group_generate  = group_generate | (group_propagate & (group_generate << (1 << level)));
      group_propagate = group_propagate & ((group_propagate << (1 << level)) | WIDTH'((1 << (1 << level)) - 1));
    end
  end

  assign carry = {group_generate, carry_in};
  assign sum   = propagate ^ carry[WIDTH-1:0];

endmodule
