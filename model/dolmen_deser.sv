// Deserialiser

`timescale 1ps/1fs

module dolmen_deser
  import dolmen_params::*;
(
  input  logic       qr,
  input  logic       qf,
  input  logic       ck,
  input  logic       ckb,
  input  logic       open_d,
  input  logic [1:0] skip,
  output logic [7:0] d,
  output logic       half,
  output logic       wclk
);

  logic [15:0] word;
  int edges;
  realtime last_wclk;

  initial begin
    d = '0;
    half = 1'b0;
    wclk = 1'b0;
    word = '0;
    edges = 0;
    last_wclk = -1.0e9;
  end

  // Take a counted edge's decision once the slicer has resolved it
  task automatic count_edge(input bit rising);
    int bit_index;
    edges++;
    bit_index = edges - 1 - int'(skip);
    assert (skip != 2'd3) else $error("deser: skip count 3 has no meaning");
    if (bit_index >= 0 && bit_index < BURST_LENGTH) begin
      fork
        automatic int k = bit_index;
        automatic bit from_r = rising;
        begin
          #(SLICER_CLK_TO_Q_PS);
          word[k] = from_r ? qr : qf;
          if (k % 8 == 7) begin
            #(DESER_WCLK_DELAY_PS - SLICER_CLK_TO_Q_PS - DESER_SETUP_PS);
            d = word[k - 7 +: 8];
            half = (k == BURST_LENGTH - 1);
            #(DESER_SETUP_PS);
            assert ($realtime - last_wclk >= 3500.0)
              else $error("deser: word clocks %0.0f ps apart", $realtime - last_wclk);
            last_wclk = $realtime;
            wclk = 1'b1;
            #(WCLK_WIDTH_PS);
            wclk = 1'b0;
          end
        end
      join_none
    end
  endtask

  always @(posedge ck) if (open_d) count_edge(1'b1);
  always @(posedge ckb) if (open_d) count_edge(1'b0);
  always @(negedge open_d) edges = 0;

endmodule
