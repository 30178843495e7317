// Gear and FIFO bench

`timescale 1ps/1fs

module fifo_tb;

  localparam int CLOCK_PS = 8000;
  localparam int BURSTS = 12;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]        paddr = '0;
  logic [31:0]       pwdata = '0;
  logic [31:0]       prdata;
  logic              pready, pslverr;
  logic              rd;
  logic [15:0]       rd_word;
  logic [2:0]        rd_phase;
  logic [1:0]        arm, clr;
  logic [1:0]        open = '0;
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
  logic [15:0][15:0] rdata;
  logic              rvalid;

  always #(CLOCK_PS / 2) clk = ~clk;

  dolmen_rd u_rd (.*);

  // No read goes through the port here, so watch every word read out
  assign rdata  = u_rd.rdata;
  assign rvalid = u_rd.rvalid;

  function automatic logic [15:0] word_of(input int burst, input int dq);
    return {8'(burst), 4'(dq), 4'ha};
  endfunction

  // One deser group: d and half settle before wclk and hold 4 ns after it
  task automatic group(input int dq, input logic [7:0] value, input logic upper);
    d[dq] = value;
    half[dq] = upper;
    #400;
    wclk[dq] = 1'b1;
    #2000;
    wclk[dq] = 1'b0;
    #2000;
  endtask

  task automatic burst(input int dq, input int index, input int first_ps, input int gap_ps);
    logic [15:0] value = word_of(index, dq);
    #(first_ps);
    group(dq, value[7:0], 1'b0);
    #(gap_ps);
    group(dq, value[15:8], 1'b1);
  endtask

  // Words leave together, one burst at a time
  int received = 0, mixed = 0, wrong = 0, next_burst = 0;
  always @(posedge clk)
    if (rvalid) begin
      for (int i = 0; i < 16; i++) begin
        if (rdata[i][15:8] != rdata[0][15:8]) mixed++;
        if (rdata[i] != word_of(next_burst, i)) wrong++;
      end
      received++;
      next_burst++;
    end

  // Read data must show zeros whenever no port word is valid
  int shown = 0;
  always @(posedge clk)
    if (rst_n && !dfi_rddata_valid && dfi_rddata !== '0) shown++;

  int failures = 0;

  task automatic verdict(input string name, input bit pass, input string detail);
    $display("CASE %s %s %s", name, pass ? "PASS" : "FAIL", detail);
    if (!pass) failures++;
  endtask

  task automatic reset_counts();
    received = 0;
    mixed = 0;
    wrong = 0;
    next_burst = 0;
  endtask

  initial begin
    logic [31:0] status;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (5) @(posedge clk);

    // S1: the second group arrives late, past the time open_d would have fallen
    $display("bench: S1, second wclk 4.8 to 9.8 ns after the first");
    reset_counts();
    for (int n = 0; n < BURSTS; n++) begin
      @(posedge clk);
      for (int i = 0; i < 16; i++)
        fork
          automatic int dq = i, index = n;
          burst(dq, index, 1000 + 50 * dq, (n % 6) * 1000);
        join_none
      repeat (3) @(posedge clk);
    end
    repeat (10) @(posedge clk);
    verdict("S1", received == BURSTS && wrong == 0 && mixed == 0,
            $sformatf("%0d of %0d words whole, %0d wrong, %0d mixed", received, BURSTS, wrong,
                      mixed));

    // S4: second wclk pulses on both sides of the read clock edge
    $display("bench: S4, second wclk from 2 ns before to 2.15 ns after the read clock edge");
    reset_counts();
    for (int n = 0; n < BURSTS; n++) begin
      @(posedge clk);
      for (int i = 0; i < 16; i++)
        fork
          automatic int dq = i, index = n;
          // Aim the second wclk, 4.8 ns after the burst's start, at (dq - 8) * 250 ps off the edge
          burst(dq, index, 8000 - 4800 + (dq - 8) * 250 + 200 * (n % 3), 0);
        join_none
      repeat (3) @(posedge clk);
    end
    repeat (10) @(posedge clk);
    verdict("S4", received == BURSTS && wrong == 0 && mixed == 0,
            $sformatf("%0d of %0d bursts read in one clock each, %0d wrong, %0d mixed", received,
                      BURSTS, wrong, mixed));

    // Overflow: one DQ misses five bursts while the others fill
    $display("bench: overflow, DQ 15 misses five bursts");
    for (int n = 0; n < 5; n++) begin
      @(posedge clk);
      for (int i = 0; i < 15; i++)
        fork
          automatic int dq = i, index = n;
          burst(dq, index, 1000, 0);
        join_none
      repeat (3) @(posedge clk);
    end
    repeat (10) @(posedge clk);
    @(posedge clk);
    #1 psel = 1'b1;
    paddr = 8'h04;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    status = prdata;
    #1 psel = 1'b0;
    penable = 1'b0;
    verdict("overflow", status[6] === 1'b1, $sformatf("STATUS %08h", status));

    // Every word above was read with dfi_rddata_valid low
    verdict("rddata_zero", shown == 0,
            $sformatf("%0d clocks with dfi_rddata not zero while dfi_rddata_valid is low", shown));

    $display("case_failures = %0d", failures);
    $finish;
  end

endmodule
