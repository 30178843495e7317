// Gate arm and clear for one byte

module dolmen_gate_ctl #(
  parameter int MAX_STEP = 68,
  parameter int SYNC_LAG = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rd,
  input  logic [2:0] rd_phase,
  input  logic [7:0] delay,
  input  logic       clear,
  input  logic       open_async,
  output logic       arm,
  output logic       clr,
  output logic       open_sync,
  output logic       load,
  output logic       load_rise,
  output logic       result_valid,
  output logic       result_open,
  output logic       pending
);

  localparam int HISTORY = (MAX_STEP + 13) / 2;

  // Reset release for this module
  logic reset_n, reset_fall_n;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n(reset_fall_n)
  );

  logic [6:0]         step;
  logic [7:0]         slot;
  logic [5:0]         lead;
  logic [HISTORY-1:0] on_rise, on_fall, longer;
  logic               arm_fall, arm_start, open_rise;
  logic               fall_longer, tail_rise, tail_fall;
  logic [5:0]         armed, chained;
  logic [1:0]         open_meta;
  logic               open_last;
  logic               seen_first, seen_both, held_first, held_both;

  // Place the read on the grid. A read at tCK 4 to 7 of its word clock arrives half a word
  // clock later, so its arm leaves one step later.
  assign step = (delay > 8'(MAX_STEP)) ? 7'(MAX_STEP) : delay[6:0];
  assign slot = {1'b0, step} + 8'(rd_phase[2]);
  assign lead = 6'(slot[7:1]) + 6'd1;

  // Schedule each arm when its read goes out. A delay that changes later leaves the reads in
  // flight alone, which the gate sweep relies on. A clear cancels every read in flight.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      on_rise <= '0;
      on_fall <= '0;
      longer  <= '0;
    end else begin
      on_rise <= (clear ? '0 : on_rise >> 1) | (HISTORY'(rd && !slot[0]) << lead);
      on_fall <= (clear ? '0 : on_fall >> 1) | (HISTORY'(rd && slot[0]) << lead);
      longer  <= (clear ? '0 : longer >> 1) | (HISTORY'(rd && rd_phase[1]) << lead);
    end

  // Arm for one word clock, from the falling edge for odd slots. Reads at tCK 2 and 6 lead
  // their burst by 2 ns more than those at tCK 0 and 4 of the same step, so their arm lasts
  // half a word clock longer and is still high at each ninth fall of a seamless run.
  always_ff @(negedge clk or negedge reset_fall_n)
    if (!reset_fall_n) begin
      arm_fall    <= 1'b0;
      fall_longer <= 1'b0;
      tail_rise   <= 1'b0;
    end else begin
      arm_fall    <= on_fall[0];
      fall_longer <= on_fall[0] & longer[0];
      tail_rise   <= on_rise[0] & longer[0];
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tail_fall <= 1'b0;
    else tail_fall <= fall_longer;

  assign arm       = on_rise[0] | arm_fall | tail_rise | tail_fall;
  assign pending   = (|on_rise) | (|on_fall) | arm_fall | tail_rise | tail_fall;
  assign arm_start = on_rise[0] | on_fall[0];

  // Load the next read's codes so that they change on the edge that raises arm. Earlier, at
  // the minimum gap with a long lead, the last burst's open_d can still be high in the taps.
  // Even slots take them from the rising copy, odd slots from the falling copy.
  assign load      = on_rise[1] | on_fall[1];
  assign load_rise = on_rise[1];

  // Clear at reset and on request
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) clr <= 1'b1;
    else clr <= clear;

  // Synchronise open
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      open_meta <= '0;
      open_last <= 1'b0;
    end else begin
      open_meta <= {open_meta[0], open_async};
      open_last <= open_meta[1];
    end

  assign open_sync = open_meta[1];
  assign open_rise = open_meta[1] & ~open_last;

  // Attribute each opening to the read whose arm window it fell in. The window is carried down
  // a pipeline, because reads two word clocks apart have overlapping windows. A seamless read
  // finds the gate already open, so its result is the gate being open in its window.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      armed        <= '0;
      result_valid <= 1'b0;
    end else begin
      armed        <= {armed[4:0], arm_start};
      result_valid <= armed[SYNC_LAG+2];
    end

  always_ff @(posedge clk) begin
    chained    <= {chained[4:0], arm_start & armed[0]};
    seen_first <= armed[SYNC_LAG] & open_rise;
    seen_both  <= seen_first | (armed[SYNC_LAG+1] & open_rise);
    held_first <= chained[SYNC_LAG] & open_meta[1];
    held_both  <= held_first | (chained[SYNC_LAG+1] & open_meta[1]);
    if (armed[SYNC_LAG+2]) result_open <= chained[SYNC_LAG+2] ? held_both : seen_both;
  end

endmodule
