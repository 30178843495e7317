// Training sequencer

module dolmen_seq #(
  parameter int START_CLOCKS = 2,
  parameter int DRAIN_CLOCKS = 16,
  parameter int SWEEP_STEPS = 12,
  parameter int SWEEP_SPACING = 8,
  parameter int CONFIRM_READS = 4,
  parameter int READ_TCK = 22,
  parameter int CTLE_CODES = 16,
  parameter int CTLE_TAPS = 16,
  parameter int DELAY_CODES = 128
) (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              train_req,
  input  logic              recentre_req,
  input  logic              check_req,
  input  logic              force_codes,
  input  logic [1:0][3:0]   reg_ctle,
  input  logic [1:0][7:0]   reg_arm,
  input  logic [15:0][6:0]  reg_dly,
  input  logic [15:0][1:0]  reg_skip,
  input  logic [2:0][15:0]  timeout_limit,
  input  logic [15:0]       check_bursts,
  input  logic              reads_idle,
  input  logic              bus_quiet,
  input  logic              bus_active,
  input  logic              word_valid,

  output logic              rd,
  output logic [2:0]        rd_phase,
  output logic              clear,
  output logic              flush,
  output logic              restart,
  output logic              free_run,
  output logic [1:0][7:0]   arm_delay,
  input  logic [1:0]        load,
  input  logic [1:0]        load_rise,
  input  logic [1:0]        gate_valid,
  input  logic [1:0]        gate_open,
  input  logic [1:0]        open_sync,
  input  logic              result_valid,
  input  logic [15:0][2:0]  result_pass,

  output logic [1:0][3:0]   ctle_code,
  output logic [15:0][6:0]  dly_code,
  output logic [15:0][1:0]  skip,

  output logic              busy,
  output logic              done,
  output logic              timeout,
  output logic [1:0]        timeout_stage,
  output logic              check_done,
  output logic [2:0][15:0]  word_clocks,
  output logic              write_arm,
  output logic              write_ctle,
  output logic              write_dq,
  output logic [7:0]        write_lanes,
  output logic [1:0][7:0]   trained_arm,
  output logic [1:0][3:0]   trained_ctle,
  output logic [1:0][6:0]   trained_dly,
  output logic [1:0][1:0]   trained_skip,
  output logic              running,
  output logic              quiet,
  output logic [5:0]        read_latency
);

  // The top state bit marks the states that take results, so that their decode is one gate
  typedef enum logic [2:0] {
    IDLE = 3'b000, WAIT = 3'b001, START = 3'b010,
    ISSUE = 3'b100, DRAIN = 3'b101, STORE = 3'b110, FINISH = 3'b111
  } state_t;
  typedef enum logic [2:0] {SWEEP, CONFIRM, CTLE, DESKEW, CHECK, LATENCY} phase_t;

  localparam int SLOTS = CTLE_TAPS + 1;
  localparam int TAP_STEP = DELAY_CODES / CTLE_TAPS;
  localparam logic [6:0] LAST_TAP = 7'((CTLE_TAPS - 1) * TAP_STEP);
  localparam logic [1:0] STAGE_GATE = 2'd1, STAGE_CTLE = 2'd2, STAGE_DESKEW = 2'd3;
  localparam int CHECK_PACE = (READ_TCK + 7) / 8;
  localparam int CHECK_MARGIN = (START_CLOCKS + 4 * DRAIN_CLOCKS + CHECK_PACE - 1) / CHECK_PACE;

  // Reset release for this module
  logic reset_n, reset_fall_n;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n(reset_fall_n)
  );

  // Compare without a subtractor, whose carry chain the flow maps to slow full adders
  function automatic logic exceeds(input logic [7:0] a, input logic [7:0] b);
    logic above, level;
    above = 1'b0;
    level = 1'b1;
    for (int k = 7; k >= 0; k--) begin
      above = above | (level & a[k] & !b[k]);
      level = level & (a[k] == b[k]);
    end
    return above;
  endfunction

  // Lowest of eight runs, bit by bit from the top: a bit of the minimum is set when every run
  // still level with it has that bit set. The top three bits and the runs still level with them
  // are found in one clock, the last two bits in the next.
  function automatic logic [10:0] lowest_top(input logic [55:0] runs);
    logic [7:0] level;
    logic [2:0] low;
    level = '1;
    for (int k = 4; k >= 2; k--) begin
      low[k-2] = 1'b1;
      for (int i = 0; i < 8; i++) if (level[i] && !runs[7 * i + k]) low[k-2] = 1'b0;
      for (int i = 0; i < 8; i++) if (runs[7 * i + k] != low[k-2]) level[i] = 1'b0;
    end
    return {level, low};
  endfunction

  function automatic logic [1:0] lowest_rest(input logic [55:0] runs, input logic [7:0] level);
    logic [7:0] left;
    logic [1:0] low;
    left = level;
    for (int k = 1; k >= 0; k--) begin
      low[k] = 1'b1;
      for (int i = 0; i < 8; i++) if (left[i] && !runs[7 * i + k]) low[k] = 1'b0;
      for (int i = 0; i < 8; i++) if (runs[7 * i + k] != low[k]) left[i] = 1'b0;
    end
    return low;
  endfunction

  state_t      state;
  phase_t      phase;
  logic [1:0]  stage;
  logic [15:0] clocks, limit, limit_next, reads_left, reads_wanted;
  logic [1:0]  pace;
  logic        expired, restart_clocks, check_next;
  logic [2:0]  next_phase;
  logic [6:0]  gap, ahead;
  logic [3:0]  wait_clocks;
  logic [1:0]  start_count;
  logic [5:0]  outstanding, outstanding_next;
  logic        lost, due, starting, go;
  logic        issuing, counting, taking, phase_complete, out_of_time, stage_failed;
  logic        scan_result, judging, word_seen;
  logic [1:0]  results_in, missed, found_gate, found_ctle;
  logic [15:0] found_deskew;
  logic        sweep_ok, confirm_ok, ctle_ok, deskew_ok, found_all;
  logic        train_wanted, recentre_wanted, check_wanted, flush_later;
  logic [4:0]  issue_slot;
  logic [3:0]  sweep_step;
  logic [7:0]  store_lane;
  logic        store_second;
  logic        read_odd, first_read, seamless, sweeping;
  logic [6:0]  latency_clocks;
  logic [1:0]  latency_seen;
  logic [5:0]  latency_max;

  // Reads per phase
  always_comb
    case (phase)
      SWEEP:   reads_wanted = 16'(2 * SWEEP_STEPS);
      CONFIRM: reads_wanted = 16'(CONFIRM_READS);
      CTLE:    reads_wanted = 16'(CTLE_CODES * SLOTS);
      DESKEW:  reads_wanted = 16'(2 * DELAY_CODES);
      LATENCY: reads_wanted = 16'd2;
      default: reads_wanted = check_bursts;
    endcase

  assign issuing     = state == ISSUE && wait_clocks == 4'd0;
  assign counting    = state[2] && !state[1];
  assign taking      = state[2];
  assign running     = state != IDLE || starting;
  assign scan_result = result_valid && taking && due;
  assign word_seen   = word_valid && taking && phase == LATENCY && latency_seen != 2'd2;

  assign sweep_ok   = &found_gate;
  assign confirm_ok = !(|missed);
  assign ctle_ok    = &found_ctle;
  assign deskew_ok  = found_all;

  always_comb
    case (phase)
      SWEEP:   phase_complete = &results_in && !judging;
      CONFIRM: phase_complete = &results_in && (outstanding == 6'd0 || !confirm_ok);
      default: phase_complete = outstanding == 6'd0 && !lost && !judging;
    endcase

  always_comb
    case (phase)
      SWEEP:   stage_failed = !sweep_ok;
      CONFIRM: stage_failed = !confirm_ok;
      CTLE:    stage_failed = !ctle_ok;
      DESKEW:  stage_failed = !deskew_ok;
      LATENCY: stage_failed = latency_seen != 2'd2;
      default: stage_failed = 1'b0;
    endcase

  // Decide to start a clock ahead, so that the wide start below runs from a register. The port
  // refuses reads from the decision on.
  assign go = state == IDLE && !starting && !flush_later && reads_idle
              && (train_wanted || recentre_wanted || check_wanted);

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      phase           <= CHECK;
      stage           <= 2'd0;
      starting        <= 1'b0;
      rd              <= 1'b0;
      clear           <= 1'b0;
      flush           <= 1'b0;
      restart         <= 1'b0;
      free_run        <= 1'b0;
      busy            <= 1'b0;
      done            <= 1'b0;
      timeout         <= 1'b0;
      timeout_stage   <= 2'd0;
      check_done      <= 1'b0;
      write_arm       <= 1'b0;
      write_ctle      <= 1'b0;
      train_wanted    <= 1'b0;
      recentre_wanted <= 1'b0;
      check_wanted    <= 1'b0;
      flush_later     <= 1'b0;
      read_latency    <= 6'd30;
    end else begin
      starting   <= go;
      rd         <= 1'b0;
      clear      <= 1'b0;
      flush      <= 1'b0;
      restart    <= 1'b0;
      write_arm  <= 1'b0;
      write_ctle <= 1'b0;

      // Hold each request made while idle until no read is in flight
      if (state == IDLE) begin
        if (train_req && !force_codes) train_wanted <= 1'b1;
        if (recentre_req && !force_codes) recentre_wanted <= 1'b1;
        if (check_req) check_wanted <= 1'b1;
      end

      // Empty the FIFOs once more after a time-out, when the last late word has landed
      if (flush_later && bus_quiet && state == IDLE) begin
        flush       <= 1'b1;
        flush_later <= 1'b0;
      end

      case (state)
        IDLE: begin
          busy <= train_wanted || recentre_wanted || check_wanted;
          if (starting && (train_wanted || recentre_wanted)) begin
            train_wanted    <= 1'b0;
            recentre_wanted <= 1'b0;
            if (train_wanted) begin
              stage <= STAGE_GATE;
              phase <= SWEEP;
            end else begin
              stage <= STAGE_DESKEW;
              phase <= DESKEW;
            end
            done          <= 1'b0;
            timeout       <= 1'b0;
            timeout_stage <= 2'd0;
            busy          <= 1'b1;
            state         <= START;
          end else if (starting && check_wanted) begin
            check_wanted <= 1'b0;
            stage        <= 2'd0;
            phase        <= CHECK;
            check_done   <= 1'b0;
            busy         <= 1'b1;
            state        <= START;
          end
        end

        // Start the next phase once the last read's word has left
        WAIT:
          if (reads_idle) state <= START;

        // Clear the gates at a stage start, empty the FIFOs and restart the pattern. The first
        // read may follow at once: its words cannot reach the FIFOs within five word clocks.
        START: begin
          free_run <= phase == CHECK;
          if (phase != CONFIRM && phase != CHECK && phase != LATENCY) clear <= 1'b1;
          if (start_count == 2'd0) begin
            flush   <= 1'b1;
            restart <= 1'b1;
          end
          if (start_count == 2'(START_CLOCKS - 1)) state <= ISSUE;
        end

        // Issue reads on the tCK, each at its phase within the word clock
        ISSUE:
          if (issuing) begin
            rd <= 1'b1;
            if (reads_left[15:1] == 15'd0) state <= DRAIN;
          end

        // Judge the last results, then store the deskew's codes
        DRAIN:
          if (phase_complete) begin
            write_ctle <= phase == CTLE && ctle_ok;
            if (phase == LATENCY && latency_seen == 2'd2) read_latency <= latency_max;
            if (phase == DESKEW && deskew_ok) state <= STORE;
            else state <= FINISH;
          end

        STORE:
          if (store_lane[7] && store_second) state <= FINISH;

        // End a stage that found no passing setting as a time-out. Its scan has a fixed length,
        // and a closed route must still be reported.
        FINISH: begin
          state     <= IDLE;
          write_arm <= phase == SWEEP && sweep_ok;
          if (stage_failed) begin
            timeout       <= 1'b1;
            timeout_stage <= stage;
            clear         <= 1'b1;
            flush         <= 1'b1;
            flush_later   <= 1'b1;
          end
          if (phase == CHECK) check_done <= 1'b1;
          if (phase == LATENCY && !stage_failed) done <= 1'b1;

          if (!stage_failed)
            case (phase)
              // Close the gates once the sweep's last result is in. A late step's arm can rise
              // inside the other read's burst and open the gate on its postamble, which no
              // strobe edge follows, so the bus would never go quiet.
              SWEEP: begin
                phase <= CONFIRM;
                state <= WAIT;
                clear <= 1'b1;
              end
              CONFIRM: begin
                stage <= STAGE_CTLE;
                phase <= CTLE;
                state <= WAIT;
              end
              CTLE: begin
                stage <= STAGE_DESKEW;
                phase <= DESKEW;
                state <= WAIT;
              end
              DESKEW: begin
                phase <= LATENCY;
                state <= WAIT;
              end
              default: ;
            endcase
        end

        default: state <= IDLE;
      endcase

      if (out_of_time) begin
        state <= IDLE;
        flush <= 1'b1;
        if (stage != 2'd0) begin
          flush_later   <= 1'b1;
          timeout       <= 1'b1;
          timeout_stage <= stage;
          clear         <= 1'b1;
        end else check_done <= 1'b1;
      end
    end

  // Keep each stage's word clocks: cleared as training starts, or the deskew's alone as a
  // re-centre starts, and written at the stage's end. They load from one bus that reset and a
  // start hold at zero, so they need no reset pins.
  logic        stage_end;
  logic [2:0]  clocks_load;
  logic [15:0] clocks_bus;

  assign stage_end = (state == FINISH && phase != CHECK
                      && ((phase != SWEEP && phase != DESKEW) || stage_failed))
                     || (out_of_time && stage != 2'd0);

  always_comb begin
    clocks_load = '0;
    if (!reset_n) clocks_load = '1;
    else if (state == IDLE && starting && (train_wanted || recentre_wanted))
      clocks_load = train_wanted ? 3'b111 : 3'b100;
    else if (stage_end) clocks_load[stage - 2'd1] = 1'b1;
  end

  assign clocks_bus = (reset_n && state != IDLE) ? clocks : '0;

  for (genvar s = 0; s < 3; s++) begin : g_clocks
    always_ff @(posedge clk)
      if (clocks_load[s]) word_clocks[s] <= clocks_bus;
  end

  // Time-out limit of the stage being entered. The check counts its clocks in thirds from
  // minus its margin, which puts its limit at the burst count and needs no multiplier.
  function automatic logic [15:0] stage_limit(input logic [1:0] entered);
    case (entered)
      STAGE_GATE:   return timeout_limit[0];
      STAGE_CTLE:   return timeout_limit[1];
      STAGE_DESKEW: return timeout_limit[2];
      default:      return check_bursts;
    endcase
  endfunction

  assign check_next     = state == IDLE && !train_wanted && !recentre_wanted;
  assign restart_clocks = (state == IDLE && starting)
                          || (state == FINISH && (phase == CONFIRM || phase == CTLE));
  assign limit_next     = stage_limit(state != IDLE ? (phase == CONFIRM ? STAGE_CTLE : STAGE_DESKEW)
                                      : train_wanted ? STAGE_GATE
                                      : recentre_wanted ? STAGE_DESKEW : 2'd0);

  // Count the stage's clocks in two halves, so that no carry runs through sixteen bits, and
  // compare the count with the limit registered at the stage start. The time-out holds once
  // reached, for a count that passes its limit outside the states that check it.
  always_ff @(posedge clk)
    if (state == IDLE || pace == 2'(CHECK_PACE - 1)) pace <= '0;
    else pace <= pace + 2'd1;

  always_ff @(posedge clk)
    if (restart_clocks) begin
      clocks  <= check_next ? 16'(-CHECK_MARGIN) : '0;
      limit   <= limit_next;
      expired <= 1'b0;
    end else begin
      if (clocks == limit) expired <= 1'b1;
      if (stage != 2'd0 ? clocks != 16'hffff : pace == 2'(CHECK_PACE - 1)) begin
        clocks[7:0] <= clocks[7:0] + 8'd1;
        if (&clocks[7:0]) clocks[15:8] <= clocks[15:8] + 8'd1;
      end
    end

  assign out_of_time = state != IDLE && state != STORE && state != FINISH
                       && (expired || clocks == limit);

  // Count the clocks of a start, the wait between reads and the store's steps
  always_ff @(posedge clk) begin
    if (state == START) start_count <= start_count + 2'd1;
    else start_count <= '0;

    if (state == START) wait_clocks <= '0;
    else if (issuing) wait_clocks <= 4'(ahead[6:3] - 7'd1);
    else if (wait_clocks != 4'd0) wait_clocks <= wait_clocks - 4'd1;

    if (state != STORE) begin
      store_lane   <= 8'd1;
      store_second <= 1'b0;
    end else begin
      store_second <= !store_second;
      if (store_second) store_lane <= {store_lane[6:0], 1'b0};
    end
  end

  // Count the reads still to issue down in two halves, and the reads whose checker result is
  // still due. More than 63 due means results were lost, and the phase then ends only by its
  // time-out.
  always_comb begin
    outstanding_next = outstanding;
    if (issuing && !scan_result && outstanding != 6'd63) outstanding_next = outstanding + 6'd1;
    else if (scan_result && !issuing) outstanding_next = outstanding - 6'd1;
  end

  always_ff @(posedge clk)
    if (state == START) begin
      reads_left  <= reads_wanted;
      read_odd    <= 1'b0;
      first_read  <= 1'b1;
      issue_slot  <= '0;
      next_phase  <= (phase == LATENCY) ? 3'd6 : 3'd0;
      outstanding <= '0;
      due         <= 1'b0;
      lost        <= 1'b0;
    end else begin
      if (issuing) begin
        rd_phase    <= next_phase;
        reads_left[7:0] <= reads_left[7:0] - 8'd1;
        if (reads_left[7:0] == 8'd0) reads_left[15:8] <= reads_left[15:8] - 8'd1;
        read_odd    <= !read_odd;
        first_read  <= 1'b0;
        issue_slot  <= (issue_slot == 5'(SLOTS - 1)) ? 5'd0 : issue_slot + 5'd1;
        sweep_step  <= first_read ? 4'd0 : read_odd ? sweep_step : sweep_step + 4'd1;
        next_phase  <= ahead[2:0];
      end
      outstanding <= outstanding_next;
      due         <= outstanding_next != 6'd0;
      if (issuing && !scan_result && outstanding == 6'd63) lost <= 1'b1;
    end

  // Space reads 22 tCK apart. The sweep sends each arm step a pair, at tCK 0 and 6, because
  // reads at the minimum gap arrive at both halves of the arm's grid. Two reads at the same
  // codes go as a seamless pair, 8 tCK apart: a CTLE code's discarded burst with its first tap,
  // each deskew code's two bursts, and the latency phase's two.
  assign seamless = (phase == CTLE && issue_slot == 5'd0) || (phase == DESKEW && !read_odd)
                    || (phase == LATENCY && first_read);
  assign gap      = seamless ? 7'd8
                    : (phase == SWEEP && read_odd) ? 7'(8 * SWEEP_SPACING - READ_TCK)
                    : 7'(READ_TCK);
  assign ahead    = gap + 7'(next_phase);

  // Time the latency phase's reads from the first issue to each word, as the port counts them
  // from dfi_rddata_en to dfi_rddata_valid. The timer holds for a clock at each word, so it
  // gives each word's own latency, and the second, a clock behind the first, is the longer.
  always_ff @(posedge clk) begin
    if (issuing && first_read) latency_clocks <= 7'd1;
    else if (!word_seen && latency_clocks != 7'd127) latency_clocks <= latency_clocks + 7'd1;

    if (state == START) latency_seen <= '0;
    else if (word_seen) begin
      latency_seen <= latency_seen + 2'd1;
      latency_max  <= latency_clocks[6] ? 6'd63 : latency_clocks[5:0];
    end
  end

  // Sweep arm steps in turn, one pair of reads per step
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sweeping <= 1'b0;
    else sweeping <= phase == SWEEP && state != IDLE && !out_of_time
                     && !(state == FINISH && phase == SWEEP);

  assign arm_delay = sweeping ? {2{8'(sweep_step)}} : reg_arm;

  // Idle long enough that no burst can be in flight
  logic [5:0] idle_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) idle_count <= '0;
    else if (state != IDLE || rd || bus_active || |open_sync) idle_count <= '0;
    else if (!quiet) idle_count <= idle_count + 6'd1;

  assign quiet = idle_count == 6'd48;

  // Scan position of each result: the CTLE slot and code, or the deskew code and which burst
  // of its pair
  logic [4:0] result_slot;
  logic [7:0] result_step;
  logic       run_step, first_take, fresh_run, tap_last;
  logic       judge, judged, judge_fresh, judge_last, counted, counted_fresh, summed, summed_fresh;
  logic [3:0] tally;
  logic       settle;
  logic [3:0] tally_code;

  always_ff @(posedge clk)
    if (state == START) begin
      result_slot <= '0;
      result_step <= '0;
    end else if (scan_result) begin
      if (phase == CTLE) begin
        result_slot <= (result_slot == 5'(SLOTS - 1)) ? 5'd0 : result_slot + 5'd1;
        if (result_slot == 5'(SLOTS - 1)) result_step <= result_step + 8'd1;
      end else result_step <= result_step + 8'd1;
    end

  // The first burst after each CTLE code change is skipped while the shelf settles. A run
  // restarts at a code's first tap and at the deskew's first code.
  assign run_step   = scan_result && ((phase == CTLE && result_slot != 5'd0)
                                      || (phase == DESKEW && result_step[0]));
  assign first_take = scan_result && phase == DESKEW && !result_step[0];
  assign fresh_run  = (phase == CTLE) ? result_slot == 5'd1 : result_step[7:1] == 7'd0;
  assign tap_last   = phase == CTLE && result_slot == 5'(SLOTS - 1);

  // Judge each run a clock after it is counted. A CTLE code is tallied after its last judge:
  // in the next clock the worst run's top bits and the count of runs that grew, then the
  // worst's low bits and the low half of the sum, then the comparison of the worst and the
  // sum's carry, and in the fourth clock the choice. The sweep's pick settles in one clock.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      judge  <= 1'b0;
      judged <= 1'b0;
      tally  <= '0;
      settle <= 1'b0;
    end else begin
      judge  <= run_step;
      judged <= judge;
      tally  <= {tally[2:0], judge && judge_last};
      settle <= |gate_valid && taking && phase == SWEEP;
    end

  always_ff @(posedge clk) begin
    judge_fresh   <= fresh_run;
    judge_last    <= tap_last;
    counted       <= judge;
    counted_fresh <= judge_fresh;
    summed        <= counted;
    summed_fresh  <= counted_fresh;
    if (run_step && tap_last) tally_code <= result_step[3:0];
  end

  assign judging = judge || judged || (|tally) || settle;

  // Track each DQ's longest passing run at one shift. No two shifts of a PRBS7 word can match
  // at once, because no 15 bits of the sequence are equal and none alternate for 16, so one run
  // with its shift stands for all three. Seven bits hold a run: the codes span at least 1.5 UI
  // of delay, and a run at one shift ends within 1 UI, where the sampled bits move on by one.
  logic [15:0][6:0] best, best_end;
  logic [15:0][1:0] best_hit;
  logic [15:0]      raised;

  for (genvar i = 0; i < 16; i++) begin : g_dq
    logic [2:0] pass;
    logic [1:0] hit, first, run_hit;
    logic [6:0] run;
    logic       passed, longer;

    assign pass   = result_pass[i];
    assign hit    = pass[0] ? 2'd1 : pass[1] ? 2'd2 : pass[2] ? 2'd3 : 2'd0;
    assign passed = hit != 2'd0 && (phase == CTLE || first == hit);
    assign longer = exceeds(8'(run), 8'(best[i]));

    always_ff @(posedge clk) begin
      if (first_take) first <= hit;

      if (run_step) begin
        run_hit <= hit;
        if (!passed) run <= '0;
        else if (fresh_run || hit != run_hit) run <= 7'd1;
        else run <= run + 7'd1;
      end

      // Keep the run when it beats the best. In the CTLE stage a best then grows by one.
      raised[i] <= judge && (judge_fresh ? run != 7'd0 : longer);
      if (judge && (judge_fresh || longer)) begin
        best[i]     <= run;
        best_end[i] <= result_step[7:1];
        best_hit[i] <= run_hit;
      end
    end

    assign found_deskew[i] = best[i] != 7'd0;
  end

  // Register the finding of every DQ, which the stage's end reads once the judging is over
  always_ff @(posedge clk) found_all <= &found_deskew;

  // Gate results, CTLE choice and codes per byte
  for (genvar b = 0; b < 2; b++) begin : g_byte
    localparam int L = 8 * b;

    logic [4:0]             gate_count;
    logic                   pair_open, opened;
    logic                   missed_read;
    logic [3:0]             run_first, run_last, pick;
    logic                   run_found, run_ended;

    // Gate results arrive in read order. Follow the first run of opening arm steps as the
    // pairs come in: a later run is false, because an arm that rises after the preamble has
    // begun opens the gate on the postamble's low.
    assign opened = pair_open && gate_open[b];

    always_ff @(posedge clk)
      if (state == START) begin
        gate_count  <= '0;
        missed_read <= 1'b0;
        if (phase == SWEEP) begin
          run_found <= 1'b0;
          run_ended <= 1'b0;
        end
      end else if (gate_valid[b] && taking) begin
        gate_count <= gate_count + 5'd1;
        if (phase == SWEEP && gate_count < 5'(2 * SWEEP_STEPS)) begin
          if (!gate_count[0]) pair_open <= gate_open[b];
          else begin
            if (opened && !run_ended) begin
              if (!run_found) run_first <= gate_count[4:1];
              run_last  <= gate_count[4:1];
              run_found <= 1'b1;
            end else if (run_found) run_ended <= 1'b1;
          end
        end
        if (phase == CONFIRM && !gate_open[b]) missed_read <= 1'b1;
      end

    assign missed[b]     = missed_read;
    assign results_in[b] = gate_count == 5'(reads_wanted);

    // Take the middle of the run, rounded late, a clock after its last pair
    always_ff @(posedge clk) pick <= 4'((5'(run_first) + 5'(run_last) + 5'd1) >> 1);

    assign found_gate[b]  = run_found;
    assign trained_arm[b] = 8'(pick);

    // Widest worst-bit eye over the CTLE codes, ties to the widest eyes in sum. The worst of the
    // byte's eight best runs is found bit by bit over two clocks. Their sum is kept as the runs
    // grow: each judge raises a few by one, and their count is added over the next two clocks.
    logic [4:0] worst, worst_best;
    logic [7:0] worst_level;
    logic       worst_more, worst_same;
    logic [3:0] growth, total_low;
    logic [3:0] total_high;
    logic       total_carry;
    logic [7:0] total, total_best;
    logic [3:0] choice;
    logic       choice_found;

    always_ff @(posedge clk) begin
      if (tally[0]) {worst_level, worst[4:2]} <= lowest_top(best[L +: 8]);
      if (tally[1]) worst[1:0] <= lowest_rest(best[L +: 8], worst_level);
      if (tally[2]) begin
        worst_more <= exceeds(8'(worst), 8'(worst_best));
        worst_same <= worst == worst_best;
      end

      growth      <= 4'($countones(raised[L +: 8]));
      total_carry <= 1'b0;
      if (summed) {total_carry, total_low} <= (summed_fresh ? 5'd0 : {1'b0, total_low})
                                              + {1'b0, growth};
      if (summed && summed_fresh) total_high <= '0;
      else if (total_carry) total_high <= total_high + 4'd1;
    end

    assign total = {total_high, total_low};

    always_ff @(posedge clk)
      if (tally[3] && (tally_code == 4'd0
                       || (worst != 5'd0 && (worst_more || (worst_same && exceeds(total, total_best)))))) begin
        worst_best   <= worst;
        total_best   <= total;
        choice       <= tally_code;
        choice_found <= worst != 5'd0;
      end

    assign found_ctle[b]   = choice_found;
    assign trained_ctle[b] = choice;

    // Centre each DQ of the lane being stored on its eye, over two clocks: the low half of the
    // difference in the first, the high half and the write in the second. The scan runs at
    // slip 1, so the passing shift's index is the skip count.
    logic [6:0] lane_best, lane_end;
    logic [1:0] lane_hit;
    logic [3:0] centre_low;
    logic       centre_borrow;

    always_comb begin
      lane_best = '0;
      lane_end  = '0;
      lane_hit  = '0;
      for (int k = 0; k < 8; k++)
        if (store_lane[k]) begin
          lane_best = lane_best | best[L+k];
          lane_end  = lane_end | best_end[L+k];
          lane_hit  = lane_hit | best_hit[L+k];
        end
    end

    always_ff @(posedge clk)
      {centre_borrow, centre_low} <= {1'b0, lane_end[3:0]} - {1'b0, lane_best[4:1]}
                                     - 5'(lane_best[0]);

    assign trained_dly[b]  = {3'(lane_end[6:4] - {1'b0, lane_best[6:5]} - 3'(centre_borrow)),
                              centre_low};
    assign trained_skip[b] = lane_hit - 2'd1;

    // Step this byte's scan codes at each of its load edges. In the CTLE stage a code's first
    // load carries its discarded burst and the next its first tap at the same delay, and in the
    // deskew stage each delay takes two loads. The next codes are formed apart from their
    // registers, because each DQ's output register takes them on the same edge.
    logic       scanning, scan_fresh, scan_held;
    logic       fresh_next, held_next;
    logic [6:0] scan_dly, dly_next;
    logic [3:0] scan_ctle, ctle_next, scan_ctle_fall;
    logic [1:0] use_scan, use_next, use_scan_fall;
    logic       from_rise;

    // Change codes only on this byte's load edge, between bursts, or when idle
    assign scanning = load[b] && counting;

    always_comb begin
      fresh_next = scan_fresh;
      held_next  = scan_held;
      dly_next   = scan_dly;
      ctle_next  = scan_ctle;
      if (state == START) fresh_next = 1'b1;
      else if (scanning && (phase == CTLE || phase == DESKEW)) begin
        fresh_next = 1'b0;
        if (scan_fresh) begin
          dly_next  = '0;
          ctle_next = '0;
          held_next = 1'b1;
        end else if (scan_held) held_next = 1'b0;
        else if (phase == DESKEW) begin
          dly_next  = scan_dly + 7'd1;
          held_next = 1'b1;
        end else if (scan_dly == LAST_TAP) begin
          dly_next  = '0;
          ctle_next = scan_ctle + 4'd1;
          held_next = 1'b1;
        end else dly_next = scan_dly + 7'(TAP_STEP);
      end
    end

    always_ff @(posedge clk) begin
      scan_fresh <= fresh_next;
      scan_held  <= held_next;
      scan_dly   <= dly_next;
      scan_ctle  <= ctle_next;
    end

    // Take the delay and CTLE codes from the scan or from the registers. The CTLE code returns
    // to the trained one as the deskew stage starts, long before its first burst, so that the
    // shelf has settled and no burst needs discarding.
    always_comb begin
      use_next = use_scan;
      if (scanning && phase == CTLE) use_next = 2'b11;
      else if (scanning && phase == DESKEW) use_next = 2'b10;
      else if (scanning || quiet) use_next = 2'b00;
      else if (state == START && phase == DESKEW) use_next[0] = 1'b0;
    end

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) use_scan <= 2'b00;
      else use_scan <= use_next;

    // Codes for arms raised on the falling edge change on that edge, from copies taken there.
    // The choice between the copies switches half a clock before the load, at an edge where
    // the falling copies take the rising ones.
    always_ff @(negedge clk or negedge reset_fall_n)
      if (!reset_fall_n) begin
        use_scan_fall <= 2'b00;
        from_rise     <= 1'b0;
      end else begin
        use_scan_fall <= use_scan;
        if (load[b]) from_rise <= load_rise[b];
      end

    always_ff @(negedge clk) scan_ctle_fall <= scan_ctle;

    // Drive the byte's CTLE code, the edge that loaded last choosing in the last multiplexer
    assign ctle_code[b] = from_rise ? (use_scan[0] ? scan_ctle : reg_ctle[b])
                          : (use_scan_fall[0] ? scan_ctle_fall : reg_ctle[b]);

    // Each DQ holds its delay code and skip in an output register for each edge, so that a code
    // leaves its register through one multiplexer, as arm leaves its own through one gate. Taken
    // from the scan and the registers through two multiplexers, the codes settled 1.55 ns behind
    // arm at the slow corner, longer than the gate's shortest timer there. The rising register
    // takes the scan's next code or the register code; the falling one copies it. The register
    // codes have no reset and load theirs while reset is held, and the output registers follow
    // them within two edges.
    for (genvar k = 0; k < 8; k++) begin : g_code
      logic [8:0] code_rise, code_fall;

      always_ff @(posedge clk)
        code_rise <= reset_n && use_next[1] ? {2'd1, dly_next} : {reg_skip[L+k], reg_dly[L+k]};

      always_ff @(negedge clk) code_fall <= code_rise;

      assign {skip[L+k], dly_code[L+k]} = from_rise ? code_rise : code_fall;
    end
  end

  // Store the deskew's codes a lane of both bytes each second clock
  assign write_dq    = state == STORE && store_second;
  assign write_lanes = store_lane;

endmodule
