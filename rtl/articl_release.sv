// Local reset release one cycle after its input, kept whole so that copies stay apart.
(* keep_hierarchy *)
module articl_release (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n
);

  // Copies in neighbouring blocks are the same flop with the same inputs, and
  // synthesis would merge them into one flop that drives every block again.
  always_ff @(posedge clk or negedge rst_n_in)
    if (!rst_n_in) rst_n <= 1'b0;
    else           rst_n <= 1'b1;

endmodule
