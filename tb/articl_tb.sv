// Clocks around articl_logic for the cocotb bench, with the model on the wire side.
`timescale 1ps / 1ps

module articl_tb;

  localparam int LANES = 16;

  // DUT PORTS
  logic                 tx_clk    = 1'b0;
  logic [LANES-1:0]     rx_lane_clk;
  logic                 cfg_rst_n = 1'b0;
  logic [7:0]           reg_addr  = '0;
  logic [31:0]          reg_wdata = '0;
  logic                 reg_write = 1'b0;
  logic                 reg_read  = 1'b0;
  logic [31:0]          reg_rdata;
  logic [LANES*8-1:0]   tx_word   = '0;
  logic                 tx_word_ready;
  logic [LANES*4-1:0]   tx_bits;
  logic [LANES*4-1:0]   rx_data   = '0;
  logic [LANES*4-1:0]   rx_edge   = '0;
  logic [LANES*6-1:0]   pi_data_code;
  logic [LANES*6-1:0]   pi_edge_code;
  logic [LANES*8-1:0]   rx_word;
  logic                 rx_word_valid;
  logic [LANES*5-1:0]   precharge_code;
  logic                 tx_idle;
  logic                 rx_settle;
  logic                 rx_hold;
  logic                 wire_hold;
  logic                 half_speed;

  // CLOCKS
  // bench_clk paces the model. The gated TX clock rises a quarter period after it, and
  // the lane clocks are delayed copies in four phases, so every lane clock edge lands
  // 1.2 to 2.4 ns after the model has written its samples. +half_speed halves every
  // clock but cfg_clk, as a TX fed 500 MHz does.
  logic bench_clk = 1'b0;
  logic cfg_clk   = 1'b0;
  logic clock_run = 1'b1;
  int   bench_half = 2000;  // ps

  initial begin
    if ($test$plusargs("half_speed")) bench_half = 4000;
    forever #(bench_half) bench_clk = ~bench_clk;
  end

  always #4000 cfg_clk = ~cfg_clk;

  // The gate changes only while tx_clk is low, so it never cuts a pulse.
  always @(negedge bench_clk) clock_run <= !tx_idle;

  always @(posedge bench_clk)
    if (clock_run) begin
      #(bench_half / 2) tx_clk = 1'b1;
      #(bench_half) tx_clk = 1'b0;
    end

  for (genvar i = 0; i < LANES; i++) begin : lane_clock
    assign #(200 + 400 * (i % 4)) rx_lane_clk[i] = tx_clk;
  end

  articl_logic #(.LANES(LANES)) dut (.*);

endmodule
