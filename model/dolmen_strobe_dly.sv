// Strobe delay

`timescale 1ps/1fs

// Delays computed at run time are never negative, and a zero one is harmless here
// verilator lint_off ZERODLY

module dolmen_strobe_dly
  import dolmen_params::*;
(
  input  logic       strobe,
  input  logic       open,
  input  logic [6:0] code,
  output logic       ck,
  output logic       ckb,
  output logic       open_d
);

  initial begin
    ck = 1'b0;
    ckb = 1'b1;
    open_d = 1'b0;
  end

  function automatic real delay_ps(input logic [6:0] c);
    return STROBE_WIRE_PS + STROBE_TABLE_PS[c];
  endfunction

  // Split the strobe into ck and ckb, ckb a little later by the pair's skew
  always @(strobe) begin
    fork
      automatic logic value = strobe;
      automatic real base = delay_ps(code);
      begin
        #(base - CKB_SKEW_PS / 2.0) ck = value;
      end
      begin
        #(base + CKB_SKEW_PS / 2.0) ckb = !value;
      end
    join_none
  end

  // Pass open through a copy of the taps, with more on its fall
  always @(open) begin
    fork
      automatic logic value = open;
      automatic real base = delay_ps(code) - OPEN_D_LEAD_PS + (open ? 0.0 : OPEN_D_EXTRA_FALL_PS);
      begin
        #(base) open_d = value;
      end
    join_none
  end

endmodule
