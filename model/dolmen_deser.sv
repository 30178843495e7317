// Deserialiser

`timescale 1ps/1fs

module dolmen_deser
  import dolmen_params::*;
(
  input  logic       qr,
  input  logic       qf,
  input  real        qr_clocked_ps,
  input  real        qr_settled_ps,
  input  real        qf_clocked_ps,
  input  real        qf_settled_ps,
  input  logic       ck,
  input  logic       ckb,
  input  logic       open_d,
  input  logic [1:0] skip,
  output logic [7:0] d,
  output logic       half,
  output logic       wclk
);

  // A bit's hold latch closes on the next counted edge, one UI on. The last bit of a group
  // reaches d through its open latch, so it is taken when the group goes out if that is sooner.
  localparam real TAKE_PS = UI_PS;
  localparam real GROUP_OUT_PS = DESER_WCLK_DELAY_PS - DESER_SETUP_PS;
  localparam real LAST_TAKE_PS = GROUP_OUT_PS < UI_PS ? GROUP_OUT_PS : UI_PS;

  logic [15:0] word;
  int edges;

  initial begin
    d = '0;
    half = 1'b0;
    wclk = 1'b0;
    word = '0;
    edges = 0;
    if (GROUP_OUT_PS <= 0.0)
      $fatal(1, "deser: wclk %0.1f ps after the edge is not later than its setup of %0.1f ps",
             DESER_WCLK_DELAY_PS, DESER_SETUP_PS);
  end

  // Take one slicer's decision for the edge at clocked, checking that it has settled
  task automatic take(input int k, input bit rising, input realtime clocked);
    automatic real clock_ps = rising ? qr_clocked_ps : qf_clocked_ps;
    automatic real settled_ps = rising ? qr_settled_ps : qf_settled_ps;
    // A settle within the time step counts as in time
    if (clock_ps != clocked || settled_ps > $realtime + 0.001)
      $fatal(1, "deser: the %s slicer's decision for the edge at %0.1f ps settles after %s",
             rising ? "rising" : "falling", clocked,
             $sformatf("the deser takes bit %0d at %0.1f ps", k, $realtime));
    word[k] = rising ? qr : qf;
  endtask

  // Bits other than a group's last, when their latch closes
  task automatic take_later(input int k, input bit rising, input realtime clocked);
    fork
      begin
        #(TAKE_PS);
        take(k, rising, clocked);
      end
    join_none
  endtask

  // The group's last bit, then the whole group on d ahead of its word clock
  task automatic send_group(input int k, input bit rising, input realtime clocked);
    fork
      begin
        #(LAST_TAKE_PS);
        take(k, rising, clocked);
        #(GROUP_OUT_PS - LAST_TAKE_PS);
        d = word[k - 7 +: 8];
        half = (k == BURST_LENGTH - 1);
        #(DESER_SETUP_PS);
        wclk = 1'b1;
        #(WCLK_WIDTH_PS);
        wclk = 1'b0;
      end
    join_none
  endtask

  // Count edges modulo the burst while open_d is high, skipping only after it rises
  task automatic count_edge(input bit rising);
    int position;
    int k;
    if (open_d !== 1'b1) begin
      // Power-up settles the clock levels at time zero, which is no edge
      if ($realtime > 0.0)
        $fatal(1, "deser: %s edge at %0.1f ps while open_d is low, left uncounted",
               rising ? "ck" : "ckb", $realtime);
      return;
    end
    edges++;
    // A skip of 3 acts as 2, as in the circuit
    position = edges - 1 - (skip == 2'd3 ? 2 : int'(skip));
    if (position < 0) return;
    k = position % BURST_LENGTH;
    if (k % 8 == 7) send_group(k, rising, $realtime);
    else take_later(k, rising, $realtime);
  endtask

  always @(posedge ck) count_edge(1'b1);
  always @(posedge ckb) count_edge(1'b0);
  always @(negedge open_d) edges = 0;

endmodule
