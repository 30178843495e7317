// Block cases of the model

`timescale 1ps/1fs

module model_blocks_tb;
  import dolmen_params::*;

  localparam real FIRST_READ_PS = 20000.0;
  localparam real SECOND_READ_PS = 60000.0;
  localparam logic [15:0] WORDS [3] = '{16'ha5c3, 16'h3c96, 16'h0ff1};

  // Sample clock
  bit tick = 1'b0;
  longint sample = 0;

  initial begin
    forever begin
      #(SAMPLE_PS);
      sample++;
      tick = !tick;
    end
  end

  // Strobe path and one DQ
  logic dqs = 1'b0, pre = 1'b0, arm = 1'b0, clr = 1'b0;
  logic strobe, open, ck, ckb, open_d;
  logic [6:0] code = 7'd0;
  real slicer_in = 0.0;
  logic qr, qf, decision_r, decision_f;
  real clocked_r, settled_r, clocked_f, settled_f;
  logic [7:0] d;
  logic half, wclk;

  dolmen_dqs_gate gate (.dqs, .pre, .arm, .clr, .strobe, .open);
  dolmen_strobe_dly strobe_dly (.strobe, .open, .code, .ck, .ckb, .open_d);
  dolmen_slicer slicer_r (
    .tick, .sample, .in(slicer_in), .offset(0.0), .clk(ck), .q(qr), .decision(decision_r),
    .clocked_ps(clocked_r), .settled_ps(settled_r)
  );
  dolmen_slicer slicer_f (
    .tick, .sample, .in(slicer_in), .offset(0.0), .clk(ckb), .q(qf), .decision(decision_f),
    .clocked_ps(clocked_f), .settled_ps(settled_f)
  );
  dolmen_deser deser (
    .qr(decision_r), .qf(decision_f), .qr_clocked_ps(clocked_r), .qr_settled_ps(settled_r),
    .qf_clocked_ps(clocked_f), .qf_settled_ps(settled_f), .ck, .ckb, .open_d, .skip(2'd2), .d,
    .half, .wclk
  );

  // A deser on clocks of the testbench, its decisions settling 100 ps after each edge
  logic lone_ck = 1'b0, lone_ckb = 1'b1, lone_open_d = 1'b0;
  real lone_clocked_r = -1.0, lone_settled_r = -1.0, lone_clocked_f = -1.0, lone_settled_f = -1.0;
  logic [7:0] lone_d;
  logic lone_half, lone_wclk;

  dolmen_deser lone (
    .qr(1'b1), .qf(1'b0), .qr_clocked_ps(lone_clocked_r), .qr_settled_ps(lone_settled_r),
    .qf_clocked_ps(lone_clocked_f), .qf_settled_ps(lone_settled_f), .ck(lone_ck),
    .ckb(lone_ckb), .open_d(lone_open_d), .skip(2'd0), .d(lone_d), .half(lone_half),
    .wclk(lone_wclk)
  );

  always @(posedge lone_ck) begin
    lone_clocked_r = $realtime;
    lone_settled_r = $realtime + 100.0;
  end
  always @(posedge lone_ckb) begin
    lone_clocked_f = $realtime;
    lone_settled_f = $realtime + 100.0;
  end

  // A CTLE on a pad of the testbench
  real ctle_pad = VREF;
  real ctle_out;

  dolmen_ctle ctle (.tick, .sample, .pad(ctle_pad), .code(4'd0), .pd(1'b0), .out(ctle_out));

  // Far-end strobe of a read: static preamble, toggling preamble, bursts, postamble
  // A lost rise holds the strobe low through that UI, as a closed route can
  task automatic drive_read(input real start_ps, input int bursts, input int first_word,
                            input int lost_rise = -1);
    #(start_ps - $realtime);
    pre = 1'b1;
    #(4.0 * UI_PS);
    dqs = 1'b1;
    pre = 1'b0;
    #(UI_PS);
    dqs = 1'b0;
    pre = 1'b1;
    for (int n = 0; n < 16 * bursts; n++) begin
      #(UI_PS);
      dqs = (n % 2 == 0) && n != lost_rise;
      pre = !dqs;
      fork
        automatic int bit_index = n;
        begin
          #100;
          slicer_in = WORDS[first_word + bit_index / 16][bit_index % 16] ? 0.1 : -0.1;
        end
      join_none
    end
    #(UI_PS);
    pre = 1'b0;
  endtask

  // Word clocks and closes as they come
  logic [7:0] groups [$];
  logic halves [$];
  realtime wclk_times [$];
  realtime closes [$];

  always @(posedge wclk) begin
    groups.push_back(d);
    halves.push_back(half);
    wclk_times.push_back($realtime);
  end
  realtime opens [$];

  always @(posedge open) opens.push_back($realtime);
  always @(negedge open) closes.push_back($realtime);

  task automatic expect_groups(input int first, input int words, input int first_word);
    for (int g = 0; g < 2 * words; g++) begin
      automatic logic [7:0] want = WORDS[first_word + g / 2][8 * (g % 2) +: 8];
      if (groups[first + g] !== want || halves[first + g] !== logic'(g % 2))
        $fatal(1, "case: word clock %0d shows %h half %b, not %h half %0d", first + g,
               groups[first + g], halves[first + g], want, g % 2);
    end
  endtask

  // Seamless pair with arm held, then a lone burst with arm dropped inside it
  task automatic seamless_case();
    real last_fall;
    fork
      drive_read(FIRST_READ_PS, 2, 0);
      begin
        #(FIRST_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(FIRST_READ_PS + 3000.0 + 24.0 * UI_PS - $realtime) arm = 1'b0;
      end
    join
    fork
      drive_read(SECOND_READ_PS, 1, 2);
      begin
        #(SECOND_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(SECOND_READ_PS + 3000.0 + 8.0 * UI_PS - $realtime) arm = 1'b0;
      end
    join
    #20000;
    if (wclk_times.size() != 6)
      $fatal(1, "case: %0d word clocks, not 6", wclk_times.size());
    expect_groups(0, 2, 0);
    expect_groups(4, 1, 2);
    for (int g = 1; g < 4; g++)
      if (wclk_times[g] - wclk_times[g - 1] < 4000.0 - 1.0
          || wclk_times[g] - wclk_times[g - 1] > 4000.0 + 1.0)
        $fatal(1, "case: word clocks %0d and %0d are %0.1f ps apart through the seamless pair",
               g - 1, g, wclk_times[g] - wclk_times[g - 1]);
    if (closes.size() != 2)
      $fatal(1, "case: the gate closed %0d times, not 2", closes.size());
    last_fall = FIRST_READ_PS + 6.0 * UI_PS + 31.0 * UI_PS;
    if (closes[0] - last_fall < 0.0 || closes[0] - last_fall > GATE_DELAY_PS + 1.0)
      $fatal(1, "case: the seamless pair's gate closed %0.1f ps after its last fall",
             closes[0] - last_fall);
    last_fall = SECOND_READ_PS + 6.0 * UI_PS + 15.0 * UI_PS;
    if (closes[1] - last_fall < 0.0 || closes[1] - last_fall > GATE_DELAY_PS + 1.0)
      $fatal(1, "case: the lone burst's gate closed %0.1f ps after its ninth fall",
             closes[1] - last_fall);
    $display("model_case_seamless = 1");
  endtask

  // Arm dropped between the timer's end and the gate's opening, after the gate has decided
  task automatic late_disarm_case();
    fork
      drive_read(FIRST_READ_PS, 1, 0);
      begin
        #(FIRST_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(FIRST_READ_PS + GATE_TIMER_PS + GATE_OPEN_PS / 2.0 - $realtime) arm = 1'b0;
      end
    join
    #20000;
    if (opens.size() != 1 || closes.size() != 1)
      $fatal(1, "case: the gate opened %0d and closed %0d times, not once each", opens.size(),
             closes.size());
    $display("model_case_gate_late_disarm = 1");
  endtask

  // Arm dropped while the timer runs, so the gate must stay closed
  task automatic unarmed_case();
    fork
      drive_read(FIRST_READ_PS, 1, 0);
      begin
        #(FIRST_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(FIRST_READ_PS + GATE_TIMER_PS / 2.0 - $realtime) arm = 1'b0;
      end
    join
    #20000;
    if (opens.size() != 0)
      $fatal(1, "case: the gate opened %0d times with arm dropped in its timer", opens.size());
    $display("model_case_gate_unarmed = 1");
  endtask

  // A burst one rise short leaves the gate open with its close pending, and the next read's
  // preamble, unarmed, closes it one UI before that burst's first rise
  task automatic lost_edge_case();
    real preamble_fall;
    fork
      drive_read(FIRST_READ_PS, 1, 0, 14);
      begin
        #(FIRST_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(FIRST_READ_PS + 3000.0 + 8.0 * UI_PS - $realtime) arm = 1'b0;
      end
    join
    drive_read(SECOND_READ_PS, 1, 2);
    #20000;
    preamble_fall = SECOND_READ_PS + 5.0 * UI_PS;
    if (opens.size() != 1 || closes.size() != 1)
      $fatal(1, "case: the gate opened %0d and closed %0d times, not once each", opens.size(),
             closes.size());
    if (closes[0] - preamble_fall < 0.0 || closes[0] - preamble_fall > GATE_DELAY_PS + 1.0)
      $fatal(1, "case: the gate closed %0.1f ps after the next read's preamble fall",
             closes[0] - preamble_fall);
    $display("model_case_gate_lost_edge = 1");
  endtask

  // Arm dropped in the first of a seamless pair
  task automatic early_close_case();
    fork
      drive_read(FIRST_READ_PS, 2, 0);
      begin
        #(FIRST_READ_PS - 5000.0 - $realtime) arm = 1'b1;
        #(FIRST_READ_PS + 3000.0 + 8.0 * UI_PS - $realtime) arm = 1'b0;
      end
    join
  endtask

  // A strobe edge after open_d fell, as when a delay code moves with edges still in the taps
  task automatic uncounted_case();
    #5000 lone_open_d = 1'b1;
    for (int n = 0; n < 4; n++) begin
      #(UI_PS);
      lone_ck = (n % 2 == 0);
      lone_ckb = !lone_ck;
    end
    #(UI_PS / 2.0) lone_open_d = 1'b0;
    #(UI_PS / 2.0) lone_ck = 1'b1;
  endtask

  // A pad far below the routes' lowest level
  task automatic ctle_range_case();
    ctle_pad = ROUTE_IDLE_V[0][0];
    #10000 ctle_pad = VREF - 0.5;
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "case: no +case");
    $display("case %s", name);
    ctle_pad = ROUTE_IDLE_V[0][0];
    case (name)
      "seamless": seamless_case();
      "gate_unarmed": unarmed_case();
      "gate_late_disarm": late_disarm_case();
      "gate_lost_edge": lost_edge_case();
      "gate_early_close": early_close_case();
      "deser_uncounted": uncounted_case();
      "ctle_range": ctle_range_case();
      default: $fatal(1, "case: no case %s", name);
    endcase
    #20000;
    $display("case %s ended", name);
    $finish;
  end

endmodule
