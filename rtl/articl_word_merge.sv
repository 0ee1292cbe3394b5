// Word merge on the lane 0 clock: one word from every lane in service at a time.
module articl_word_merge #(parameter int LANES = 16) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [LANES-1:0]       in_service,
  input  logic [LANES-1:0]       empty,
  input  logic [LANES-1:0][7:0]  fifo_word,
  output logic                   read_enable,
  output logic [LANES*8-1:0]     rx_word,
  output logic                   rx_word_valid
);

  // Lanes out of service never block the merge and read as zero.
  assign read_enable = (|in_service) && ((empty & in_service) == '0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rx_word       <= '0;
      rx_word_valid <= 1'b0;
    end else begin
      rx_word_valid <= read_enable;
      if (read_enable)
        for (int i = 0; i < LANES; i++)
          rx_word[8*i +: 8] <= in_service[i] ? fifo_word[i] : 8'h00;
    end

endmodule
