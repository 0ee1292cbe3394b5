// Word merge on the lane 0 clock: one word from every lane in service at a time.
module articl_word_merge #(parameter int LANES = 16) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [LANES-1:0]       in_service,
  input  logic                   service_update,  // in_service changed on the last edge
  input  logic [LANES-1:0]       empty,
  input  logic [LANES-1:0][7:0]  fifo_word,
  output logic                   read_enable,
  output logic [LANES*8-1:0]     rx_word,
  output logic                   rx_word_valid
);

  // Lanes out of service never block the merge and read as zero. The decision
  // is registered, so it reaches the FIFO pointers and rx_word from one flop.
  // Words arrive one a word, every second cycle, so a read is taken at most
  // every second cycle, and a FIFO seen filled one cycle can only have gained
  // words by the next. A change of in_service waits a cycle for the decision.
  logic ready;
  logic read_last;

  assign read_enable = ready && !read_last && !service_update;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready         <= 1'b0;
      read_last     <= 1'b0;
      rx_word       <= '0;
      rx_word_valid <= 1'b0;
    end else begin
      ready         <= (|in_service) && ((empty & in_service) == '0);
      read_last     <= read_enable;
      rx_word_valid <= read_enable;
      if (read_enable)
        for (int i = 0; i < LANES; i++)
          rx_word[8*i +: 8] <= in_service[i] ? fifo_word[i] : 8'h00;
    end

endmodule
