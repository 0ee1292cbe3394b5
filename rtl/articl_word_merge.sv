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

  // Lanes out of service never block the merge and read as zero. Words arrive
  // one a word, every second cycle, so a read is taken at most every second
  // cycle, and a FIFO seen filled one cycle can only have gained words by the
  // next. The read is a flop, decided a cycle ahead from a copy of in_service
  // taken a cycle late, so that a landing of in_service (service_update) is
  // known before the copy changes and the read in that cycle is skipped.
  logic [LANES-1:0] service;
  logic             filled;
  logic             read;
  logic             read_copy;

  assign filled = (|service) && ((empty & service) == '0);

  // Released a cycle after lane 0 from its own flop, to keep the received word
  // off lane 0's reset net.
  logic release_n;

  articl_release release_flop (.clk(clk), .rst_n_in(rst_n), .rst_n(release_n));

  always_ff @(posedge clk or negedge release_n)
    if (!release_n) begin
      service       <= '0;
      read          <= 1'b0;
      rx_word       <= '0;
      rx_word_valid <= 1'b0;
    end else begin
      service       <= in_service;
      read          <= filled && !read && !service_update;
      rx_word_valid <= read;
      if (read)
        for (int i = 0; i < LANES; i++)
          rx_word[8*i +: 8] <= service[i] ? fifo_word[i] : 8'h00;
    end

  // The FIFOs take their read from a second copy, so that neither copy drives
  // both the FIFO pointers and rx_word. The copy has no reset, which keeps
  // synthesis from merging it with the first, and it settles to zero in the
  // first cycles of reset, while service is held at zero.
  always_ff @(posedge clk)
    read_copy <= filled && !read_copy && !service_update;

  assign read_enable = read_copy;

endmodule
