// Logic bench around the model

`timescale 1ps/1fs

module logic_tb;

  localparam int CLOCK_PS = 8000;
  localparam int BUDGET_GATE = 200;
  localparam int BUDGET_CTLE = 748;
  localparam int BUDGET_DESKEW = 704;
  localparam int CHECK_LENGTH = 16;

  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, TIMEOUT_GATE = 8'h08;
  localparam logic [7:0] WC_GATE = 8'h14, CTLE_CODES = 8'h20, ARM_DELAY = 8'h24;
  localparam logic [7:0] CHECK_BURSTS = 8'h28, DQ_CODES = 8'h40, ERRORS = 8'h80;
  localparam logic [7:0] BITS_CHECKED = 8'hc0, READ_LATENCY = 8'h2c, COMMAND = 8'h30;
  localparam logic [31:0] START_TRAINING = 32'h1, START_RECENTRE = 32'h2, START_CHECK = 32'h4;
  localparam logic [31:0] FORCE = 32'h8;
  localparam logic [31:0] TERM = 32'(dolmen_params::TERM_CODE) << 8;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]        paddr = '0;
  logic [31:0]       pwdata = '0;
  logic [31:0]       prdata;
  logic              pready, pslverr;
  logic              rd;
  logic [15:0]       rd_word;
  logic [2:0]        rd_phase;
  logic [1:0]        arm, clr, open;
  logic [1:0][3:0]   ctle_code;
  logic [15:0][6:0]  dly_code;
  logic [15:0][1:0]  skip;
  logic [15:0][7:0]  d;
  logic [15:0]       half, wclk;
  logic [3:0]        term_code;
  logic              pd;
  logic [3:0]        dfi_rddata_en = '0;
  logic [15:0][15:0] dfi_rddata;
  logic              dfi_rddata_valid;
  logic [5:0]        tphy_rdlat;
  logic              irq;

  always #(CLOCK_PS / 2) clk = ~clk;

  dolmen_rd u_rd (.*);

  // The memory sends each port read the word that the bench chose for it, and the sequencer's
  // reads their pattern
  logic [15:0] port_word = '0, chosen_word = '0, model_word;
  realtime     chosen_edge = 0.0;

  assign model_word = u_rd.port_rd ? port_word : rd_word;

  // Give the model's read clock a phase, which moves the bursts against the arm's grid. Note
  // that the delayed clock alone takes each read in the clock that launched it, 1 to 7 ns after
  // its edge, where phase 0 takes it one clock later, so phases of 1 to 7 ns bring the bursts 7
  // to 1 ns earlier than phase 0. With carry_read set the read travels beside the clock, so the
  // memory takes it one clock after it left and the bursts come later by the phase, as a longer
  // flight time would.
  int          model_phase_ps = 0;
  bit          carry_read = 1'b0;
  logic        model_clk = 1'b0;
  logic        late_rd = 1'b0;
  logic [15:0] late_word = '0;
  logic [2:0]  late_phase = '0;
  logic        model_rd;
  logic [15:0] model_rd_word;
  logic [2:0]  model_rd_phase;

  always @(clk)
    if (model_phase_ps == 0) model_clk = clk;
    else
      fork
        automatic logic level = clk;
        begin
          #(model_phase_ps);
          model_clk = level;
        end
      join_none

  // Delay the read by the clock's phase. The copy lands after the delayed edge has sampled it,
  // as a read launched on an edge reaches its flop after that edge.
  always @(rd or model_word or rd_phase)
    if (carry_read)
      fork
        automatic logic        read = rd;
        automatic logic [15:0] word = model_word;
        automatic logic [2:0]  phase = rd_phase;
        begin
          #(model_phase_ps);
          late_rd    <= read;
          late_word  <= word;
          late_phase <= phase;
        end
      join_none

  assign model_rd       = carry_read ? late_rd : rd;
  assign model_rd_word  = carry_read ? late_word : model_word;
  assign model_rd_phase = carry_read ? late_phase : rd_phase;

  dolmen_model u_model (
    .clk(model_clk), .rd(model_rd), .rd_word(model_rd_word), .rd_phase(model_rd_phase), .arm,
    .clr, .ctle_code, .dly_code, .skip, .term_code, .pd, .open, .d, .half, .wclk
  );

  // Count clr pulses
  int clr_pulses = 0;
  always @(posedge clr[0] or posedge clr[1]) clr_pulses++;

  int failures = 0;

  // APB3 access
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk);
    #1;
    penable = 1'b1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge clk);
    #1;
    penable = 1'b1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // Start a request and wait until the logic is idle again
  task automatic run(input logic [31:0] command, input int limit, output logic [31:0] status);
    int waited;
    apb_write(COMMAND, command);
    repeat (4) @(posedge clk);
    waited = 0;
    do begin
      repeat (16) @(posedge clk);
      waited += 16;
      apb_read(STATUS, status);
    end while (status[0] && waited < limit);
    if (status[0]) $display("bench: still busy after %0d word clocks", waited);
  endtask

  typedef struct {
    bit done;
    bit timed_out;
    int stage;
    int word_clocks [3];
  } training_t;

  task automatic train(input logic [31:0] command, output training_t result);
    logic [31:0] status, value;
    run(command, 6000, status);
    result.done = status[1];
    result.timed_out = status[2];
    result.stage = int'(status[5:4]);
    for (int s = 0; s < 3; s++) begin
      apb_read(WC_GATE + 8'(4 * s), value);
      result.word_clocks[s] = int'(value[15:0]);
    end
    $display("bench: training done %0d, time-out %0d in stage %0d, word clocks %0d %0d %0d",
             result.done, result.timed_out, result.stage, result.word_clocks[0],
             result.word_clocks[1], result.word_clocks[2]);
  endtask

  typedef struct {
    bit done;
    int bits;
    int errors [16];
    int total;
    int clears;
  } check_t;

  task automatic check(input int bursts, input logic [31:0] mode, output check_t result);
    logic [31:0] status, value;
    int clears_before;
    apb_write(CHECK_BURSTS, 32'(bursts));
    apb_write(CTRL, mode | TERM);
    clears_before = clr_pulses;
    run(START_CHECK, 8 * bursts + 200, status);
    result.clears = clr_pulses - clears_before;
    result.done = status[7];
    apb_read(BITS_CHECKED, value);
    result.bits = int'(value[15:0]);
    result.total = 0;
    for (int i = 0; i < 16; i++) begin
      apb_read(ERRORS + 8'(4 * i), value);
      result.errors[i] = int'(value[15:0]);
      result.total += result.errors[i];
    end
    $display("bench: check of %0d bursts: done %0d, %0d bits per DQ, %0d errors, %0d clr pulses",
             bursts, result.done, result.bits, result.total, result.clears);
  endtask

  function automatic int full_bits(input int bursts);
    return 16 * bursts - 7;
  endfunction

  function automatic bit clean(input check_t result, input int bursts);
    return result.done && result.bits == full_bits(bursts) && result.total == 0;
  endfunction

  task automatic verdict(input string name, input bit pass, input string detail);
    $display("CASE %s %s %s", name, pass ? "PASS" : "FAIL", detail);
    if (!pass) failures++;
  endtask

  task automatic show_codes();
    logic [31:0] value;
    apb_read(CTLE_CODES, value);
    $display("bench: CTLE codes %0d %0d", value[3:0], value[7:4]);
    apb_read(ARM_DELAY, value);
    $display("bench: arm delays %0d %0d", value[7:0], value[15:8]);
    for (int i = 0; i < 16; i++) begin
      apb_read(DQ_CODES + 8'(4 * i), value);
      $display("bench: DQ %0d delay code %0d skip %0d", i, value[6:0], value[9:8]);
    end
  endtask

  // First run of opening arm steps that the sequencer's sweep found in a byte
  typedef struct {
    bit found;
    int first;
    int last;
  } steps_t;

  function automatic steps_t sweep_run(input int b);
    steps_t run;
    if (b == 0) begin
      run.found = u_rd.u_seq.g_byte[0].run_found;
      run.first = int'(u_rd.u_seq.g_byte[0].run_first);
      run.last  = int'(u_rd.u_seq.g_byte[0].run_last);
    end else begin
      run.found = u_rd.u_seq.g_byte[1].run_found;
      run.first = int'(u_rd.u_seq.g_byte[1].run_first);
      run.last  = int'(u_rd.u_seq.g_byte[1].run_last);
    end
    return run;
  endfunction

  function automatic bit in_first_run(input steps_t run, input int step);
    return run.found && step >= run.first && step <= run.last;
  endfunction

  function automatic string run_text(input steps_t run);
    return run.found ? $sformatf("%0d to %0d", run.first, run.last) : "none";
  endfunction

  // Train and check at each phase of the model's read clock
  task automatic shift_sweep(output bit pass, output string detail);
    training_t   training;
    check_t      result;
    logic [31:0] value;
    pass = 1'b1;
    detail = "";
    for (int shift = 0; shift < 8; shift++) begin
      model_phase_ps = 1000 * shift;
      repeat (20) @(posedge clk);
      train(START_TRAINING, training);
      check(CHECK_LENGTH, 32'h0, result);
      apb_read(ARM_DELAY, value);
      detail = {detail, $sformatf("%0d ns: arm %0d/%0d, %0d errors in %0d bits; ", shift,
                                  value[7:0], value[15:8], result.total, result.bits)};
      $display("bench: read clock %0d ns late, sweep opened at steps %s and %s", shift,
               run_text(sweep_run(0)), run_text(sweep_run(1)));
      if (!training.done || !clean(result, CHECK_LENGTH)) pass = 1'b0;
    end
  endtask

  // Port reads. The port takes an enable at the next clock edge, and the bench keeps the word
  // and that edge's time of each read it took.
  typedef struct {
    logic [15:0] word;
    realtime     edge_time;
  } sent_t;

  sent_t sent [$];
  int    port_words = 0, port_wrong = 0, port_late = 0, port_stray = 0;
  int    latency_low = 99, latency_high = 0;

  always @(posedge clk)
    if (|dfi_rddata_en && !u_rd.running) begin
      port_word <= chosen_word;
      sent.push_back('{chosen_word, chosen_edge});
    end

  // Check each valid word against its read and its latency against tphy_rdlat
  always @(posedge clk)
    if (dfi_rddata_valid) begin
      if (sent.size() == 0) port_stray++;
      else begin
        automatic sent_t read = sent.pop_front();
        automatic int latency = int'(($realtime - read.edge_time) / real'(CLOCK_PS)) - 1;
        port_words++;
        for (int i = 0; i < 16; i++)
          if (dfi_rddata[i] !== read.word) begin
            port_wrong++;
            break;
          end
        if (latency > int'(tphy_rdlat)) port_late++;
        if (latency < latency_low) latency_low = latency;
        if (latency > latency_high) latency_high = latency;
      end
    end

  task automatic reset_port_counts();
    sent.delete();
    port_words = 0;
    port_wrong = 0;
    port_late = 0;
    port_stray = 0;
    latency_low = 99;
    latency_high = 0;
  endtask

  // Drive count enables from the given tCK phase, gap_tck apart (8 for seamless reads)
  int word_seed = 1;

  task automatic port_reads(input int count, input int first_phase, input int gap_tck);
    int tck, clock;
    tck = first_phase;
    clock = 0;
    @(posedge clk);
    #1;
    for (int n = 0; n < count; n++) begin
      while (clock < tck / 8) begin
        dfi_rddata_en = '0;
        @(posedge clk);
        #1;
        clock++;
      end
      dfi_rddata_en = 4'(1 << ((tck % 8) / 2));
      chosen_word = 16'($random(word_seed));
      chosen_edge = $realtime - 1.0;
      @(posedge clk);
      #1;
      clock++;
      tck += gap_tck;
    end
    dfi_rddata_en = '0;
  endtask

  // Wait until no port read is in flight
  task automatic port_drain();
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      waited++;
    end while (!u_rd.u_port.idle && waited < 200);
    repeat (4) @(posedge clk);
  endtask

  task automatic read_status(output logic [31:0] status);
    apb_read(STATUS, status);
  endtask

  // Clear the sticky overflow, miss and refusal flags
  task automatic clear_flags();
    apb_write(STATUS, 32'h340);
  endtask

  function automatic string port_summary(input int expected);
    return $sformatf("%0d of %0d words, %0d wrong, %0d stray, %0d past tphy_rdlat, latency %0d to %0d",
                     port_words, expected, port_wrong, port_stray, port_late, latency_low,
                     latency_high);
  endfunction

  function automatic bit port_clean(input int expected);
    return port_words == expected && port_wrong == 0 && port_stray == 0 && port_late == 0
           && sent.size() == 0;
  endfunction

  // Time of the last wclk of any DQ, for the clock-edge case
  realtime last_wclk = 0.0;
  always @(posedge wclk[0] or posedge wclk[1] or posedge wclk[2] or posedge wclk[3]
           or posedge wclk[4] or posedge wclk[5] or posedge wclk[6] or posedge wclk[7]
           or posedge wclk[8] or posedge wclk[9] or posedge wclk[10] or posedge wclk[11]
           or posedge wclk[12] or posedge wclk[13] or posedge wclk[14] or posedge wclk[15])
    last_wclk = $realtime;

  // Cases
  steps_t sweep [2];
  string name;
  training_t training, again;
  check_t result, shifted;
  logic [31:0] value;
  int arm_trained [2];

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "good";
    $display("bench: case %s", name);
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    apb_write(CTRL, TERM);

    case (name)
      "good": begin
        int total;
        train(START_TRAINING, training);
        show_codes();
        check(CHECK_LENGTH, 32'h0, result);
        verdict("good", training.done && !training.timed_out && clean(result, CHECK_LENGTH),
                $sformatf("6 dB route, skews over 1 UI: %0d errors in %0d bits per DQ",
                          result.total, result.bits));
        total = training.word_clocks[0] + training.word_clocks[1] + training.word_clocks[2];
        $display("wc_gate = %0d", training.word_clocks[0]);
        $display("wc_ctle = %0d", training.word_clocks[1]);
        $display("wc_deskew = %0d", training.word_clocks[2]);
        $display("train_word_clocks = %0d", total);
        $display("check_bits = %0d", result.bits);
        $display("check_errors = %0d", result.total);

        // Compare stage lengths with their budgets and time-outs
        begin
          bit in_budget;
          int budget [3];
          string detail;
          in_budget = training.done;
          budget = '{BUDGET_GATE, BUDGET_CTLE, BUDGET_DESKEW};
          detail = "";
          for (int s = 0; s < 3; s++) begin
            apb_read(TIMEOUT_GATE + 8'(4 * s), value);
            detail = {detail, $sformatf("%0d/%0d/%0d ", training.word_clocks[s], budget[s],
                                        value[15:0])};
            if (training.word_clocks[s] > budget[s] || training.word_clocks[s] >= value[15:0])
              in_budget = 1'b0;
          end
          verdict("R4", in_budget, {"word clocks/budget/time-out per stage: ", detail});
        end

        verdict("S2", clean(result, CHECK_LENGTH) && result.clears == 0,
                $sformatf("%0d bursts 22 tCK apart (14 tCK from data end to data start), %0d errors, %0d clr pulses",
                          CHECK_LENGTH, result.total, result.clears));

        // Shift every skew by 0.4 UI, then re-centre
        for (int i = 0; i < 16; i++)
          u_model.delay_dq[i] = u_model.delay_dq[i] - int'(0.4 * 32);
        check(CHECK_LENGTH, 32'h0, shifted);
        train(START_RECENTRE, again);
        show_codes();
        check(CHECK_LENGTH, 32'h0, result);
        verdict("C4", again.done && !again.timed_out && clean(result, CHECK_LENGTH),
                $sformatf("0.4 UI shift: %0d errors before, %0d after the re-centre in %0d word clocks",
                          shifted.total, result.total, again.word_clocks[2]));

        // Bursts at the minimum gap at the arm steps next to the trained one. A step that opened
        // the gate in the sweep must carry every burst, and the others are only printed.
        begin
          bit pass, opening;
          string detail, tag;
          pass = 1'b1;
          detail = "";
          apb_read(ARM_DELAY, value);
          arm_trained[0] = int'(value[7:0]);
          arm_trained[1] = int'(value[15:8]);
          sweep[0] = sweep_run(0);
          sweep[1] = sweep_run(1);
          $display("bench: gate sweep opened at steps %s and %s", run_text(sweep[0]),
                   run_text(sweep[1]));
          apb_write(CTRL, FORCE | TERM);
          for (int step = -1; step <= 1; step++) begin
            opening = in_first_run(sweep[0], arm_trained[0] + step)
                      && in_first_run(sweep[1], arm_trained[1] + step);
            apb_write(ARM_DELAY, {16'd0, 8'(arm_trained[1] + step), 8'(arm_trained[0] + step)});
            repeat (60) @(posedge clk);
            check(CHECK_LENGTH, FORCE, result);
            if (opening) tag = " (opening)";
            else tag = "";
            detail = {detail, $sformatf("delays %0d/%0d%s: %0d bits %0d errors; ",
                                        arm_trained[0] + step, arm_trained[1] + step, tag,
                                        result.bits, result.total)};
            if (opening && !clean(result, CHECK_LENGTH)) pass = 1'b0;
          end
          verdict("C1_steps", pass, detail);
        end
      end

      // Delay the read clock by 0 to 7 ns, which puts the bursts at each phase of the arm's
      // 4 ns grid twice, and train and check at the minimum gap each time. The memory takes
      // each read 8, 1, 2 and up to 7 ns after the edge that launched it.
      "c1": begin
        bit pass;
        string detail;
        shift_sweep(pass, detail);
        verdict("C1", pass, detail);
      end

      // The same with the read carried beside the clock, so the memory takes each read 8 to
      // 15 ns after the edge that launched it
      "c1_late": begin
        bit pass;
        string detail;
        carry_read = 1'b1;
        shift_sweep(pass, detail);
        verdict("C1_late", pass, detail);
      end

      "c2": begin
        bit emptied;
        train(START_TRAINING, training);
        repeat (8) @(posedge clk);
        emptied = u_rd.fills == '0;
        train(START_TRAINING, again);
        check(CHECK_LENGTH, 32'h0, result);
        verdict("C2", again.done && clean(result, CHECK_LENGTH) && emptied,
                $sformatf("byte 1 missed a burst: first training done %0d time-out %0d stage %0d, FIFOs empty after it %0d, then done %0d, %0d errors in %0d bits",
                          training.done, training.timed_out, training.stage, emptied, again.done,
                          result.total, result.bits));
      end

      "c3_dq": begin
        train(START_TRAINING, training);
        verdict("C3_dq", training.timed_out && !training.done,
                $sformatf("DQ 3 alone on the 25 dB route: time-out %0d in stage %0d",
                          training.timed_out, training.stage));
        $display("dq25_timeout = %0d", training.timed_out && !training.done);
        $display("dq25_timeout_stage = %0d", training.stage);
      end

      "c3_all": begin
        train(START_TRAINING, training);
        verdict("C3_all", training.timed_out && !training.done,
                $sformatf("every line on the 25 dB route: time-out %0d in stage %0d",
                          training.timed_out, training.stage));
        $display("all25_timeout = %0d", training.timed_out && !training.done);
        $display("all25_timeout_stage = %0d", training.stage);
      end

      "no_preamble": begin
        train(START_TRAINING, training);
        verdict("no_preamble", training.timed_out && training.stage == 1,
                $sformatf("preamble missing after good bursts: time-out %0d in stage %0d",
                          training.timed_out, training.stage));
        $display("no_preamble_timeout = %0d", training.timed_out && training.stage == 1);
      end

      "no_preamble_byte": begin
        train(START_TRAINING, training);
        verdict("no_preamble_byte", training.timed_out && training.stage == 1,
                $sformatf("byte 1 preamble missing after good bursts: time-out %0d in stage %0d",
                          training.timed_out, training.stage));
        $display("byte_no_preamble_timeout = %0d", training.timed_out && training.stage == 1);
      end

      "all_dq25": begin
        train(START_TRAINING, training);
        verdict("cannot_succeed_dq", training.timed_out && !training.done,
                $sformatf("every DQ on the 25 dB route: time-out %0d in stage %0d",
                          training.timed_out, training.stage));
      end

      "no_dqs": begin
        train(START_TRAINING, training);
        verdict("cannot_succeed_dqs", training.timed_out && training.stage == 1,
                $sformatf("no DQS at all: time-out %0d in stage %0d", training.timed_out,
                          training.stage));
      end

      // Training from the start bit alone with a port read during it, then port reads at every
      // even phase, seamless streams, and the latest wclk moved across a clock edge
      "port": begin
        logic [31:0] status, control;
        int          first_latency, latency_now, offset, shift;
        bit          pass;
        string       detail;

        apb_write(COMMAND, START_TRAINING);
        repeat (150) @(posedge clk);
        port_reads(1, 0, 8);
        run(32'h0, 6000, status);
        apb_read(CTRL, control);
        verdict("read_in_training", status[1] && status[9] && port_words == 0 && port_stray == 0,
                $sformatf("enable while training: done %0d, refused flag %0d, %0d words returned",
                          status[1], status[9], port_words + port_stray));
        verdict("start_bit", status[1] && term_code == dolmen_params::TERM_CODE
                             && control == TERM && pd == 1'b0,
                $sformatf("training started by its bit alone: done %0d, termination code %0d (wanted %0d), control %08h",
                          status[1], term_code, dolmen_params::TERM_CODE, control));
        apb_read(READ_LATENCY, value);
        $display("tphy_rdlat = %0d", value[5:0]);
        clear_flags();
        reset_port_counts();

        // Minimum gap and seamless, from each even phase
        pass = 1'b1;
        detail = "";
        for (int phase = 0; phase < 8; phase += 2) begin
          reset_port_counts();
          port_reads(8, phase, 22);
          port_drain();
          port_reads(8, phase, 8);
          port_drain();
          read_status(status);
          detail = {detail, $sformatf("tCK %0d: %s, missed %0d; ", phase, port_summary(16),
                                      status[8])};
          if (!port_clean(16) || status[8]) pass = 1'b0;
        end
        verdict("port_reads", pass, {$sformatf("tphy_rdlat %0d, ", tphy_rdlat), detail});

        // Seamless streams of 64 reads put wclk at four phases against the clock
        pass = 1'b1;
        detail = "";
        for (int phase = 0; phase < 8; phase += 2) begin
          reset_port_counts();
          clear_flags();
          port_reads(64, phase, 8);
          port_drain();
          read_status(status);
          detail = {detail, $sformatf("tCK %0d: %s, overflow %0d, missed %0d; ", phase,
                                      port_summary(64), status[6], status[8])};
          if (!port_clean(64) || status[6] || status[8]) pass = 1'b0;
        end
        verdict("stream64", pass, detail);

        // Move the bursts later by whole arm steps, with the arm following, so the gate sees
        // the trained timing while the latest wclk crosses exactly one more clock edge
        reset_port_counts();
        clear_flags();
        port_reads(1, 6, 8);
        port_drain();
        first_latency = latency_high;
        offset = int'(last_wclk - 4000.0) % CLOCK_PS;
        shift = 4000 * ((8100 - offset + 3999) / 4000);
        apb_read(ARM_DELAY, value);
        apb_write(CTRL, FORCE | TERM);
        apb_write(ARM_DELAY, {16'd0, value[15:8] + 8'(shift / 4000), value[7:0] + 8'(shift / 4000)});
        u_model.memory.shift_ps = real'(shift);
        repeat (8) @(posedge clk);
        reset_port_counts();
        pass = 1'b1;
        latency_now = 0;
        for (int phase = 0; phase < 8; phase += 2) begin
          port_reads(8, phase, 22);
          port_drain();
          port_reads(8, phase, 8);
          port_drain();
        end
        read_status(status);
        latency_now = latency_high;
        if (!port_clean(64) || status[8] || latency_now <= first_latency) pass = 1'b0;
        verdict("clock_edge", pass,
                $sformatf("latest wclk %0d ps after the clock edge, bursts %0d ps later: latency %0d before, %0d after, tphy_rdlat %0d, %s, missed %0d",
                          offset, shift, first_latency, latency_now, tphy_rdlat,
                          port_summary(64), status[8]));
      end

      // One byte's preamble lost between port reads, and a re-centre asked during a stream
      "port_faults": begin
        logic [31:0] status;
        int          withheld, earlier;
        bit          flushed;

        train(START_TRAINING, training);
        reset_port_counts();
        port_reads(4, 0, 22);
        port_drain();
        earlier = port_words;
        u_model.memory.drop_preamble = 2'b10;
        port_reads(8, 0, 22);
        port_drain();
        repeat (8) @(posedge clk);
        read_status(status);
        flushed = u_rd.fills == '0;
        withheld = sent.size();
        $display("bench: lost preamble: %0d words before, %0d after, %0d withheld, %0d wrong",
                 earlier, port_words - earlier, withheld, port_wrong);
        begin
          bit    first_ok;
          string first_detail;
          first_ok = status[8] && flushed && port_wrong == 0 && port_stray == 0 && port_late == 0;
          first_detail = $sformatf("missed %0d, FIFOs empty %0d, %0d wrong words marked valid, %0d of 8 reads withheld",
                                   status[8], flushed, port_wrong, withheld);
          clear_flags();
          reset_port_counts();
          port_reads(8, 0, 22);
          port_drain();
          port_reads(8, 4, 8);
          port_drain();
          read_status(status);
          verdict("lost_preamble", first_ok && port_clean(16) && !status[8],
                  {first_detail, "; later reads: ", port_summary(16)});
        end

        // The re-centre must wait for the stream, then run, with no read lost
        clear_flags();
        reset_port_counts();
        fork
          port_reads(64, 2, 8);
          begin
            repeat (20) @(posedge clk);
            apb_write(COMMAND, START_RECENTRE);
          end
        join
        begin
          int waited;
          waited = 0;
          do begin
            repeat (16) @(posedge clk);
            waited += 16;
            apb_read(STATUS, status);
          end while (status[0] && waited < 2000);
        end
        port_drain();
        apb_read(WC_GATE + 8'd8, value);
        begin
          bit    stream_ok;
          string stream_detail;
          stream_ok = port_clean(64) && status[1] && !status[2] && !status[8] && !status[9]
                      && value[15:0] != 0;
          stream_detail = $sformatf("stream %s; re-centre done %0d time-out %0d in %0d word clocks, missed %0d, refused %0d",
                                    port_summary(64), status[1], status[2], value[15:0],
                                    status[8], status[9]);
          reset_port_counts();
          port_reads(8, 6, 22);
          port_drain();
          verdict("recentre_in_stream", stream_ok && port_clean(8),
                  {stream_detail, "; after: ", port_summary(8)});
        end
      end

      default: begin
        $display("bench: no case %s", name);
        failures++;
      end
    endcase

    $display("case_failures = %0d", failures);
    $finish;
  end

  // Guard against a hang
  initial begin
    #(64'd200_000_000);
    $display("bench: simulation guard reached");
    $display("case_failures = %0d", failures + 1);
    $finish;
  end

endmodule
