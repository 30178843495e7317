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
  input  logic [7:0]        write_lanes,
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

  // Take the address from registers, its block and its word decoded one-hot, and its alignment.
  // The address is stable from the setup phase through the access phase, so the decode and the
  // read-back have a whole clock from a register.
  logic [3:0]  block;
  logic        aligned;
  logic [15:0] word;

  always_ff @(posedge clk) begin
    block   <= 4'd1 << paddr[7:6];
    aligned <= paddr[1:0] == 2'b00;
    word    <= 16'd1 << paddr[5:2];
  end

  function automatic logic at(input logic [7:0] address);
    return block[address[7:6]] && aligned == (address[1:0] == 2'b00) && word[address[5:2]];
  endfunction

  // Hold a write of a forced code until no burst can be in flight. The sequencer drives the
  // register codes straight to the lanes, so a code written during reads would change inside a
  // burst.
  //
  // Give each read one wait state: the read word is registered at the end of the first access
  // clock and leaves from that register in the second. Taken straight to prdata, the read-back
  // left it 0.37 ns late at the slow corner, and still 0.1 ns with copies of the decode for the
  // code and error words.
  logic access, write, code_address, overflow_seen, missed_seen, refused_seen;
  logic reading, read_held;

  assign access       = psel & penable & pwrite;
  assign reading      = psel & penable & !pwrite & !read_held;
  assign code_address = at(8'h20) || (block[1] && aligned);
  assign pready       = !(access && force_codes && code_address && !quiet) && !reading;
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
      overflow_seen <= 1'b0;
      missed_seen   <= 1'b0;
      refused_seen  <= 1'b0;
    end else begin
      // Start bits have their own register and clear themselves, so a start leaves every
      // field of the control register as it was
      train_req    <= write && at(8'h30) && pwdata[0];
      recentre_req <= write && at(8'h30) && pwdata[1];
      check_req    <= write && at(8'h30) && pwdata[2];
      if (write && at(8'h00)) begin
        force_codes <= pwdata[3];
        pd          <= pwdata[4];
        term_code   <= pwdata[11:8];
      end

      // Sticky flags, each cleared by writing its own bit
      if (overflow) overflow_seen <= 1'b1;
      else if (write && at(8'h04) && pwdata[6]) overflow_seen <= 1'b0;
      if (missed) missed_seen <= 1'b1;
      else if (write && at(8'h04) && pwdata[8]) missed_seen <= 1'b0;
      if (refused) refused_seen <= 1'b1;
      else if (write && at(8'h04) && pwdata[9]) refused_seen <= 1'b0;
    end

  // Load the limits' reset values through the write data while reset is asserted, as for the
  // codes below. Each bit takes the data forced low or high by reset, as its reset value asks.
  logic [15:0] data_low, data_high;

  assign data_low  = reset_n ? pwdata[15:0] : 16'h0000;
  assign data_high = reset_n ? pwdata[15:0] : 16'hffff;

  function automatic logic [15:0] with_reset(input logic [15:0] value);
    return (value & data_high) | (~value & data_low);
  endfunction

  always_ff @(posedge clk) begin
    if (!reset_n || (write && at(8'h08))) timeout_limit[0] <= with_reset(TIMEOUT_GATE);
    if (!reset_n || (write && at(8'h0c))) timeout_limit[1] <= with_reset(TIMEOUT_CTLE);
    if (!reset_n || (write && at(8'h10))) timeout_limit[2] <= with_reset(TIMEOUT_DESKEW);
    if (!reset_n || (write && at(8'h28))) check_bursts <= with_reset(16'd8);
  end

  // Codes, trained or written while forced. A forced write is held back while the sequencer
  // runs, so it never meets a trained one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ctle_codes <= {2{4'd8}};
      arm_delay  <= '0;
    end else begin
      if (write_ctle) ctle_codes <= trained_ctle;
      else if (write && force_codes && at(8'h20)) ctle_codes <= pwdata[7:0];

      if (write_arm) arm_delay <= trained_arm;
      else if (write && force_codes && at(8'h24)) arm_delay <= pwdata[15:0];
    end

  // Hold each DQ code in one register with no reset of its own. While reset is asserted every
  // code loads its reset value through the byte's write bus, which trained and forced codes
  // share, so the 144 bits need no reset pin and share one input multiplexer a byte.
  logic            dq_write;
  logic [1:0][8:0] code_bus;
  logic [15:0]     code_load;

  assign dq_write = write && force_codes && block[1] && aligned;

  for (genvar b = 0; b < 2; b++) begin : g_bus
    assign code_bus[b] = !reset_n ? {2'd1, 7'd0}
                         : write_dq ? {trained_skip[b], trained_dly[b]}
                         : {pwdata[9:8], pwdata[6:0]};
  end

  for (genvar i = 0; i < 16; i++) begin : g_dq
    assign code_load[i] = !reset_n || (write_dq && write_lanes[i % 8])
                          || (dq_write && word[i]);

    always_ff @(posedge clk)
      if (code_load[i]) {skips[i], dly_codes[i]} <= code_bus[i / 8];
  end

  // Read back, registered at the end of the first access clock
  logic [15:0][15:0] low_words;
  logic [15:0]       low_word, code_word, error_word, read_word;

  always_comb begin
    low_words = '0;
    low_words[0][11:0] = {term_code, 3'd0, pd, force_codes, 3'd0};
    low_words[1][9:0]  = {refused_seen, missed_seen, check_done, overflow_seen, timeout_stage,
                          1'b0, timeout, done, busy};
    low_words[2]       = timeout_limit[0];
    low_words[3]       = timeout_limit[1];
    low_words[4]       = timeout_limit[2];
    low_words[5]       = word_clocks[0];
    low_words[6]       = word_clocks[1];
    low_words[7]       = word_clocks[2];
    low_words[8][7:0]  = ctle_codes;
    low_words[9]       = arm_delay;
    low_words[10]      = check_bursts;
    low_words[11][5:0] = tphy_rdlat;

    low_word   = '0;
    code_word  = '0;
    error_word = '0;
    for (int k = 0; k < 16; k++)
      if (word[k]) begin
        low_word   = low_word | low_words[k];
        code_word  = code_word | {6'd0, skips[k], 1'b0, dly_codes[k]};
        error_word = error_word | errors[k];
      end

    read_word = ({16{block[0]}} & low_word) | ({16{block[1]}} & code_word)
                | ({16{block[2]}} & error_word) | ({16{block[3] && word[0]}} & bits_checked);
  end

  logic [15:0] read_data;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      read_held <= 1'b0;
      read_data <= '0;
    end else begin
      read_held <= reading;
      if (reading) read_data <= read_word;
      else if (!psel) read_data <= '0;
    end

  assign prdata = {16'd0, read_data};

endmodule
