// Reset test of articl_logic: every output bit must be known after reset with the clocks running.
`timescale 1ns/1ps
module reset_tb;

  localparam int LANES = 16;

  logic                 cfg_clk = 1'b0;
  logic                 cfg_rst_n = 1'b1;
  logic [7:0]           reg_addr = '0;
  logic [31:0]          reg_wdata = '0;
  logic                 reg_write = 1'b0;
  logic                 reg_read = 1'b0;
  logic [31:0]          reg_rdata;
  logic                 tx_clk = 1'b0;
  logic [LANES*8-1:0]   tx_word = '0;
  logic                 tx_word_ready;
  logic [LANES*4-1:0]   tx_bits;
  logic [LANES-1:0]     rx_lane_clk = '0;
  logic [LANES*4-1:0]   rx_data = '0;
  logic [LANES*4-1:0]   rx_edge = '0;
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

  articl_logic #(.LANES(LANES)) dut (.*);

  // CLOCKS
  always #4 cfg_clk = ~cfg_clk;
  always #2 tx_clk = ~tx_clk;

  // Lane clocks run at 250 MHz with a different phase each.
  for (genvar i = 0; i < LANES; i++) begin : lane_clock
    initial begin
      #(0.23 * i);
      forever #2 rx_lane_clk[i] = ~rx_lane_clk[i];
    end
  end

  // X/Z COUNT
  function automatic int unknown_bits(input logic [4095:0] value, input int width);
    int count = 0;
    for (int n = 0; n < width; n++)
      if ($isunknown(value[n])) count++;
    return count;
  endfunction

  function automatic int all_unknowns();
    return unknown_bits(reg_rdata, 32)
         + unknown_bits(tx_word_ready, 1)
         + unknown_bits(tx_bits, LANES*4)
         + unknown_bits(pi_data_code, LANES*6)
         + unknown_bits(pi_edge_code, LANES*6)
         + unknown_bits(rx_word, LANES*8)
         + unknown_bits(rx_word_valid, 1)
         + unknown_bits(precharge_code, LANES*5)
         + unknown_bits(tx_idle, 1)
         + unknown_bits(rx_settle, 1)
         + unknown_bits(rx_hold, 1)
         + unknown_bits(wire_hold, 1)
         + unknown_bits(half_speed, 1);
  endfunction

  int during_reset;
  int after_reset;

  initial begin
    // Reset lands while every clock is already running.
    #50 cfg_rst_n = 1'b0;
    #200 during_reset = all_unknowns();
    cfg_rst_n = 1'b1;

    // Registers read back while the domains come out of reset.
    repeat (40) @(posedge cfg_clk);
    for (int address = 0; address < 48; address++) begin
      @(negedge cfg_clk);
      reg_addr = 8'(address);
      reg_read = 1'b1;
      @(negedge cfg_clk);
      reg_read = 1'b0;
      @(negedge cfg_clk);
      if ($isunknown(reg_rdata)) after_reset++;
    end
    repeat (100) @(posedge cfg_clk);
    after_reset += all_unknowns();

    $display("unknowns_during_reset = %0d", during_reset);
    $display("unknowns_after_release = %0d", after_reset);
    $display("reset_unknowns = %0d", during_reset + after_reset);
    $finish;
  end

endmodule
