// DQS receiver

`timescale 1ps/1fs

// Delays computed at run time are never negative, and a zero one is harmless here
// verilator lint_off ZERODLY

module dolmen_dqs_rx
  import dolmen_params::*;
(
  input  bit     tick,
  input  longint sample,
  input  real    pad_t,
  input  real    pad_c,
  input  logic   pd,
  output logic   dqs,
  output logic   pre
);

  real last_diff;
  realtime last_zero;
  bit level;
  bit low;
  bit started;
  int late_edges;

  initial begin
    dqs = 1'b0;
    pre = 1'b0;
    level = 1'b0;
    low = 1'b0;
    started = 1'b0;
    late_edges = 0;
  end

  // Drive an output a fixed delay after the input crossed, never in the past
  task automatic drive_dqs(input realtime crossed, input bit value);
    realtime wait_ps = crossed + DQS_RX_DELAY_PS - $realtime;
    if (wait_ps < 0.0) begin
      late_edges++;
      wait_ps = 0.0;
    end
    fork
      begin
        #(wait_ps) dqs = value;
      end
    join_none
  endtask

  task automatic drive_pre(input realtime crossed, input bit value);
    realtime wait_ps = crossed + PRE_DELAY_PS - $realtime;
    if (wait_ps < 0.0) wait_ps = 0.0;
    fork
      begin
        #(wait_ps) pre = value;
      end
    join_none
  endtask

  always @(posedge tick or negedge tick) begin
    automatic real now_ps = real'(sample + LOOKAHEAD - 2) * SAMPLE_PS;
    automatic real diff = pd ? 0.0 : pad_t - pad_c;

    if (started) begin
      // Time the zero crossing, switch once past the hysteresis
      if ((diff > 0.0) != (last_diff > 0.0))
        last_zero = now_ps - SAMPLE_PS * diff / (diff - last_diff);
      if (!level && diff > DQS_RX_HYSTERESIS_V) begin
        level = 1'b1;
        drive_dqs(last_zero, 1'b1);
      end else if (level && diff < -DQS_RX_HYSTERESIS_V) begin
        level = 1'b0;
        drive_dqs(last_zero, 1'b0);
      end

      // Flag the strobe driven low
      if (!low && diff < PRE_THRESHOLD_V) begin
        low = 1'b1;
        drive_pre(now_ps - SAMPLE_PS * (diff - PRE_THRESHOLD_V) / (diff - last_diff), 1'b1);
      end else if (low && diff > PRE_THRESHOLD_V) begin
        low = 1'b0;
        drive_pre(now_ps - SAMPLE_PS * (diff - PRE_THRESHOLD_V) / (diff - last_diff), 1'b0);
      end
    end else begin
      last_zero = now_ps;
      started = 1'b1;
    end
    last_diff = diff;
  end

endmodule
