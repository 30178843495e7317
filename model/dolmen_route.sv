// Package route

`timescale 1ps/1fs

module dolmen_route
  import dolmen_params::*;
#(
  parameter int KIND = 0
) (
  input  bit     tick,
  input  longint sample,
  input  int     route_index,
  input  int     delay_samples,
  input  real    swing_scale,
  input  logic   pull,
  output real    pad
);

  localparam int HISTORY = 64;

  // Far-end slots as they arrive, and as the line delays them, newest in bit 0
  logic [3:0] arrived;
  logic [HISTORY-1:0] history;
  int length;
  int base;

  initial begin
    arrived = '0;
    history = '0;
    pad = 0.0;
  end

  always @(posedge tick or negedge tick) begin
    automatic longint ahead = sample + LOOKAHEAD - 1;
    automatic longint local_time = ahead - longint'(delay_samples);
    automatic real drop = 0.0;

    // Store the slot that starts now
    if (ahead[4:0] == 5'd0) arrived[ahead[6:5]] = pull;

    if (local_time >= 0) begin
      automatic int phase = int'(local_time[4:0]);

      // Move the line's own slot into its history
      if (phase == 0) history = {history[HISTORY-2:0], arrived[local_time[6:5]]};

      // Sum the pulse of every pulled slot still ringing
      if (|history) begin
        length = ROUTE_UI[route_index];
        base = ROUTE_OFFSET[route_index][KIND > 0 ? 1 : 0] + phase;
        for (int j = 0; j < length; j++)
          if (history[j]) drop += ROUTE_PULSE[base + 32 * j];
      end
    end
    pad <= ROUTE_IDLE_V[route_index][KIND] - swing_scale * drop;
  end

endmodule
