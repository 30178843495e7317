// Four-word crossing FIFO

module dolmen_fifo (
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic        write,
  input  logic [15:0] wdata,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        read,
  input  logic        flush,
  output logic [15:0] rdata,
  output logic        ready,
  output logic [3:0]  fill,
  output logic        overflow
);

  logic [3:0][15:0] memory;
  logic [3:0]       write_bin, write_gray;
  logic [3:0]       write_sync1, write_sync2;
  logic [3:0]       read_bin, seen_bin;

  // Write side on wclk
  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      memory     <= '0;
      write_bin  <= '0;
      write_gray <= '0;
    end else if (write) begin
      memory[write_bin[1:0]] <= wdata;
      write_bin  <= write_bin + 4'd1;
      write_gray <= (write_bin + 4'd1) ^ ((write_bin + 4'd1) >> 1);
    end

  // Synchronise the Gray write pointer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_sync1 <= '0;
      write_sync2 <= '0;
    end else begin
      write_sync1 <= write_gray;
      write_sync2 <= write_sync1;
    end

  assign seen_bin = {write_sync2[3], ^write_sync2[3:2], ^write_sync2[3:1], ^write_sync2[3:0]};

  // The pointers count to 16 over four slots, so a fifth word in the FIFO shows as a fill above
  // four and is flagged, the slot it overwrote being lost.
  assign fill     = seen_bin - read_bin;
  assign ready    = fill != 4'd0;
  assign overflow = fill > 4'd4;
  assign rdata    = memory[read_bin[1:0]];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_bin <= '0;
    else if (flush) read_bin <= seen_bin;
    else if (read && ready) read_bin <= read_bin + 4'd1;

endmodule
