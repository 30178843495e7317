// Model parameters of one corner

`timescale 1ps/1fs

`define DOLMEN_STRING(x) `"x`"
`ifndef PARAMS
`define PARAMS model/params/tt.svh
`endif

package dolmen_params;

  // Sample clock and burst framing
  localparam real UI_PS = 500.0;
  localparam longint SAMPLES_PER_UI = 32;
  localparam real SAMPLE_PS = UI_PS / real'(SAMPLES_PER_UI);
  localparam int BURST_LENGTH = 16;

  // Corner parameters from the block benches
  `include `DOLMEN_STRING(`PARAMS)

  // A parameter file fitted before the gate's pre-to-open latency was a figure opens the gate
  // one gate delay after the timer, as the model did then, and says so at the start of a run
`ifdef DOLMEN_GATE_OPEN_PS
  localparam bit GATE_OPEN_FITTED = 1'b1;
`else
  localparam real GATE_OPEN_PS = GATE_DELAY_PS;
  localparam bit GATE_OPEN_FITTED = 1'b0;
`endif

  // Lookahead of the far end, in samples, so that every stage sees its input ahead of time
  localparam longint LOOKAHEAD = 3 + longint'(EARLY_SAMPLES);

endpackage
