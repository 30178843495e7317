// Far-end memory

`timescale 1ps/1fs

module dolmen_memory
  import dolmen_params::*;
(
  input  bit          tick,
  input  longint      sample,
  input  logic        clk,
  input  logic        rd,
  input  logic [15:0] rd_word,
  input  logic [2:0]  rd_phase,
  output logic [15:0] dq_pull,
  output logic [1:0]  dqs_t_pull,
  output logic [1:0]  dqs_c_pull
);

  localparam longint RING = 512;

  // Pull-downs of each slot: a set bit drives the pin low
  logic [15:0] ring_dq [RING];
  logic [1:0]  ring_t  [RING];
  logic [1:0]  ring_c  [RING];
  logic [1:0]  ring_busy [RING];

  // Test controls
  int no_preamble_from [2];
  longint unsigned miss_bursts [2];
  int reads;
  realtime last_read;

  // Set by a testbench: later bursts by this much, and one lost preamble per byte
  realtime shift_ps;
  bit [1:0] drop_preamble;

  initial begin
    for (int slot = 0; slot < int'(RING); slot++) begin
      ring_dq[slot] = '0;
      ring_t[slot] = '0;
      ring_c[slot] = '0;
      ring_busy[slot] = '0;
    end
    for (int b = 0; b < 2; b++) begin
      no_preamble_from[b] = -1;
      miss_bursts[b] = 0;
    end
    void'($value$plusargs("no_preamble0=%d", no_preamble_from[0]));
    void'($value$plusargs("no_preamble1=%d", no_preamble_from[1]));
    void'($value$plusargs("miss_bursts0=%h", miss_bursts[0]));
    void'($value$plusargs("miss_bursts1=%h", miss_bursts[1]));
    reads = 0;
    last_read = -1.0e9;
    shift_ps = 0.0;
    drop_preamble = '0;
    dq_pull = '0;
    dqs_t_pull = '0;
    dqs_c_pull = '0;
  end

  // Lay out one read's preamble, data and postamble. A read 8 tCK after the last is seamless,
  // so its strobe toggles straight on from the last burst with no preamble or postamble between.
  always @(posedge clk) begin
    if (rd) begin
      automatic realtime seen = $realtime + 1000.0 * real'(rd_phase) + shift_ps;
      automatic longint first = longint'((seen + READ_LATENCY_PS) / UI_PS + 0.5);
      automatic longint now_slot = (sample + LOOKAHEAD) / SAMPLES_PER_UI;
      automatic bit seamless = seen - last_read > 7999.0 && seen - last_read < 8001.0;
      assert (seen - last_read >= 21999.0 || seamless)
        else $error("memory: reads %0.0f ps apart, neither seamless nor 14 tCK apart",
                    seen - last_read);
      assert (first - 6 > now_slot + 1)
        else $error("memory: read latency too short for the preamble");
      last_read = seen;
      for (int k = 0; k < BURST_LENGTH; k++) begin
        automatic int slot = int'((first + longint'(k)) % RING);
        ring_dq[slot] = ~{16{rd_word[k]}};
      end
      for (int b = 0; b < 2; b++) begin
        automatic bit strobe = !(reads < 64 && miss_bursts[b][reads]);
        automatic bit preamble = strobe && !seamless && !drop_preamble[b]
                                 && !(no_preamble_from[b] >= 0 && reads >= no_preamble_from[b]);
        if (!seamless) drop_preamble[b] = 1'b0;
        if (preamble) begin
          for (int k = -6; k < 0; k++) begin
            automatic int slot = int'((first + longint'(k)) % RING);
            if (!ring_busy[slot][b]) begin
              ring_t[slot][b] = (k != -2);
              ring_c[slot][b] = (k == -2);
            end
          end
        end
        if (strobe) begin
          for (int k = 0; k <= BURST_LENGTH; k++) begin
            automatic int slot = int'((first + longint'(k)) % RING);
            ring_t[slot][b] = (k % 2 == 1) || k == BURST_LENGTH;
            ring_c[slot][b] = (k % 2 == 0) && k != BURST_LENGTH;
            ring_busy[slot][b] = 1'b1;
          end
        end
      end
      reads++;
    end
  end

  // Hand each slot to the routes ahead of time, then free it
  always @(posedge tick or negedge tick) begin
    automatic longint ahead = sample + LOOKAHEAD;
    if (ahead % SAMPLES_PER_UI == 0) begin
      automatic int slot = int'((ahead / SAMPLES_PER_UI) % RING);
      dq_pull <= ring_dq[slot];
      dqs_t_pull <= ring_t[slot];
      dqs_c_pull <= ring_c[slot];
      ring_dq[slot] = '0;
      ring_t[slot] = '0;
      ring_c[slot] = '0;
      ring_busy[slot] = '0;
    end
  end

endmodule
