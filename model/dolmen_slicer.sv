// Slicer

`timescale 1ps/1fs

// Delays computed at run time are never negative, and a zero one is harmless here
// verilator lint_off ZERODLY

module dolmen_slicer
  import dolmen_params::*;
(
  input  bit     tick,
  input  longint sample,
  input  real    in,
  input  real    offset,
  input  logic   clk,
  output logic   q,
  output logic   decision,
  output real    clocked_ps,
  output real    settled_ps
);

  // Keep enough input history to reach back over the aperture
  localparam int HISTORY = int'(SLICER_APERTURE_PS / SAMPLE_PS) + 6;

  // Sampling instants waiting for the input to pass them
  realtime pending [$];
  real previous [HISTORY];

  initial begin
    q = 1'b0;
    decision = 1'b0;
    clocked_ps = -1.0;
    settled_ps = -1.0;
    for (int i = 0; i < HISTORY; i++) previous[i] = 0.0;
  end

  always @(posedge clk) pending.push_back($realtime);

  // Decide on the input averaged over the aperture, interpolated between samples
  function automatic real at(input realtime instant, input real now_ps);
    real back = (now_ps - instant) / SAMPLE_PS;
    int whole = int'($floor(back));
    real frac = back - real'(whole);
    if (whole < 0) return in;
    if (whole >= HISTORY - 1) return previous[HISTORY - 1];
    if (whole == 0) return (1.0 - frac) * in + frac * previous[1];
    return (1.0 - frac) * previous[whole] + frac * previous[whole + 1];
  endfunction

  // Drive the output once the decision has settled
  task automatic settle(input logic value, input realtime when);
    fork
      begin
        #(when - $realtime) q = value;
      end
    join_none
  endtask

  always @(posedge tick or negedge tick) begin
    automatic real now_ps = real'(sample) * SAMPLE_PS;
    while (pending.size() > 0 && pending[0] + SLICER_APERTURE_PS / 2.0 <= now_ps) begin
      automatic realtime instant = pending.pop_front();
      automatic real level = (at(instant - SLICER_APERTURE_PS / 2.0, now_ps)
                              + 2.0 * at(instant, now_ps)
                              + at(instant + SLICER_APERTURE_PS / 2.0, now_ps)) / 4.0;
      decision = (level > offset);
      clocked_ps = instant;
      settled_ps = instant + SLICER_CLK_TO_Q_PS;
      settle(decision, settled_ps > $realtime ? settled_ps : $realtime);
    end
    for (int i = HISTORY - 1; i > 1; i--) previous[i] = previous[i - 1];
    previous[1] = in;
  end

endmodule
