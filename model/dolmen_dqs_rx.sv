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

  initial begin
    dqs = 1'b0;
    pre = 1'b0;
    level = 1'b0;
    low = 1'b0;
    started = 1'b0;
  end

  // Drive dqs a fixed delay after the input crossed zero, but never before it passed the
  // hysteresis, so a slow input switches where it passes and no edge lands in the past
  task automatic drive_dqs(input realtime crossed, input realtime passed, input bit value);
    realtime at_ps = crossed + DQS_RX_DELAY_PS > passed ? crossed + DQS_RX_DELAY_PS : passed;
    fork
      begin
        #(at_ps - $realtime) dqs = value;
      end
    join_none
  endtask

  task automatic drive_pre(input realtime crossed, input bit value);
    fork
      begin
        #(crossed + PRE_DELAY_PS - $realtime) pre = value;
      end
    join_none
  endtask

  // Time at which the input passed a level since the last sample, interpolated
  function automatic real passed_at(input real now_ps, input real diff, input real level_v);
    real back;
    if (diff == last_diff) return now_ps;
    back = (diff - level_v) / (diff - last_diff);
    if (back < 0.0) back = 0.0;
    if (back > 1.0) back = 1.0;
    return now_ps - SAMPLE_PS * back;
  endfunction

  always @(posedge tick or negedge tick) begin
    automatic real now_ps = real'(sample + LOOKAHEAD - 2) * SAMPLE_PS;
    automatic real diff = pd ? 0.0 : pad_t - pad_c;

    if (started) begin
      // Time the zero crossing, switch once past the hysteresis
      if ((diff > 0.0) != (last_diff > 0.0))
        last_zero = passed_at(now_ps, diff, 0.0);
      if (!level && diff > DQS_RX_HYSTERESIS_V) begin
        level = 1'b1;
        drive_dqs(last_zero, passed_at(now_ps, diff, DQS_RX_HYSTERESIS_V), 1'b1);
      end else if (level && diff < -DQS_RX_HYSTERESIS_V) begin
        level = 1'b0;
        drive_dqs(last_zero, passed_at(now_ps, diff, -DQS_RX_HYSTERESIS_V), 1'b0);
      end

      // Flag the strobe driven low
      if (!low && diff < PRE_THRESHOLD_V) begin
        low = 1'b1;
        drive_pre(passed_at(now_ps, diff, PRE_THRESHOLD_V), 1'b1);
      end else if (low && diff > PRE_THRESHOLD_V) begin
        low = 1'b0;
        drive_pre(passed_at(now_ps, diff, PRE_THRESHOLD_V), 1'b0);
      end
    end else begin
      last_zero = now_ps;
      started = 1'b1;
    end
    last_diff = diff;
  end

endmodule
