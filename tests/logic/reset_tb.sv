// Reset test

`timescale 1ns/1ps

module reset_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]        paddr = 8'h00;
  logic [31:0]       pwdata = 32'h0;
  logic [31:0]       prdata;
  logic              pready, pslverr;
  logic              rd;
  logic [15:0]       rd_word;
  logic [2:0]        rd_phase;
  logic [1:0]        arm, clr;
  logic [1:0]        open = 2'b00;
  logic [1:0][3:0]   ctle_code;
  logic [15:0][6:0]  dly_code;
  logic [15:0][1:0]  skip;
  logic [15:0][7:0]  d = '0;
  logic [15:0]       half = '0;
  logic [15:0]       wclk = '0;
  logic [3:0]        term_code;
  logic              pd;
  logic [3:0]        dfi_rddata_en = '0;
  logic [15:0][15:0] dfi_rddata;
  logic              dfi_rddata_valid;
  logic [5:0]        tphy_rdlat;
  logic              irq;

  always #4 clk = ~clk;

  dolmen_rd u_rd (.*);

  // Every output bit in one vector
  localparam int WIDTH = 32 + 1 + 1 + 1 + 16 + 3 + 2 + 2 + 8 + 112 + 32 + 4 + 1 + 256 + 1 + 6 + 1;
  logic [WIDTH-1:0] outputs;

  assign outputs = {prdata, pready, pslverr, rd, rd_word, rd_phase, arm, clr, ctle_code, dly_code, skip,
                    term_code, pd, dfi_rddata, dfi_rddata_valid, tphy_rdlat, irq};

  function automatic int unknown_bits(input logic [WIDTH-1:0] value);
    int count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  int in_reset, after_release;

  initial begin
    $display("reset test: %0d output bits", WIDTH);
    #2 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1 in_reset = unknown_bits(outputs);
    $display("reset test: %0d unknown bits while reset is asserted", in_reset);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 after_release = unknown_bits(outputs);
    $display("reset test: %0d unknown bits 20 word clocks after release", after_release);
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) $display("reset test: output bit %0d unknown", i);
    $display("reset_unknown_outputs = %0d", in_reset + after_release);
    if (in_reset + after_release != 0) $fatal(1, "reset test: unknown outputs after reset");
    $finish;
  end

endmodule
