// APB3 register block

module dolmen_regs #(
  parameter logic [15:0] TIMEOUT_GATE = 16'd190,
  parameter logic [15:0] TIMEOUT_CTLE = 16'd1048,
  parameter logic [15:0] TIMEOUT_DESKEW = 16'd988
) (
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

  output logic              train_req,
  output logic              recentre_req,
  output logic              check_req,
  output logic              force_codes,
  output logic              pd,
  output logic [3:0]        term_code,
  output logic [2:0][15:0]  timeout_limit,
  output logic [15:0]       check_bursts,
  output logic [1:0][3:0]   ctle_codes,
  output logic [1:0][7:0]   arm_delay,
  output logic [15:0][6:0]  dly_codes,
  output logic [15:0][1:0]  skips,

  input  logic              busy,
  input  logic              done,
  input  logic              timeout,
  input  logic [1:0]        timeout_stage,
  input  logic              check_done,
  input  logic              overflow,
  input  logic              missed,
  input  logic              refused,
  input  logic [5:0]        tphy_rdlat,
  input  logic [2:0][15:0]  word_clocks,
  input  logic              write_arm,
  input  logic              write_ctle,
  input  logic              write_dq,
  input  logic [2:0]        write_lane,
  input  logic              quiet,
  input  logic [1:0][7:0]   trained_arm,
  input  logic [1:0][3:0]   trained_ctle,
  input  logic [1:0][6:0]   trained_dly,
  input  logic [1:0][1:0]   trained_skip,
  input  logic [15:0][15:0] errors,
  input  logic [15:0]       bits_checked
);

  // Reset release for this module
  logic reset_n;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n()
  );

  // Hold a write of a forced code until no burst can be in flight. The sequencer drives the
  // register codes straight to the lanes, so a code written during reads would change inside a
  // burst.
  logic access, write, code_address, overflow_seen, missed_seen, refused_seen;

  assign access       = psel & penable & pwrite;
  assign code_address = paddr == 8'h20 || (paddr[7:6] == 2'b01 && paddr[1:0] == 2'b00);
  assign pready       = !(access && force_codes && code_address && !quiet);
  assign write        = access & pready;
  assign pslverr      = 1'b0;

  // Control and limits
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      train_req     <= 1'b0;
      recentre_req  <= 1'b0;
      check_req     <= 1'b0;
      force_codes   <= 1'b0;
      pd            <= 1'b0;
      term_code     <= 4'd8;
      timeout_limit <= {TIMEOUT_DESKEW, TIMEOUT_CTLE, TIMEOUT_GATE};
      check_bursts  <= 16'd8;
      overflow_seen <= 1'b0;
      missed_seen   <= 1'b0;
      refused_seen  <= 1'b0;
    end else begin
      // Start bits have their own register and clear themselves, so a start leaves every
      // field of the control register as it was
      train_req    <= write && paddr == 8'h30 && pwdata[0];
      recentre_req <= write && paddr == 8'h30 && pwdata[1];
      check_req    <= write && paddr == 8'h30 && pwdata[2];
      if (write && paddr == 8'h00) begin
        force_codes <= pwdata[3];
        pd          <= pwdata[4];
        term_code   <= pwdata[11:8];
      end
      if (write && paddr == 8'h08) timeout_limit[0] <= pwdata[15:0];
      if (write && paddr == 8'h0c) timeout_limit[1] <= pwdata[15:0];
      if (write && paddr == 8'h10) timeout_limit[2] <= pwdata[15:0];
      if (write && paddr == 8'h28) check_bursts <= pwdata[15:0];

      // Sticky flags, each cleared by writing its own bit
      if (overflow) overflow_seen <= 1'b1;
      else if (write && paddr == 8'h04 && pwdata[6]) overflow_seen <= 1'b0;
      if (missed) missed_seen <= 1'b1;
      else if (write && paddr == 8'h04 && pwdata[8]) missed_seen <= 1'b0;
      if (refused) refused_seen <= 1'b1;
      else if (write && paddr == 8'h04 && pwdata[9]) refused_seen <= 1'b0;
    end

  // Codes, trained or written while forced. A forced write is held back while the sequencer
  // runs, so it never meets a trained one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ctle_codes <= {2{4'd8}};
      arm_delay  <= '0;
    end else begin
      if (write_ctle) ctle_codes <= trained_ctle;
      else if (write && force_codes && paddr == 8'h20) ctle_codes <= pwdata[7:0];

      if (write_arm) arm_delay <= trained_arm;
      else if (write && force_codes && paddr == 8'h24) arm_delay <= pwdata[15:0];
    end

  // Trained codes arrive a lane of both bytes at a time
  logic       dq_write;
  logic [3:0] dq_index;

  assign dq_write = write && force_codes && paddr[7:6] == 2'b01 && paddr[1:0] == 2'b00;
  assign dq_index = paddr[5:2];

  for (genvar i = 0; i < 16; i++) begin : g_dq
    localparam int B = i / 8;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        dly_codes[i] <= '0;
        skips[i]     <= 2'd1;
      end else if (write_dq && write_lane == 3'(i % 8)) begin
        dly_codes[i] <= trained_dly[B];
        skips[i]     <= trained_skip[B];
      end else if (dq_write && dq_index == 4'(i)) begin
        dly_codes[i] <= pwdata[6:0];
        skips[i]     <= pwdata[9:8];
      end
  end

  // Read back
  always_comb begin
    prdata = '0;
    if (psel && paddr[7:6] == 2'b01)
      prdata = {22'd0, skips[paddr[5:2]], 1'b0, dly_codes[paddr[5:2]]};
    else if (psel && paddr[7:6] == 2'b10)
      prdata = {16'd0, errors[paddr[5:2]]};
    else if (psel)
      case (paddr)
        8'h00: prdata = {20'd0, term_code, 3'd0, pd, force_codes, 3'd0};
        8'h04: prdata = {22'd0, refused_seen, missed_seen, check_done, overflow_seen, timeout_stage,
                         1'b0, timeout, done, busy};
        8'h08: prdata = {16'd0, timeout_limit[0]};
        8'h0c: prdata = {16'd0, timeout_limit[1]};
        8'h10: prdata = {16'd0, timeout_limit[2]};
        8'h14: prdata = {16'd0, word_clocks[0]};
        8'h18: prdata = {16'd0, word_clocks[1]};
        8'h1c: prdata = {16'd0, word_clocks[2]};
        8'h20: prdata = {24'd0, ctle_codes};
        8'h24: prdata = {16'd0, arm_delay};
        8'h28: prdata = {16'd0, check_bursts};
        8'h2c: prdata = {26'd0, tphy_rdlat};
        8'hc0: prdata = {16'd0, bits_checked};
        default: prdata = '0;
      endcase
  end

endmodule
