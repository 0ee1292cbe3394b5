// Eight-word FIFO from a lane clock to the word clock of lane 0.
module articl_word_fifo (
  input  logic       write_clk,
  input  logic       write_rst_n,
  input  logic       write_edge,        // high in the cycle that ends on the writing lane's word edge
  input  logic       write_enable,      // held for the word
  input  logic [7:0] write_word,

  input  logic       read_clk,
  input  logic       read_rst_n,
  input  logic       read_enable,
  output logic [7:0] read_word,
  output logic       empty
);

  logic [7:0][7:0] memory;

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  logic [3:0] write_pointer;
  logic [3:0] write_gray;
  logic [3:0] read_gray_synced;
  logic [3:0] write_read_gray;          // read pointer as seen on the last word edge
  logic       full;
  logic [3:0] read_pointer;
  logic [3:0] read_gray;
  logic [3:0] write_gray_synced;

  // WRITE SIDE
  // Every write register loads on the word edge only. The read pointer is
  // copied there too, a word late, which can only make the FIFO look fuller.
  // The slot and pointer loads are flops set in the cycle before the word edge,
  // so that the edge reaches the storage enables through no decode.
  logic [7:0] slot_load;
  logic       pointer_load;

  assign full = (write_gray == {~write_read_gray[3:2], write_read_gray[1:0]});

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      slot_load    <= '0;
      pointer_load <= 1'b0;
    end else begin
      pointer_load <= !write_edge && write_enable && !full;
      slot_load    <= (!write_edge && write_enable && !full) ? 8'(1) << write_pointer[2:0] : '0;
    end

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_pointer   <= '0;
      write_gray      <= '0;
      write_read_gray <= '0;
    end else begin
      if (write_edge)
        write_read_gray <= read_gray_synced;
      if (pointer_load) begin
        write_pointer <= write_pointer + 4'd1;
        write_gray    <= to_gray(write_pointer + 4'd1);
      end
    end

  // The slots have no reset, to keep them off the lane's reset net. A slot is
  // read only after its pointer has passed it, so it is written first. The
  // load muxes are kept apart so that the slots map to plain flops, which the
  // word-path constraints select, and not to enable flops.
  logic [7:0][7:0] memory_d;

  for (genvar slot = 0; slot < 8; slot++) begin : slot_mux
    articl_load #(.WIDTH(8)) load (
      .load (slot_load[slot]),
      .next (write_word),
      .held (memory[slot]),
      .d    (memory_d[slot])
    );
  end

  always_ff @(posedge write_clk)
    memory <= memory_d;

  articl_sync #(.WIDTH(4)) sync_to_write (
    .clk(write_clk), .rst_n(write_rst_n), .in(read_gray), .out(read_gray_synced)
  );

  // READ SIDE
  // The read side leaves reset a cycle after lane 0, from its own flop, so that
  // lane 0's reset drives one flop a FIFO here. The merge reads nothing for many
  // cycles after reset, because it waits for its lanes in service.
  logic read_release_n;

  articl_release read_release (.clk(read_clk), .rst_n_in(read_rst_n), .rst_n(read_release_n));

  articl_sync #(.WIDTH(4)) sync_to_read (
    .clk(read_clk), .rst_n(read_release_n), .in(write_gray), .out(write_gray_synced)
  );

  // The slot is picked by a one-hot copy of the read pointer, which drives an
  // and-or tree instead of the pointer's fanout into a mux tree.
  logic [7:0] read_select;

  assign empty = (read_gray == write_gray_synced);

  always_comb begin
    read_word = '0;
    for (int slot = 0; slot < 8; slot++)
      read_word |= memory[slot] & {8{read_select[slot]}};
  end

  logic [3:0]  read_next;
  logic [15:0] read_d;

  assign read_next = read_pointer + 4'd1;

  articl_load #(.WIDTH(16)) read_load (
    .load (read_enable && !empty),
    .next ({read_next, to_gray(read_next), 8'(1) << read_next[2:0]}),
    .held ({read_pointer, read_gray, read_select}),
    .d    (read_d)
  );

  always_ff @(posedge read_clk or negedge read_release_n)
    if (!read_release_n) begin
      read_pointer <= '0;
      read_gray    <= '0;
      read_select  <= 8'd1;
    end else begin
      {read_pointer, read_gray, read_select} <= read_d;
    end

endmodule
