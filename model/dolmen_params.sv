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

  // Lookahead of the far end, in samples, so that every stage sees its input ahead of time
  localparam longint LOOKAHEAD = 3 + longint'(EARLY_SAMPLES);

endpackage
