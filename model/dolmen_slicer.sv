// Slicer

`timescale 1ps/1fs

module dolmen_slicer
  import dolmen_params::*;
(
  input  bit     tick,
  input  longint sample,
  input  real    in,
  input  real    offset,
  input  logic   clk,
  output logic   q
);

  localparam int QUEUE = 4;

  // Sampling instants waiting for the input to pass them
  realtime pending [QUEUE];
  int count;
  localparam int HISTORY = 8;
  real previous [HISTORY];

  initial begin
    q = 1'b0;
    count = 0;
    for (int i = 0; i < HISTORY; i++) previous[i] = 0.0;
  end

  always @(posedge clk) begin
    assert (count < QUEUE) else $error("slicer: sampling instants pile up");
    if (count < QUEUE) begin
      pending[count] = $realtime;
      count++;
    end
  end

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

  always @(posedge tick or negedge tick) begin
    automatic real now_ps = real'(sample) * SAMPLE_PS;
    while (count > 0 && pending[0] + SLICER_APERTURE_PS / 2.0 <= now_ps) begin
      automatic realtime instant = pending[0];
      automatic real level = (at(instant - SLICER_APERTURE_PS / 2.0, now_ps)
                              + 2.0 * at(instant, now_ps)
                              + at(instant + SLICER_APERTURE_PS / 2.0, now_ps)) / 4.0;
      assert (now_ps - instant < SLICER_CLK_TO_Q_PS)
        else $error("slicer: decision later than its clock to output");
      q <= (level > offset);
      for (int i = 0; i < QUEUE - 1; i++) pending[i] = pending[i + 1];
      count--;
    end
    for (int i = HISTORY - 1; i > 1; i--) previous[i] = previous[i - 1];
    previous[1] = in;
  end

endmodule
