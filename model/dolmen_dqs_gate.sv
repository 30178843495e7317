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

  bit is_open;
  int falls;
  int lows;

  initial begin
    strobe = 1'b0;
    open = 1'b0;
    is_open = 1'b0;
    falls = 0;
    lows = 0;
  end

  task automatic drive_open(input bit value);
    fork
      begin
        #(GATE_DELAY_PS) open = value;
      end
    join_none
  endtask

  // Open on a strobe low that began while armed and closed and held for the timer
  always @(posedge pre) begin
    lows++;
    if (arm === 1'b1 && !is_open && clr !== 1'b1) begin
      fork
        automatic int low_index = lows;
        begin
          #(GATE_TIMER_PS);
          if (pre && lows == low_index && arm === 1'b1 && !is_open && clr !== 1'b1 && !dqs) begin
            is_open = 1'b1;
            falls = 0;
            drive_open(1'b1);
          end
        end
      join_none
    end
  end

  // Pass the strobe while open, close on the ninth fall unless still armed
  always @(dqs) begin
    if (is_open) begin
      fork
        automatic logic value = dqs;
        begin
          #(GATE_DELAY_PS) strobe = value;
        end
      join_none
      if (!dqs) begin
        falls++;
        if (falls == 9) begin
          if (arm === 1'b1) falls = 1;
          else begin
            is_open = 1'b0;
            falls = 0;
            drive_open(1'b0);
          end
        end
      end
    end
  end

  always @(posedge clr) begin
    if (is_open) drive_open(1'b0);
    is_open = 1'b0;
    falls = 0;
  end

endmodule
