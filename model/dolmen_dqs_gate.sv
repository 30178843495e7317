// DQS gate

`timescale 1ps/1fs

module dolmen_dqs_gate
  import dolmen_params::*;
(
  input  logic dqs,
  input  logic pre,
  input  logic arm,
  input  logic clr,
  output logic strobe,
  output logic open
);

  // A strobe rise this soon after a close belongs to the same burst or a seamless one
  localparam real SAME_BURST_PS = 2.0 * UI_PS;

  // Falls of one burst come every 2 UI, so a longer wait means edges were lost
  localparam real BREAK_PS = 3.0 * UI_PS;

  bit is_open;
  int falls;
  bit due;
  bit kill;
  int lows;
  int disarms;
  realtime closed_at;
  bit closed_by_clr;
  realtime last_fall;
  bit broken;
  bit closed_broken;

  initial begin
    strobe = 1'b0;
    open = 1'b0;
    is_open = 1'b0;
    falls = 0;
    due = 1'b0;
    kill = 1'b0;
    lows = 0;
    disarms = 0;
    closed_at = -1.0e9;
    closed_by_clr = 1'b1;
    last_fall = -1.0e9;
    broken = 1'b0;
    closed_broken = 1'b0;
    if (!GATE_OPEN_FITTED)
      $display("dqs_gate: no pre-to-open latency fitted, %m opens one gate delay after the timer");
  end

  // Pass the strobe while open, as dqs and open into one gate
  task automatic drive_strobe();
    fork
      automatic logic value = dqs & is_open;
      begin
        #(GATE_DELAY_PS) strobe = value;
      end
    join_none
  endtask

  // Open a fitted latency after the timer, so pre to open matches the circuit, and close one
  // gate delay after the closing edge. The opening can take longer than a close, so a clear
  // just after the decision must not leave open high behind it.
  task automatic drive_open(input bit value);
    fork
      begin
        #(value ? GATE_OPEN_PS : GATE_DELAY_PS);
        if (value == is_open) open = value;
      end
    join_none
  endtask

  // Judge arm at the decision, as the gate latches it there. Arm may fall before open rises.
  task automatic open_gate();
    if (arm !== 1'b1)
      $fatal(1, "dqs_gate: opened at %0.1f ps while not armed", $realtime);
    is_open = 1'b1;
    falls = 0;
    due = 1'b0;
    kill = 1'b0;
    broken = 1'b0;
    drive_open(1'b1);
    drive_strobe();
  endtask

  // Closing clears the count, as the closed state holds the counter in reset
  task automatic close_gate(input bit by_clr);
    if (is_open) begin
      is_open = 1'b0;
      closed_at = $realtime;
      closed_by_clr = by_clr;
      closed_broken = broken;
      drive_open(1'b0);
      drive_strobe();
    end
    falls = 0;
    due = 1'b0;
    kill = 1'b0;
  endtask

  // Open on a low of pre that began while armed and closed, once it has held for the timer
  always @(posedge pre) begin
    lows++;
    if (arm === 1'b1 && !is_open && clr !== 1'b1) begin
      fork
        automatic int low_index = lows;
        automatic int disarm_index = disarms;
        begin
          #(GATE_TIMER_PS);
          if (pre && lows == low_index && disarms == disarm_index && arm === 1'b1 && !is_open
              && clr !== 1'b1 && !dqs)
            open_gate();
        end
      join_none
    end
  end

  always @(negedge arm) begin
    disarms++;
    // A close armed on the eighth fall waits for the next rise, so a late disarm closes at once
    if (is_open && kill && !dqs) close_gate(1'b0);
  end

  // Count falls while open; the eighth of each group arms a close for the next fall
  always @(dqs) begin
    if (is_open) drive_strobe();
    if (is_open && dqs) kill = due;
    if (is_open && !dqs) begin
      if (falls > 0 && $realtime - last_fall > BREAK_PS) broken = 1'b1;
      last_fall = $realtime;
      falls++;
      due = (falls % 8 == 0);
      if (kill && arm !== 1'b1) close_gate(1'b0);
    end
    // A close that cuts a strobe toggling without a break since the opening is the logic's
    // early disarm. After lost edges the count runs short and the gate closes inside a later
    // burst, as the circuit does on a closed route, so that close is not judged.
    if (!is_open && dqs && !closed_by_clr && !closed_broken && $realtime - closed_at < SAME_BURST_PS)
      $fatal(1, "dqs_gate: closed with arm low before its burst ended, the strobe rose %0.1f ps later",
             $realtime - closed_at);
  end

  always @(posedge clr) close_gate(1'b1);

endmodule
