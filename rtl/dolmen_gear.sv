// Word gear, two groups to one word

module dolmen_gear (
  input  logic        wclk,
  input  logic [7:0]  d,
  input  logic        half,
  output logic [15:0] word,
  output logic        write
);

  logic [7:0] low;

  // Take the group's place from half. A phase reset from open_d is avoided because open_d can
  // fall before the burst's second wclk has crossed the clock tree.
  always_ff @(posedge wclk)
    if (!half) low <= d;

  assign word  = {d, low};
  assign write = half;

endmodule
