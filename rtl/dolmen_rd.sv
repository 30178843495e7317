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
  input  logic [3:0]        dfi_rddata_en,
  output logic [15:0][15:0] dfi_rddata,
  output logic              dfi_rddata_valid,
  output logic [5:0]        tphy_rdlat,
  output logic              irq
);

  // Stage lengths in word clocks and their time-outs. Reads at the minimum gap are 22 tCK
  // apart, 2.75 word clocks, and a seamless pair with its gap takes 30 tCK. The deskew stage
  // ends with a seamless pair at the trained codes that times the read latency. After its last
  // result the sequencer takes a clock to pick the arm step, five to tally the last CTLE code,
  // and two to judge the last delay code and sixteen to store every DQ's codes.
  localparam int START_CLOCKS = 2;
  localparam int DRAIN_CLOCKS = 16;
  localparam int SWEEP_STEPS = 12;
  localparam int SWEEP_SPACING = 8;
  localparam int CONFIRM_READS = 4;
  localparam int READ_TCK = 22;
  localparam int PAIR_TCK = 8 + READ_TCK;
  localparam int PICK_CLOCKS = 1;
  localparam int TALLY_CLOCKS = 5;
  localparam int STORE_CLOCKS = 2 + 16;
  localparam int LEN_GATE = 2 * START_CLOCKS + SWEEP_STEPS * SWEEP_SPACING
                            + (CONFIRM_READS * READ_TCK + 7) / 8 + 2 * DRAIN_CLOCKS + PICK_CLOCKS;
  localparam int LEN_CTLE = START_CLOCKS + (16 * (PAIR_TCK + 15 * READ_TCK) + 7) / 8
                            + DRAIN_CLOCKS + TALLY_CLOCKS;
  localparam int LEN_DESKEW = 2 * START_CLOCKS + (128 * PAIR_TCK + 7) / 8 + 2 + 2 * DRAIN_CLOCKS
                              + STORE_CLOCKS;

  // Longest arm delay the gates take, in half word clocks: twice what the gate sweep can train,
  // and four steps more. The gates schedule arms that far ahead and hold longer delays there.
  localparam int ARM_STEPS = 2 * SWEEP_STEPS + 4;

  // Sequencer and register signals
  logic              train_req, recentre_req, check_req, force_codes;
  logic [2:0][15:0]  timeout_limit, word_clocks;
  logic [15:0]       check_bursts;
  logic [1:0][3:0]   reg_ctle, trained_ctle;
  logic [1:0][7:0]   reg_arm, trained_arm;
  logic [15:0][6:0]  reg_dly;
  logic [15:0][1:0]  reg_skip;
  logic [1:0][6:0]   trained_dly;
  logic [1:0][1:0]   trained_skip;
  logic [7:0]        write_lanes;
  logic              quiet;
  logic              busy, done, timeout, check_done, write_arm, write_ctle, write_dq;
  logic              reads_idle;
  logic [1:0]        timeout_stage;
  logic [1:0]        load, load_rise, gate_valid, gate_open;
  logic              seq_rd, clear, any_rd;
  logic [1:0][7:0]   arm_delay;
  logic              port_rd, refused, missed, port_idle, running, bus_quiet;
  logic [2:0]        port_phase, seq_phase;
  logic [5:0]        read_latency;
  logic [1:0]        gates_pending, open_sync, quiet_count;

  // Synchronise the reset release, here and on the FIFOs' read side
  logic reset_n;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n()
  );

  // Gear and FIFO per DQ
  logic [15:0]        ready, overflows;
  logic [15:0][2:0]   fills;
  logic               read_all, flush, seq_flush, port_flush;
  logic [15:0][15:0]  rdata;
  logic               rvalid;

  assign flush = seq_flush | port_flush;

  assign read_all = &ready;

  // The wclk side takes rst_n unsynchronised, because wclk pulses only during bursts and no
  // burst is read while reset is asserted or just released
  for (genvar i = 0; i < 16; i++) begin : g_dq
    logic [15:0] word;
    logic        write;

    dolmen_gear u_gear (
      .wclk (wclk[i]),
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
      .rdata   (rdata[i]),
      .ready   (ready[i]),
      .fill    (fills[i]),
      .overflow(overflows[i])
    );
  end

  // Read all sixteen together into their output registers
  logic port_word;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rvalid           <= 1'b0;
      dfi_rddata_valid <= 1'b0;
    end else begin
      rvalid           <= read_all & ~flush;
      dfi_rddata_valid <= read_all & ~flush & port_word;
    end

  // Show zeros while no port word is valid. The read registers have no reset, so they would
  // otherwise show unknown data until the first read.
  assign dfi_rddata = rdata & {256{dfi_rddata_valid}};

  // Read port

  // Keep the bound in a register. Added on the way to the register read-back, the incrementer's
  // carry chain left prdata 0.3 ns late at the slow corner. The trained latency changes only as
  // training ends, long before the next port read.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tphy_rdlat <= 6'd31;
    else tphy_rdlat <= read_latency + 6'd1;

  dolmen_port u_port (
    .clk          (clk),
    .rst_n        (rst_n),
    .dfi_rddata_en(dfi_rddata_en),
    .training     (running),
    .tphy_rdlat   (tphy_rdlat),
    .read_all     (read_all),
    .fills        (fills),
    .bus_quiet    (bus_quiet),
    .gate_valid   (gate_valid),
    .gate_open    (gate_open),
    .rd           (port_rd),
    .rd_phase     (port_phase),
    .own_word     (port_word),
    .refused      (refused),
    .missed       (missed),
    .flush        (port_flush),
    .idle         (port_idle)
  );

  // Take the gates' activity a clock late, as part of it leaves falling-edge registers. The read
  // that raises it clears the count itself, and the count must reach three.
  logic gates_busy;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) gates_busy <= 1'b0;
    else gates_busy <= |gates_pending || |open_sync;

  // Count the quiet clocks with no read, arm or open gate
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) quiet_count <= '0;
    else if (seq_rd || port_rd || gates_busy) quiet_count <= '0;
    else if (quiet_count != 2'd3) quiet_count <= quiet_count + 2'd1;

  assign bus_quiet = quiet_count == 2'd3;

  // Gate control per byte, for the sequencer's reads and the port's alike

  assign any_rd    = seq_rd | port_rd;
  assign rd_phase  = seq_rd ? seq_phase : port_phase;

  for (genvar b = 0; b < 2; b++) begin : g_byte
    dolmen_gate_ctl #(
      .MAX_STEP(ARM_STEPS)
    ) u_gate (
      .clk         (clk),
      .rst_n       (rst_n),
      .rd          (any_rd),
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
      .result_open (gate_open[b]),
      .pending     (gates_pending[b])
    );
  end

  // Pattern and checker
  logic               restart, free_run, result_valid;
  logic [15:0][2:0]   result_pass;
  logic [15:0][15:0]  errors;
  logic [15:0]        bits_checked;

  dolmen_prbs7 u_prbs7 (
    .clk          (clk),
    .rst_n        (rst_n),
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

  // The memory stand-in sees every read, the sequencer's and the port's
  assign rd = any_rd;

  // Sequencer and registers

  dolmen_seq #(
    .START_CLOCKS (START_CLOCKS),
    .DRAIN_CLOCKS (DRAIN_CLOCKS),
    .SWEEP_STEPS  (SWEEP_STEPS),
    .SWEEP_SPACING(SWEEP_SPACING),
    .CONFIRM_READS(CONFIRM_READS),
    .READ_TCK     (READ_TCK)
  ) u_seq (
    .clk          (clk),
    .rst_n        (rst_n),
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
    .reads_idle   (reads_idle),
    .bus_quiet    (bus_quiet),
    .bus_active   (port_rd),
    .word_valid   (rvalid),
    .rd           (seq_rd),
    .rd_phase     (seq_phase),
    .clear        (clear),
    .flush        (seq_flush),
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
    .write_lanes  (write_lanes),
    .trained_arm  (trained_arm),
    .trained_ctle (trained_ctle),
    .trained_dly  (trained_dly),
    .trained_skip (trained_skip),
    .running      (running),
    .quiet        (quiet),
    .read_latency (read_latency)
  );

  // A stage starts only when no read is in flight and every whole word has been read out
  assign reads_idle = port_idle && bus_quiet && !read_all && !(|dfi_rddata_en);

  dolmen_regs #(
    .TIMEOUT_GATE  (16'((5 * LEN_GATE + 3) / 4)),
    .TIMEOUT_CTLE  (16'((5 * LEN_CTLE + 3) / 4)),
    .TIMEOUT_DESKEW(16'((5 * LEN_DESKEW + 3) / 4))
  ) u_regs (
    .clk          (clk),
    .rst_n        (rst_n),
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
    .missed       (missed),
    .refused      (refused),
    .tphy_rdlat   (tphy_rdlat),
    .word_clocks  (word_clocks),
    .write_arm    (write_arm),
    .write_ctle   (write_ctle),
    .write_dq     (write_dq),
    .write_lanes  (write_lanes),
    .quiet        (quiet),
    .trained_arm  (trained_arm),
    .trained_ctle (trained_ctle),
    .trained_dly  (trained_dly),
    .trained_skip (trained_skip),
    .errors       (errors),
    .bits_checked (bits_checked)
  );

  assign irq = done | timeout;

endmodule
