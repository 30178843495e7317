// Analog slice and far-end memory

`timescale 1ps/1fs

module dolmen_model
  import dolmen_params::*;
(
  input  logic             clk,
  input  logic             rd,
  input  logic [15:0]      rd_word,
  input  logic [2:0]       rd_phase,
  input  logic [1:0]       arm,
  input  logic [1:0]       clr,
  input  logic [1:0][3:0]  ctle_code,
  input  logic [15:0][6:0] dly_code,
  input  logic [15:0][1:0] skip,
  input  logic [3:0]       term_code,
  input  logic             pd,
  output logic [1:0]       open,
  output logic [15:0][7:0] d,
  output logic [15:0]      half,
  output logic [15:0]      wclk
);

  // Sample clock
  bit tick;
  longint sample;

  initial begin
    tick = 1'b0;
    sample = 0;
    forever begin
      #(SAMPLE_PS);
      sample++;
      tick = !tick;
    end
  end

  // Route choices and skews
  int route_dq [16];
  int route_dqs [2];
  real skew_ui [16];
  int delay_dq [16];
  int delay_dqs [2];
  real slicer_offset_v [16];

  function automatic int route_index(input int loss_db);
    case (loss_db)
      6: return 0;
      8: return 1;
      25: return 2;
      default: begin
        $fatal(1, "model: no %0d dB route, only 6, 8 and 25", loss_db);
        return 0;
      end
    endcase
  endfunction

  initial begin
    automatic int all_routes = 6;
    automatic string name;
    void'($value$plusargs("route=%d", all_routes));
    for (int b = 0; b < 2; b++) begin
      automatic int loss = all_routes;
      name = $sformatf("route_dqs%0d=%%d", b);
      void'($value$plusargs(name, loss));
      route_dqs[b] = route_index(loss);
      // The strobe lines also carry the DQ path's lookahead, which the strobe wire gives back
      delay_dqs[b] = int'(SAMPLES_PER_UI) + EARLY_SAMPLES;
    end
    for (int i = 0; i < 16; i++) begin
      automatic int loss = all_routes;
      name = $sformatf("route_dq%0d=%%d", i);
      void'($value$plusargs(name, loss));
      route_dq[i] = route_index(loss);
      skew_ui[i] = 0.0;
      name = $sformatf("skew_dq%0d=%%f", i);
      void'($value$plusargs(name, skew_ui[i]));
      assert (skew_ui[i] >= -1.0 && skew_ui[i] <= 0.5)
        else $fatal(1, "model: skew of DQ %0d is %f UI, outside -1 to 0.5", i, skew_ui[i]);
      // Every line carries one UI more, so a DQ may lead its strobe by up to one UI
      delay_dq[i] = int'($rtoi((1.0 + skew_ui[i]) * real'(SAMPLES_PER_UI) + 0.5));
      slicer_offset_v[i] = SLICER_OFFSET_V;
      name = $sformatf("offset_dq%0d=%%f", i);
      void'($value$plusargs(name, slicer_offset_v[i]));
    end
  end

  // Swing against the calibrated termination, the far end a fixed resistance
  real swing_scale;
  always_comb begin
    automatic real term_ohm = TERM_OHM_BY_CODE[term_code];
    swing_scale = (term_ohm / (term_ohm + DRIVER_OHM)) / (TERM_OHM / (TERM_OHM + DRIVER_OHM));
  end

  // Reads need the termination on and the bias up
  always @(posedge clk) begin
    if (rd === 1'b1)
      assert (term_code != 4'd0 && pd !== 1'b1)
        else $fatal(1, "model: read with the termination off or the bias powered down");
  end

  // Far-end memory
  logic [15:0] dq_pull;
  logic [1:0] dqs_t_pull, dqs_c_pull;

  dolmen_memory memory (
    .tick, .sample, .clk, .rd, .rd_word, .rd_phase, .dq_pull, .dqs_t_pull, .dqs_c_pull
  );

  // Strobe path per byte
  real pad_t [2], pad_c [2];
  logic [1:0] dqs, pre, strobe;

  for (genvar b = 0; b < 2; b++) begin : byte_lane
    dolmen_route #(.KIND(1)) route_t (
      .tick, .sample, .route_index(route_dqs[b]), .delay_samples(delay_dqs[b]),
      .swing_scale, .pull(dqs_t_pull[b]), .pad(pad_t[b])
    );
    dolmen_route #(.KIND(2)) route_c (
      .tick, .sample, .route_index(route_dqs[b]), .delay_samples(delay_dqs[b]),
      .swing_scale, .pull(dqs_c_pull[b]), .pad(pad_c[b])
    );
    dolmen_dqs_rx dqs_rx (
      .tick, .sample, .pad_t(pad_t[b]), .pad_c(pad_c[b]), .pd, .dqs(dqs[b]), .pre(pre[b])
    );
    dolmen_dqs_gate dqs_gate (
      .dqs(dqs[b]), .pre(pre[b]), .arm(arm[b]), .clr(clr[b]), .strobe(strobe[b]),
      .open(open[b])
    );
  end

  // Arm as it was just before the present instant, so a code that changes on the edge that
  // raises arm still sees it low, whatever the order of events within the step
  logic [1:0] arm_before;
  assign #0.001 arm_before = arm;

  // Data path per DQ
  real pad [16], slicer_in [16];
  logic [15:0] ck, ckb, open_d, qr, qf, decision_r, decision_f;
  real clocked_r [16], settled_r [16], clocked_f [16], settled_f [16];

  for (genvar i = 0; i < 16; i++) begin : dq_lane
    localparam int B = i / 8;

    dolmen_route #(.KIND(0)) route (
      .tick, .sample, .route_index(route_dq[i]), .delay_samples(delay_dq[i]), .swing_scale,
      .pull(dq_pull[i]), .pad(pad[i])
    );
    dolmen_ctle ctle (
      .tick, .sample, .pad(pad[i]), .code(ctle_code[B]), .pd, .out(slicer_in[i])
    );
    dolmen_strobe_dly strobe_dly (
      .strobe(strobe[B]), .open(open[B]), .code(dly_code[i]), .ck(ck[i]), .ckb(ckb[i]),
      .open_d(open_d[i])
    );
    dolmen_slicer slicer_r (
      .tick, .sample, .in(slicer_in[i]), .offset(slicer_offset_v[i]), .clk(ck[i]), .q(qr[i]),
      .decision(decision_r[i]), .clocked_ps(clocked_r[i]), .settled_ps(settled_r[i])
    );
    dolmen_slicer slicer_f (
      .tick, .sample, .in(slicer_in[i]), .offset(slicer_offset_v[i]), .clk(ckb[i]), .q(qf[i]),
      .decision(decision_f[i]), .clocked_ps(clocked_f[i]), .settled_ps(settled_f[i])
    );
    // The deser takes each decision with the instant it settles, so a late one is caught
    dolmen_deser deser (
      .qr(decision_r[i]), .qf(decision_f[i]), .qr_clocked_ps(clocked_r[i]),
      .qr_settled_ps(settled_r[i]), .qf_clocked_ps(clocked_f[i]), .qf_settled_ps(settled_f[i]),
      .ck(ck[i]), .ckb(ckb[i]), .open_d(open_d[i]), .skip(skip[i]), .d(d[i]), .half(half[i]),
      .wclk(wclk[i])
    );

    // Codes change only while the byte's gate is closed and once the delayed open has fallen,
    // because the burst's last edges are still inside the taps until then. They may change on
    // the edge that raises arm, as the gate then waits a whole timer before it can open, but
    // not while arm is already high, when pre may already be low.
    always @(dly_code[i]) begin
      if ($time > 0) begin
        assert (open[B] !== 1'b1 && open_d[i] !== 1'b1)
          else $fatal(1, "model: delay code of DQ %0d changed while its gate is open", i);
        assert (arm_before[B] !== 1'b1)
          else $fatal(1, "model: delay code of DQ %0d changed while its gate was armed", i);
      end
    end
  end

  for (genvar b = 0; b < 2; b++) begin : code_check
    always @(ctle_code[b]) begin
      if ($time > 0) begin
        assert (open[b] !== 1'b1 && open_d[8 * b +: 8] == 8'd0)
          else $fatal(1, "model: CTLE code of byte %0d changed while its gate is open", b);
        assert (arm_before[b] !== 1'b1)
          else $fatal(1, "model: CTLE code of byte %0d changed while its gate was armed", b);
      end
    end
  end

endmodule
