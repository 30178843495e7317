// Gate arm and clear for one byte

module dolmen_gate_ctl #(
  parameter int HISTORY = 40,
  parameter int SYNC_LAG = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rd,
  input  logic [7:0] delay,
  input  logic       clear,
  input  logic       open_async,
  output logic       arm,
  output logic       clr,
  output logic       open_sync,
  output logic       load,
  output logic       result_valid,
  output logic       result_open
);

  localparam int MAX_STEP = 2 * HISTORY - 12;

  logic [HISTORY-1:0] reads;
  logic [6:0]         step;
  logic [5:0]         whole;
  logic               arm_rise, arm_fall;
  logic [5:0]         armed;
  logic [1:0]         open_meta;
  logic               open_last;
  logic               window_open;

  assign step  = (delay > 8'(MAX_STEP)) ? 7'(MAX_STEP) : delay[6:0];
  assign whole = step[6:1];

  // Keep rd history on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reads <= '0;
    else reads <= {reads[HISTORY-2:0], rd};

  // Arm for one word clock, a half step later on the falling edge for odd delays
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) arm_rise <= 1'b0;
    else arm_rise <= reads[whole] & ~clear;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) arm_fall <= 1'b0;
    else arm_fall <= arm_rise;

  assign arm = step[0] ? arm_fall : arm_rise;

  // Load the next read's codes one clock edge before its arm rises. The codes leave on the
  // falling edge for even delays, so they always change half a word clock ahead of arm.
  assign load = step[0] ? reads[whole] : (whole == 6'd0) ? rd : reads[whole - 6'd1];

  // Clear at reset and on request
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clr <= 1'b1;
    else clr <= clear;

  // Synchronise open
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      open_meta <= '0;
      open_last <= 1'b0;
    end else begin
      open_meta <= {open_meta[0], open_async};
      open_last <= open_meta[1];
    end

  assign open_sync = open_meta[1];

  // Attribute each opening to the read whose arm window it fell in
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= '0;
    else armed <= {armed[4:0], arm_rise};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_open  <= 1'b0;
      result_valid <= 1'b0;
      result_open  <= 1'b0;
    end else begin
      result_valid <= armed[SYNC_LAG+2];
      if (armed[SYNC_LAG+2]) result_open <= window_open | (open_meta[1] & ~open_last);
      if (armed[SYNC_LAG+2]) window_open <= 1'b0;
      else if (|armed[SYNC_LAG+1:SYNC_LAG] && open_meta[1] && !open_last) window_open <= 1'b1;
    end

endmodule
