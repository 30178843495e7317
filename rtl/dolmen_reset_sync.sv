// Reset synchroniser

module dolmen_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n,
  output logic reset_fall_n
);

  logic [1:0] meta;

  // Assert at once, release two rising edges later. The registers are kept, because synthesis
  // otherwise merges every module's synchroniser into one that drives the whole reset net.
  (* keep *)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) meta <= '0;
    else meta <= {meta[0], 1'b1};

  assign reset_n = meta[1];

  // Release registers on the falling edge half a clock later, so that their recovery check
  // has a whole period
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_fall_n <= 1'b0;
    else reset_fall_n <= reset_n;

endmodule
