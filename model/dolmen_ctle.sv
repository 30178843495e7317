// CTLE

`timescale 1ps/1fs

module dolmen_ctle
  import dolmen_params::*;
(
  input  bit         tick,
  input  longint     sample,
  input  real        pad,
  input  logic [3:0] code,
  input  logic       pd,
  output real        out
);

  localparam longint RING = 256;
  localparam real TWO_PI = 6.283185307179586;

  // Bilinear sections at the sample rate: (s+z1)/(s+p1), (s+zlf)/(s+plf), 1/(s+p2)
  real k2;
  real b0 [3], b1 [3], a1 [3], gain;
  real x1 [3], y1 [3];
  real delay_ps;
  real history [RING];
  logic [3:0] loaded;
  bit started;

  // Input span that the fit covers: any pattern on any route at the calibrated termination
  real span_low, span_high;

  // Walk every route and phase as one loop of more passes than Verilator unrolls. Nested loops
  // with constant bounds unroll over the pulse table into some 100 MB of C++.
  function automatic void find_span();
    span_low = 1.0e9;
    span_high = -1.0e9;
    for (int k = 0; k < 3 * int'(SAMPLES_PER_UI); k++) begin
      automatic int r = k / int'(SAMPLES_PER_UI);
      automatic int phase = k % int'(SAMPLES_PER_UI);
      automatic int start = ROUTE_OFFSET[r][0] + phase;
      automatic real most = 0.0;
      automatic real least = 0.0;
      for (int j = 0; j < ROUTE_UI[r]; j++) begin
        automatic real drop = ROUTE_PULSE[start + int'(SAMPLES_PER_UI) * j];
        if (drop > 0.0) most += drop;
        else least += drop;
      end
      if (ROUTE_IDLE_V[r][0] - most - VREF < span_low)
        span_low = ROUTE_IDLE_V[r][0] - most - VREF;
      if (ROUTE_IDLE_V[r][0] - least - VREF > span_high)
        span_high = ROUTE_IDLE_V[r][0] - least - VREF;
    end
  endfunction

  function automatic void section(input int index, input real zero_hz, input real pole_hz,
                                  input bit has_zero);
    real z = TWO_PI * zero_hz;
    real p = TWO_PI * pole_hz;
    if (has_zero) begin
      b0[index] = (k2 + z) / (k2 + p);
      b1[index] = (z - k2) / (k2 + p);
    end else begin
      b0[index] = 1.0 / (k2 + p);
      b1[index] = 1.0 / (k2 + p);
    end
    a1[index] = (p - k2) / (k2 + p);
  endfunction

  // Compress the input as the pair does, or pass it where no limit was fitted
  function automatic real limited(input real x);
    if (CTLE_INPUT_LIMIT_V <= 0.0) return x;
    return CTLE_INPUT_LIMIT_V * $tanh(x / CTLE_INPUT_LIMIT_V);
  endfunction

  function automatic void load(input logic [3:0] c);
    section(0, CTLE_Z1_HZ[c], CTLE_P1_HZ[c], 1'b1);
    section(1, CTLE_ZLF_HZ[c], CTLE_PLF_HZ[c], 1'b1);
    section(2, 0.0, CTLE_P2_HZ[c], 1'b0);
    gain = CTLE_DC_GAIN[c] * TWO_PI * CTLE_P2_HZ[c] * CTLE_P1_HZ[c] * CTLE_PLF_HZ[c]
           / (CTLE_Z1_HZ[c] * CTLE_ZLF_HZ[c]);
    delay_ps = CTLE_DELAY_PS[c] + DQ_TRIM_PS;
    loaded = c;
  endfunction

  initial begin
    k2 = 2.0 / (SAMPLE_PS * 1.0e-12);
    started = 1'b0;
    out = 0.0;
    for (int i = 0; i < int'(RING); i++) history[i] = 0.0;
    load(4'd0);
    find_span();
  end

  always @(posedge tick or negedge tick) begin
    automatic real x = pd ? 0.0 : limited(pad - VREF);
    automatic real y = x;
    automatic longint now_index = sample + LOOKAHEAD - 2;
    automatic real back;
    automatic real position;
    automatic longint whole;
    automatic real frac;

    if (code !== loaded && !$isunknown(code)) load(code);

    // Stop on an input that the fit never saw; the route's first samples are still settling
    // The 1 uV allowance is rounding in the route's sum of pulses
    if (sample > 2 && !pd && (pad - VREF < span_low - 1.0e-6 || pad - VREF > span_high + 1.0e-6))
      $fatal(1, "ctle: input %0.1f mV from Vref at %0.1f ps, beyond the fitted span of %s",
             1.0e3 * (pad - VREF), $realtime,
             $sformatf("%0.1f to %0.1f mV", 1.0e3 * span_low, 1.0e3 * span_high));

    // Start every section at its DC state for the first input
    if (!started) begin
      automatic real level = x;
      for (int i = 0; i < 3; i++) begin
        automatic real dc = (i == 2) ? 1.0 / (TWO_PI * CTLE_P2_HZ[loaded])
                                     : (b0[i] + b1[i]) / (1.0 + a1[i]);
        x1[i] = level;
        y1[i] = level * dc;
        level = y1[i];
      end
      for (int i = 0; i < int'(RING); i++) history[i] = gain * level;
      started = 1'b1;
    end

    // Run the three sections
    for (int i = 0; i < 3; i++) begin
      automatic real next = b0[i] * y + b1[i] * x1[i] - a1[i] * y1[i];
      x1[i] = y;
      y1[i] = next;
      y = next;
    end
    history[int'(now_index[7:0])] = pd ? 0.0 : gain * y;

    // Read the output a fitted delay late, interpolated between samples
    back = delay_ps / SAMPLE_PS;
    position = real'(now_index) - real'(LOOKAHEAD - 3) - back;
    whole = longint'($floor(position));
    frac = position - real'(whole);
    if (whole < 0) out <= history[0];
    else out <= (1.0 - frac) * history[int'(whole[7:0])] + frac * history[int'(8'(whole[7:0] + 8'd1))];
  end

endmodule
