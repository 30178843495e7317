// Read path logic, x16

module dolmen_rd (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  output logic              rd,
  output logic [15:0]       rd_word,
  output logic [2:0]        rd_phase,
  output logic [1:0]        arm,
  output logic [1:0]        clr,
  input  logic [1:0]        open,
  output logic [1:0][3:0]   ctle_code,
  output logic [15:0][6:0]  dly_code,
  output logic [15:0][1:0]  skip,
  input  logic [15:0][7:0]  d,
  input  logic [15:0]       half,
  input  logic [15:0]       wclk,
  output logic [3:0]        term_code,
  output logic              pd,
  output logic [15:0][15:0] rdata,
  output logic              rvalid,
  output logic              irq
);

  // Stage lengths in word clocks and their time-outs. Reads at the minimum gap are 22 tCK
  // apart, 2.75 word clocks.
  localparam int START_CLOCKS = 2;
  localparam int DRAIN_CLOCKS = 16;
  localparam int SWEEP_STEPS = 12;
  localparam int SWEEP_SPACING = 8;
  localparam int CONFIRM_READS = 4;
  localparam int READ_TCK = 22;
  localparam int LEN_GATE = 2 * START_CLOCKS + SWEEP_STEPS * SWEEP_SPACING
                            + (CONFIRM_READS * READ_TCK + 7) / 8 + 2 * DRAIN_CLOCKS;
  localparam int LEN_CTLE = START_CLOCKS + (16 * 17 * READ_TCK + 7) / 8 + DRAIN_CLOCKS;
  localparam int LEN_DESKEW = START_CLOCKS + (2 * 128 * READ_TCK + 7) / 8 + DRAIN_CLOCKS;

  // Synchronise the reset release
  logic [1:0] reset_meta;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_meta <= '0;
    else reset_meta <= {reset_meta[0], 1'b1};

  assign reset_n = reset_meta[1];

  // Gear and FIFO per DQ
  logic [15:0]        ready, overflows;
  logic [15:0][15:0]  words;
  logic               read_all, flush;

  assign read_all = &ready;

  // The wclk domains take rst_n unsynchronised, because wclk pulses only during bursts and no
  // burst is read while reset is asserted or just released.
  for (genvar i = 0; i < 16; i++) begin : g_dq
    logic [15:0] word;
    logic        write;

    dolmen_gear u_gear (
      .wclk (wclk[i]),
      .rst_n(rst_n),
      .d    (d[i]),
      .half (half[i]),
      .word (word),
      .write(write)
    );

    dolmen_fifo u_fifo (
      .wclk    (wclk[i]),
      .wrst_n  (rst_n),
      .write   (write),
      .wdata   (word),
      .clk     (clk),
      .rst_n   (reset_n),
      .read    (read_all),
      .flush   (flush),
      .rdata   (words[i]),
      .ready   (ready[i]),
      .overflow(overflows[i])
    );
  end

  // Read all sixteen together
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rvalid <= 1'b0;
      rdata  <= '0;
    end else begin
      rvalid <= read_all & ~flush;
      if (read_all && !flush) rdata <= words;
    end

  // Gate control per byte
  logic              seq_rd, clear;
  logic [1:0][7:0]   arm_delay;
  logic [1:0]        load, load_rise, gate_valid, gate_open, open_sync;

  for (genvar b = 0; b < 2; b++) begin : g_byte
    dolmen_gate_ctl u_gate (
      .clk         (clk),
      .rst_n       (reset_n),
      .rd          (seq_rd),
      .rd_phase    (rd_phase),
      .delay       (arm_delay[b]),
      .clear       (clear),
      .open_async  (open[b]),
      .arm         (arm[b]),
      .clr         (clr[b]),
      .open_sync   (open_sync[b]),
      .load        (load[b]),
      .load_rise   (load_rise[b]),
      .result_valid(gate_valid[b]),
      .result_open (gate_open[b])
    );
  end

  // Pattern and checker
  logic               restart, free_run, result_valid;
  logic [15:0][2:0]   result_pass;
  logic [15:0][15:0]  errors;
  logic [15:0]        bits_checked;

  dolmen_prbs7 u_prbs7 (
    .clk          (clk),
    .rst_n        (reset_n),
    .restart      (restart),
    .advance      (seq_rd),
    .word         (rd_word),
    .rx_valid     (rvalid),
    .rx_word      (rdata),
    .free_run     (free_run),
    .aligned_valid(result_valid),
    .aligned_pass (result_pass),
    .errors       (errors),
    .bits_checked (bits_checked)
  );

  assign rd = seq_rd;

  // Sequencer and registers
  logic              train_req, recentre_req, check_req, force_codes;
  logic [2:0][15:0]  timeout_limit, word_clocks;
  logic [15:0]       check_bursts;
  logic [1:0][3:0]   reg_ctle, trained_ctle;
  logic [1:0][7:0]   reg_arm, trained_arm;
  logic [15:0][6:0]  reg_dly, trained_dly;
  logic [15:0][1:0]  reg_skip, trained_skip;
  logic              busy, done, timeout, check_done, write_arm, write_ctle, write_dq;
  logic [1:0]        timeout_stage;

  dolmen_seq #(
    .START_CLOCKS (START_CLOCKS),
    .DRAIN_CLOCKS (DRAIN_CLOCKS),
    .SWEEP_STEPS  (SWEEP_STEPS),
    .SWEEP_SPACING(SWEEP_SPACING),
    .CONFIRM_READS(CONFIRM_READS),
    .READ_TCK     (READ_TCK)
  ) u_seq (
    .clk          (clk),
    .rst_n        (reset_n),
    .train_req    (train_req),
    .recentre_req (recentre_req),
    .check_req    (check_req),
    .force_codes  (force_codes),
    .reg_ctle     (reg_ctle),
    .reg_arm      (reg_arm),
    .reg_dly      (reg_dly),
    .reg_skip     (reg_skip),
    .timeout_limit(timeout_limit),
    .check_bursts (check_bursts),
    .rd           (seq_rd),
    .rd_phase     (rd_phase),
    .clear        (clear),
    .flush        (flush),
    .restart      (restart),
    .free_run     (free_run),
    .arm_delay    (arm_delay),
    .load         (load),
    .load_rise    (load_rise),
    .gate_valid   (gate_valid),
    .gate_open    (gate_open),
    .open_sync    (open_sync),
    .result_valid (result_valid),
    .result_pass  (result_pass),
    .ctle_code    (ctle_code),
    .dly_code     (dly_code),
    .skip         (skip),
    .busy         (busy),
    .done         (done),
    .timeout      (timeout),
    .timeout_stage(timeout_stage),
    .check_done   (check_done),
    .word_clocks  (word_clocks),
    .write_arm    (write_arm),
    .write_ctle   (write_ctle),
    .write_dq     (write_dq),
    .trained_arm  (trained_arm),
    .trained_ctle (trained_ctle),
    .trained_dly  (trained_dly),
    .trained_skip (trained_skip)
  );

  dolmen_regs #(
    .TIMEOUT_GATE  (16'((5 * LEN_GATE + 3) / 4)),
    .TIMEOUT_CTLE  (16'((5 * LEN_CTLE + 3) / 4)),
    .TIMEOUT_DESKEW(16'((5 * LEN_DESKEW + 3) / 4))
  ) u_regs (
    .clk          (clk),
    .rst_n        (reset_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .train_req    (train_req),
    .recentre_req (recentre_req),
    .check_req    (check_req),
    .force_codes  (force_codes),
    .pd           (pd),
    .term_code    (term_code),
    .timeout_limit(timeout_limit),
    .check_bursts (check_bursts),
    .ctle_codes   (reg_ctle),
    .arm_delay    (reg_arm),
    .dly_codes    (reg_dly),
    .skips        (reg_skip),
    .busy         (busy),
    .done         (done),
    .timeout      (timeout),
    .timeout_stage(timeout_stage),
    .check_done   (check_done),
    .overflow     (|overflows),
    .word_clocks  (word_clocks),
    .write_arm    (write_arm),
    .write_ctle   (write_ctle),
    .write_dq     (write_dq),
    .trained_arm  (trained_arm),
    .trained_ctle (trained_ctle),
    .trained_dly  (trained_dly),
    .trained_skip (trained_skip),
    .errors       (errors),
    .bits_checked (bits_checked)
  );

  assign irq = done | timeout;

endmodule
