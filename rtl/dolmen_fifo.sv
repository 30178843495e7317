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
  output logic [2:0]  fill,
  output logic        overflow
);

  logic [3:0][15:0] memory;
  logic [2:0]       write_gray, write_bin, write_sync1, write_sync2;
  logic [2:0]       read_gray, read_bin, read_next, seen_bin;

  // The pointers count eight words in Gray code over the four slots, so that a fifth word
  // held shows as a fill above four
  function automatic logic [2:0] to_bin(input logic [2:0] gray);
    return {gray[2], ^gray[2:1], ^gray[2:0]};
  endfunction

  function automatic logic [2:0] gray_step(input logic [2:0] gray);
    logic [2:0] bin;
    bin = to_bin(gray) + 3'd1;
    return bin ^ (bin >> 1);
  endfunction

  // Write side on wclk
  assign write_bin = to_bin(write_gray);

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) write_gray <= '0;
    else if (write) write_gray <= gray_step(write_gray);

  always_ff @(posedge wclk)
    if (write) memory[write_bin[1:0]] <= wdata;

  // Synchronise the write pointer. These registers need no reset: the write pointer is held
  // at zero through reset, and the read side's reset releases two clock edges after rst_n,
  // on which they take that zero.
  always_ff @(posedge clk) begin
    write_sync1 <= write_gray;
    write_sync2 <= write_sync1;
  end

  // Compare the pointers in Gray code
  assign ready = write_sync2 != read_gray;

  always_comb
    if (flush) read_next = write_sync2;
    else if (read) read_next = gray_step(read_gray);
    else read_next = read_gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_gray <= '0;
    else read_gray <= read_next;

  // Load the oldest word into the output register while there is one, so that it holds the
  // word read out in the clock after the read. The slot is settled, as the synchronised
  // pointer shows it only after it was written.
  assign read_bin = to_bin(read_gray);

  always_ff @(posedge clk)
    if (ready) rdata <= memory[read_bin[1:0]];

  // Register the fill as the words held a clock earlier, counting a word read in that clock
  // as still held. The port pairs it with its own count of words taken a clock earlier, so
  // that the read, which comes from all sixteen FIFOs, is left out of both.
  assign seen_bin = to_bin(write_sync2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fill <= '0;
    else if (flush) fill <= '0;
    else fill <= seen_bin - read_bin;

  assign overflow = fill > 3'd4;

endmodule
