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
  logic [5:0]         issued, expired, taken, expired_next, ahead;
  logic [5:0]         bound;
  logic               take, expire, short, recover, unopened;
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
  // word must leave the FIFOs at the latest.
  assign bound        = (tphy_rdlat < 6'd2) ? 6'd2
                        : (tphy_rdlat > 6'(HORIZON + 1)) ? 6'(HORIZON + 1) : tphy_rdlat;
  assign expire       = due[0];
  assign expired_next = expired + 6'(expire);

  // A burst that has not reached every FIFO by its bound is missed. Words in FIFO i since the
  // last flush are the words taken out plus its fill. The fills are registered, so at the bound
  // they show the FIFOs a clock earlier, the last clock at which the word can leave in time.
  assign ahead = taken - expired_next;

  always_comb begin
    short = 1'b0;
    for (int i = 0; i < 16; i++)
      if ($signed(ahead + 6'(fills[i])) < 0) short = 1'b1;
  end

  // A byte whose gate did not open for a read has lost that burst
  assign unopened = !training
                    && ((gate_valid[0] && !gate_open[0]) || (gate_valid[1] && !gate_open[1]));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      due     <= '0;
      issued  <= '0;
      expired <= '0;
      taken   <= '0;
      missed  <= 1'b0;
      recover <= 1'b0;
      flush   <= 1'b0;
    end else begin
      due     <= (due >> 1) | (HORIZON'(rd) << (bound - 6'd2));
      issued  <= issued + 6'(rd);
      expired <= expired_next;
      missed  <= (expire && short) || unopened;
      flush   <= 1'b0;
      if (read_all && taken != issued) taken <= taken + 6'd1;
      if ((expire && short) || unopened) recover <= 1'b1;

      // Empty all sixteen once no read is in flight, so a lost burst cannot pair the bytes
      // wrongly from then on
      if (recover && due == '0 && !rd && bus_quiet) begin
        recover <= 1'b0;
        flush   <= 1'b1;
        issued  <= '0;
        expired <= '0;
        taken   <= '0;
      end
    end

  // Words of port reads, withheld while a miss waits for its flush
  assign own_word = taken != issued && !recover && !(expire && short) && !unopened;
  assign idle     = due == '0 && !rd && taken == issued && !recover;

endmodule
