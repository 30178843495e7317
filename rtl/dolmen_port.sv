// DFI read-data port

module dolmen_port #(
  parameter int HORIZON = 32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [3:0]       dfi_rddata_en,
  input  logic             training,
  input  logic [5:0]       tphy_rdlat,
  input  logic             read_all,
  input  logic [15:0][2:0] fills,
  input  logic             bus_quiet,
  input  logic [1:0]       gate_valid,
  input  logic [1:0]       gate_open,
  output logic             rd,
  output logic [2:0]       rd_phase,
  output logic             own_word,
  output logic             refused,
  output logic             missed,
  output logic             flush,
  output logic             idle
);

  logic               reset_n;
  logic [HORIZON-1:0] due;
  logic [5:0]         issued, taken, shortfall;
  logic [4:0]         position;
  logic               take, took, took_before, expire, short, recover, unopened;
  logic [1:0]         lane;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n()
  );

  // Take one read a clock, on the lowest even phase that asks. The sequencer owns the gates
  // while it trains, so an enable then is refused and flagged.
  always_comb begin
    lane = 2'd0;
    for (int p = 3; p >= 0; p--)
      if (dfi_rddata_en[p]) lane = 2'(p);
  end

  assign take = (|dfi_rddata_en) && !training;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rd       <= 1'b0;
      rd_phase <= '0;
      refused  <= 1'b0;
    end else begin
      rd      <= take;
      refused <= (|dfi_rddata_en)
                 && (training || (dfi_rddata_en & (dfi_rddata_en - 4'd1)) != 4'd0);
      if (take) rd_phase <= {lane, 1'b0};
    end

  // Each read's bound expires tphy_rdlat - 1 clocks after it is taken, at the edge where its
  // word must leave the FIFOs at the latest. Its place in the due line is registered, as
  // tphy_rdlat changes only when training measures it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) position <= '0;
    else if (tphy_rdlat < 6'd2) position <= '0;
    else if (tphy_rdlat > 6'(HORIZON + 1)) position <= 5'(HORIZON - 1);
    else position <= 5'(tphy_rdlat - 6'd2);

  assign expire = due[0];
  assign took   = read_all && taken != issued;

  // A burst that has not reached every FIFO by its bound is missed. The words in FIFO i since
  // the last flush are the words taken out plus its fill, so at a bound every fill must reach
  // the reads expired by then, this one included, less the words taken. That difference is
  // kept as the shortfall. The fills show the FIFOs a clock earlier, so the shortfall counts
  // the words taken up to that clock, and the bound then asks for each word a clock before
  // the last at which it can leave in time.
  always_comb begin
    short = !shortfall[5] && shortfall[4:3] != 2'd0;
    for (int i = 0; i < 16; i++)
      if (!shortfall[5] && fills[i] < shortfall[2:0]) short = 1'b1;
  end

  // A byte whose gate did not open for a read has lost that burst
  assign unopened = !training
                    && ((gate_valid[0] && !gate_open[0]) || (gate_valid[1] && !gate_open[1]));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      due         <= '0;
      issued      <= '0;
      taken       <= '0;
      took_before <= 1'b0;
      shortfall   <= 6'd1;
      missed      <= 1'b0;
      recover     <= 1'b0;
      flush       <= 1'b0;
    end else begin
      due         <= (due >> 1) | (HORIZON'(rd) << position);
      issued      <= issued + 6'(rd);
      took_before <= took;
      shortfall   <= shortfall + 6'(expire) - 6'(took_before);
      missed      <= (expire && short) || unopened;
      flush       <= 1'b0;
      if (took) taken <= taken + 6'd1;
      if ((expire && short) || unopened) recover <= 1'b1;

      // Empty all sixteen once no read is in flight, so a lost burst cannot pair the bytes
      // wrongly from then on
      if (recover && due == '0 && !rd && bus_quiet) begin
        recover     <= 1'b0;
        flush       <= 1'b1;
        issued      <= '0;
        taken       <= '0;
        took_before <= 1'b0;
        shortfall   <= 6'd1;
      end
    end

  // Words of port reads, withheld while a miss waits for its flush
  assign own_word = taken != issued && !recover && !(expire && short) && !unopened;
  assign idle     = due == '0 && !rd && taken == issued && !recover;

endmodule
