// Training run on the model

`timescale 1ps/1fs

module train_tb;
  import dolmen_params::*;

  localparam int CLOCK_PS = 8000;
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, TIMEOUT_GATE = 8'h08, WC_GATE = 8'h14;
  localparam logic [7:0] CTLE_CODES = 8'h20, ARM_DELAY = 8'h24, CHECK_BURSTS = 8'h28;
  localparam logic [7:0] DQ_CODES = 8'h40, ERRORS = 8'h80, BITS_CHECKED = 8'hc0;
  localparam logic [7:0] READ_LATENCY = 8'h2c, COMMAND = 8'h30;
  localparam int RECENT = 8;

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
  logic [1:0]        arm, clr, open;
  logic [1:0][3:0]   ctle_code;
  logic [15:0][6:0]  dly_code;
  logic [15:0][1:0]  skip;
  logic [15:0][7:0]  d;
  logic [15:0]       half, wclk;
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

  dolmen_rd logic_top (.*);

  // Every word read out, the sequencer's too
  assign rdata  = logic_top.rdata;
  assign rvalid = logic_top.rvalid;

  dolmen_model model (
    .clk, .rd, .rd_word, .rd_phase(rd_phase), .arm, .clr, .ctle_code, .dly_code, .skip, .term_code, .pd, .open, .d,
    .half, .wclk
  );

  // APB3 access
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk);
    #1;
    penable = 1'b1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge clk);
    #1;
    penable = 1'b1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // Start a request and poll until the logic is idle
  task automatic request(input logic [31:0] command, input int limit, output logic [31:0] status);
    int waited = 0;
    apb_write(COMMAND, command);
    repeat (4) @(posedge clk);
    do begin
      repeat (16) @(posedge clk);
      waited += 16;
      apb_read(STATUS, status);
    end while (status[0] && waited < limit);
  endtask

  // Compare the burst's first and last bits with the word each read sent
  logic [15:0] sent [RECENT];
  int sent_count = 0;
  bit watching = 1'b0;
  int edge_errors [16];
  int edge_words = 0;

  always @(posedge clk) begin
    if (watching && rd) begin
      for (int i = RECENT - 1; i > 0; i--) sent[i] <= sent[i - 1];
      sent[0] <= rd_word;
      sent_count <= sent_count + 1;
    end
    if (watching && rvalid && sent_count > 0) begin
      edge_words <= edge_words + 1;
      for (int i = 0; i < 16; i++) begin
        automatic int best = 17;
        automatic int chosen = 0;
        for (int r = 0; r < RECENT && r < sent_count; r++) begin
          automatic int distance = $countones(rdata[i] ^ sent[r]);
          if (distance < best) begin
            best = distance;
            chosen = r;
          end
        end
        edge_errors[i] <= edge_errors[i] + int'(rdata[i][0] != sent[chosen][0])
                          + int'(rdata[i][15] != sent[chosen][15]);
      end
    end
  end

  // Figures
  function automatic void figure(input string name, input real value);
    $display("%s = %0.6g", name, value);
  endfunction

  logic [31:0] status, value;
  real skew_lo, skew_hi;
  int check_bursts, word_clocks, locked, checked, timeout_limit;
  int stage_clocks [3];
  realtime started;

  initial begin
    if (!$value$plusargs("check_bursts=%d", check_bursts)) check_bursts = 16;
    skew_lo = 1.0e9;
    skew_hi = -1.0e9;
    for (int i = 0; i < 16; i++) begin
      automatic real skew = 0.0;
      automatic string name = $sformatf("skew_dq%0d=%%f", i);
      void'($value$plusargs(name, skew));
      if (skew < skew_lo) skew_lo = skew;
      if (skew > skew_hi) skew_hi = skew;
      edge_errors[i] = 0;
    end
    $display("train: corner %s, skews %0.3f to %0.3f UI, termination code %0d", CORNER, skew_lo,
             skew_hi, TERM_CODE);

    // Reset, then train gate, CTLE and deskew
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    timeout_limit = 0;
    for (int s = 0; s < 3; s++) begin
      apb_read(TIMEOUT_GATE + 8'(4 * s), value);
      timeout_limit += int'(value[15:0]);
    end
    apb_write(CTRL, 32'(TERM_CODE) << 8);
    started = $realtime;
    request(32'h1, timeout_limit + 400, status);
    $display("train: training ended after %0.0f word clocks: done %0d, time-out %0d, stage %0d",
             ($realtime - started) / CLOCK_PS, status[1], status[2], status[5:4]);
    figure("train_done", real'(status[1]));
    figure("train_timeout", real'(status[2]));
    figure("train_timeout_stage", real'(status[5:4]));
    word_clocks = 0;
    for (int s = 0; s < 3; s++) begin
      apb_read(WC_GATE + 8'(4 * s), value);
      stage_clocks[s] = int'(value[15:0]);
      word_clocks += stage_clocks[s];
    end
    figure("train_wc_gate", real'(stage_clocks[0]));
    figure("train_wc_ctle", real'(stage_clocks[1]));
    figure("train_wc_deskew", real'(stage_clocks[2]));
    figure("train_word_clocks", real'(word_clocks));
    figure("train_skew_ui", skew_hi - skew_lo);
    apb_read(READ_LATENCY, value);
    figure("train_tphy_rdlat", real'(value[5:0]));

    // Chosen codes
    apb_read(CTLE_CODES, value);
    figure("train_ctle_code_byte0", real'(value[3:0]));
    figure("train_ctle_code_byte1", real'(value[7:4]));
    apb_read(ARM_DELAY, value);
    figure("train_arm_delay_byte0", real'(value[7:0]));
    figure("train_arm_delay_byte1", real'(value[15:8]));
    for (int i = 0; i < 16; i++) begin
      apb_read(DQ_CODES + 8'(4 * i), value);
      figure($sformatf("train_delay_code_dq%0d", i), real'(value[6:0]));
      figure($sformatf("train_skip_dq%0d", i), real'(value[9:8]));
    end

    // Free-running PRBS7 check
    apb_write(CHECK_BURSTS, 32'(check_bursts));
    watching = 1'b1;
    request(32'h4, 8 * check_bursts + 400, status);
    watching = 1'b0;
    apb_read(BITS_CHECKED, value);
    checked = int'(value[15:0]);
    figure("check_done", real'(status[7]));
    figure("check_bits_per_dq", real'(checked));
    locked = 0;
    for (int i = 0; i < 16; i++) begin
      apb_read(ERRORS + 8'(4 * i), value);
      figure($sformatf("check_errors_dq%0d", i), real'(value[15:0]));
      if (value[15:0] == 0 && checked > 0 && status[7]) locked++;
    end
    figure("train_bits_locked", real'(locked));
    figure("check_edge_words", real'(edge_words));
    for (int i = 0; i < 16; i++)
      figure($sformatf("check_edge_errors_dq%0d", i), real'(edge_errors[i]));
    figure("sim_time_ns", $realtime / 1000.0);
    $finish;
  end

endmodule
