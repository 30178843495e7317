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
  output logic [2:0]        write_lane,
  output logic [1:0][7:0]   trained_arm,
  output logic [1:0][3:0]   trained_ctle,
  output logic [1:0][6:0]   trained_dly,
  output logic [1:0][1:0]   trained_skip,
  output logic              running,
  output logic              quiet,
  output logic [5:0]        read_latency
);

  typedef enum logic [2:0] {IDLE, WAIT, START, ISSUE, DRAIN, STORE, FINISH} state_t;
  typedef enum logic [2:0] {SWEEP, CONFIRM, CTLE, DESKEW, CHECK, LATENCY} phase_t;

  localparam int SLOTS = CTLE_TAPS + 1;
  localparam int TAP_STEP = DELAY_CODES / CTLE_TAPS;
  localparam logic [6:0] LAST_TAP = 7'((CTLE_TAPS - 1) * TAP_STEP);
  localparam logic [1:0] STAGE_GATE = 2'd1, STAGE_CTLE = 2'd2, STAGE_DESKEW = 2'd3;

  // Reset release for this module
  logic reset_n, reset_fall_n;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n(reset_fall_n)
  );

  state_t      state;
  phase_t      phase;
  logic [1:0]  stage;
  logic [15:0] clocks, limit, limit_next, reads, reads_wanted;
  logic [2:0]  next_phase;
  logic [6:0]  gap, ahead;
  logic [3:0]  wait_clocks;
  logic [1:0]  start_count;
  logic [5:0]  outstanding;
  logic        lost;
  logic        issuing, counting, taking, phase_complete, out_of_time, stage_failed;
  logic        scan_result, judging;
  logic [1:0]  results_in, missed, found_gate, found_ctle;
  logic [15:0] found_deskew;
  logic        sweep_ok, confirm_ok, ctle_ok, deskew_ok;
  logic        train_wanted, recentre_wanted, check_wanted, flush_later;
  logic [4:0]  issue_slot;
  logic [3:0]  sweep_step;
  logic        seamless;
  logic [6:0]  latency_clocks, latency_now;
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
  assign counting    = state == ISSUE || state == DRAIN;
  assign taking      = counting || state == FINISH;
  assign out_of_time = state != IDLE && state != STORE && state != FINISH && clocks >= limit;
  assign running     = state != IDLE;
  assign scan_result = result_valid && taking && outstanding != 6'd0;

  assign sweep_ok   = &found_gate;
  assign confirm_ok = !(|missed);
  assign ctle_ok    = &found_ctle;
  assign deskew_ok  = &found_deskew;

  always_comb
    case (phase)
      SWEEP:   phase_complete = &results_in;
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

  // Choose the middle of the first opening run, rounded late. A later run is false, because an
  // arm that rises after the preamble has begun opens the gate on the postamble's low.
  function automatic logic [8:0] pick_step(input logic [SWEEP_STEPS-1:0] pass);
    int first, last;
    first = -1;
    last = -1;
    for (int k = 0; k < SWEEP_STEPS; k++)
      if (pass[k] && (first < 0 || last == k - 1)) begin
        if (first < 0) first = k;
        last = k;
      end
    return {first >= 0, 8'(last - (last - first) / 2)};
  endfunction

  // Time-out limit of the stage being entered
  function automatic logic [15:0] stage_limit(input logic [1:0] entered);
    case (entered)
      STAGE_GATE:   return timeout_limit[0];
      STAGE_CTLE:   return timeout_limit[1];
      STAGE_DESKEW: return timeout_limit[2];
      default:      return 16'((READ_TCK + 7) / 8) * check_bursts
                           + 16'(START_CLOCKS + 4 * DRAIN_CLOCKS);
    endcase
  endfunction

  always_comb
    if (state == IDLE)
      limit_next = stage_limit(train_wanted ? STAGE_GATE
                               : recentre_wanted ? STAGE_DESKEW : 2'd0);
    else limit_next = stage_limit(phase == CONFIRM ? STAGE_CTLE : STAGE_DESKEW);

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      phase           <= CHECK;
      stage           <= 2'd0;
      clocks          <= '0;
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
      word_clocks     <= '0;
      write_arm       <= 1'b0;
      write_ctle      <= 1'b0;
      write_dq        <= 1'b0;
      train_wanted    <= 1'b0;
      recentre_wanted <= 1'b0;
      check_wanted    <= 1'b0;
      flush_later     <= 1'b0;
      read_latency    <= 6'd30;
    end else begin
      rd         <= 1'b0;
      clear      <= 1'b0;
      flush      <= 1'b0;
      restart    <= 1'b0;
      write_arm  <= 1'b0;
      write_ctle <= 1'b0;
      write_dq   <= 1'b0;
      if (clocks != 16'hffff) clocks <= clocks + 16'd1;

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
          if ((train_wanted || recentre_wanted) && reads_idle && !flush_later) begin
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
            if (train_wanted) word_clocks <= '0;
            else word_clocks[2] <= '0;
            busy          <= 1'b1;
            clocks        <= '0;
            state         <= START;
          end else if (check_wanted && reads_idle && !flush_later) begin
            check_wanted <= 1'b0;
            stage        <= 2'd0;
            phase        <= CHECK;
            check_done   <= 1'b0;
            busy         <= 1'b1;
            clocks       <= '0;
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
            if (reads + 16'd1 >= reads_wanted) state <= DRAIN;
          end

        // Judge the last results, then store each DQ's trained codes, a lane of both bytes
        // a clock
        DRAIN:
          if (phase_complete) begin
            write_arm  <= phase == SWEEP && sweep_ok;
            write_ctle <= phase == CTLE && ctle_ok;
            if (phase == LATENCY && latency_seen == 2'd2) read_latency <= latency_max;
            if (phase == DESKEW && deskew_ok) begin
              write_dq <= 1'b1;
              state    <= STORE;
            end else state <= FINISH;
          end

        STORE:
          if (write_lane == 3'd7) state <= FINISH;
          else write_dq <= 1'b1;

        // End a stage that found no passing setting as a time-out. Its scan has a fixed length,
        // and a closed route must still be reported.
        FINISH: begin
          state <= IDLE;
          if (stage_failed) begin
            timeout       <= 1'b1;
            timeout_stage <= stage;
            clear         <= 1'b1;
            flush         <= 1'b1;
            flush_later   <= 1'b1;
          end
          if (phase == CHECK) check_done <= 1'b1;
          if (phase == LATENCY && !stage_failed) done <= 1'b1;
          if (phase != CHECK && ((phase != SWEEP && phase != DESKEW) || stage_failed))
            case (stage)
              STAGE_GATE: word_clocks[0] <= clocks;
              STAGE_CTLE: word_clocks[1] <= clocks;
              default:    word_clocks[2] <= clocks;
            endcase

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
                stage  <= STAGE_CTLE;
                phase  <= CTLE;
                clocks <= '0;
                state  <= WAIT;
              end
              CTLE: begin
                stage  <= STAGE_DESKEW;
                phase  <= DESKEW;
                clocks <= '0;
                state  <= WAIT;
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
          case (stage)
            STAGE_GATE: word_clocks[0] <= clocks;
            STAGE_CTLE: word_clocks[1] <= clocks;
            default:    word_clocks[2] <= clocks;
          endcase
        end else check_done <= 1'b1;
      end
    end

  // Register the time-out limit wherever the stage clock restarts, so that the time-out compares
  // the count against a register
  always_ff @(posedge clk)
    if ((state == IDLE) || (state == FINISH && (phase == CONFIRM || phase == CTLE)))
      limit <= limit_next;

  // Count the clocks of a start, the wait between reads and the store's lanes
  always_ff @(posedge clk) begin
    if (state == START) start_count <= start_count + 2'd1;
    else start_count <= '0;

    if (state == START) wait_clocks <= '0;
    else if (issuing) wait_clocks <= 4'(ahead[6:3] - 7'd1);
    else if (wait_clocks != 4'd0) wait_clocks <= wait_clocks - 4'd1;

    if (state != STORE) write_lane <= '0;
    else write_lane <= write_lane + 3'd1;
  end

  // Reads issued, and reads whose checker result is still due. More than 63 due means results
  // were lost, and the phase then ends only by its time-out.
  always_ff @(posedge clk)
    if (state == START) begin
      reads       <= '0;
      issue_slot  <= '0;
      next_phase  <= (phase == LATENCY) ? 3'd6 : 3'd0;
      outstanding <= '0;
      lost        <= 1'b0;
    end else begin
      if (issuing) begin
        rd_phase   <= next_phase;
        reads      <= reads + 16'd1;
        issue_slot <= (issue_slot == 5'(SLOTS - 1)) ? 5'd0 : issue_slot + 5'd1;
        sweep_step <= reads[4:1];
        next_phase <= ahead[2:0];
      end
      if (issuing && !scan_result) begin
        if (outstanding == 6'd63) lost <= 1'b1;
        else outstanding <= outstanding + 6'd1;
      end else if (scan_result && !issuing) outstanding <= outstanding - 6'd1;
    end

  // Space reads 22 tCK apart. The sweep sends each arm step a pair, at tCK 0 and 6, because
  // reads at the minimum gap arrive at both halves of the arm's grid. Two reads at the same
  // codes go as a seamless pair, 8 tCK apart: a CTLE code's discarded burst with its first tap,
  // each deskew code's two bursts, and the latency phase's two.
  assign seamless = (phase == CTLE && issue_slot == 5'd0) || (phase == DESKEW && !reads[0])
                    || (phase == LATENCY && reads == 16'd0);
  assign gap      = seamless ? 7'd8
                    : (phase == SWEEP && reads[0]) ? 7'(8 * SWEEP_SPACING - READ_TCK)
                    : 7'(READ_TCK);
  assign ahead    = gap + 7'(next_phase);

  // Time each read of the latency phase from its issue to its word, as the port counts it from
  // dfi_rddata_en to dfi_rddata_valid
  always_ff @(posedge clk) begin
    if (issuing && reads == 16'd0) latency_clocks <= 7'd1;
    else if (latency_clocks != 7'd127) latency_clocks <= latency_clocks + 7'd1;

    if (state == START) begin
      latency_seen <= '0;
      latency_max  <= '0;
    end else if (word_valid && taking && phase == LATENCY && latency_seen != 2'd2) begin
      latency_seen <= latency_seen + 2'd1;
      if (latency_now > 7'd63) latency_max <= 6'd63;
      else if (latency_now[5:0] > latency_max) latency_max <= latency_now[5:0];
    end
  end

  assign latency_now = latency_clocks - 7'(latency_seen);

  // Sweep arm steps in turn, one pair of reads per step
  assign arm_delay = (running && phase == SWEEP) ? {2{8'(sweep_step)}} : reg_arm;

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
  logic       judge, judge_fresh, tally, tally_ready;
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

  // Judge each run a clock after it is counted, and tally a CTLE code once its last tap is
  // judged
  logic judge_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      judge       <= 1'b0;
      tally       <= 1'b0;
      tally_ready <= 1'b0;
    end else begin
      judge       <= run_step;
      tally       <= judge && judge_last;
      tally_ready <= tally;
    end

  always_ff @(posedge clk) begin
    judge_fresh <= fresh_run;
    judge_last  <= tap_last;
    if (run_step && tap_last) tally_code <= result_step[3:0];
  end

  assign judging = judge || tally || tally_ready;

  // Track each DQ's longest passing run at one shift. No two shifts of a PRBS7 word can match
  // at once, because no 15 bits of the sequence are equal and none alternate for 16, so one run
  // with its shift stands for all three.
  logic [15:0][6:0] best, best_end;
  logic [15:0][1:0] best_hit;

  for (genvar i = 0; i < 16; i++) begin : g_dq
    logic [2:0] pass;
    logic [1:0] hit, first, run_hit;
    logic [6:0] run;
    logic       passed;

    assign pass   = result_pass[i];
    assign hit    = pass[0] ? 2'd1 : pass[1] ? 2'd2 : pass[2] ? 2'd3 : 2'd0;
    assign passed = hit != 2'd0 && (phase == CTLE || first == hit);

    always_ff @(posedge clk) begin
      if (first_take) first <= hit;

      if (run_step) begin
        run_hit <= hit;
        if (!passed) run <= '0;
        else if (fresh_run || hit != run_hit) run <= 7'd1;
        else if (run != 7'd127) run <= run + 7'd1;
      end

      if (judge && (judge_fresh || run > best[i])) begin
        best[i]     <= run;
        best_end[i] <= result_step[7:1];
        best_hit[i] <= run_hit;
      end
    end

    assign found_deskew[i] = best[i] != 7'd0;
  end

  // Gate results, CTLE choice and codes per byte
  for (genvar b = 0; b < 2; b++) begin : g_byte
    logic [4:0]             gate_count;
    logic [SWEEP_STEPS-1:0] sweep_pass;
    logic                   pair_open;
    logic [8:0]             pick;
    logic                   missed_read;

    // Gate results arrive in read order
    always_ff @(posedge clk)
      if (state == START) begin
        gate_count  <= '0;
        missed_read <= 1'b0;
      end else if (gate_valid[b] && taking) begin
        gate_count <= gate_count + 5'd1;
        if (phase == SWEEP && gate_count < 5'(2 * SWEEP_STEPS)) begin
          if (!gate_count[0]) pair_open <= gate_open[b];
          else sweep_pass[gate_count[4:1]] <= pair_open && gate_open[b];
        end
        if (phase == CONFIRM && !gate_open[b]) missed_read <= 1'b1;
      end

    assign missed[b]      = missed_read;
    assign results_in[b]  = gate_count == 5'(reads_wanted);
    assign pick           = pick_step(sweep_pass);
    assign found_gate[b]  = pick[8];
    assign trained_arm[b] = pick[7:0];

    // Widest worst-bit eye over the CTLE codes, ties to the widest eyes in sum. The byte's
    // eight best runs are reduced by balanced trees in one clock and compared in the next.
    logic [1:0][4:0] worst_pair;
    logic [1:0][6:0] total_pair;
    logic [4:0]      worst, worst_best;
    logic [7:0]      total, total_best;
    logic [3:0]      choice;

    for (genvar h = 0; h < 2; h++) begin : g_half
      logic [4:0] low_a, low_b;
      localparam int F = 8 * b + 4 * h;

      assign low_a         = (best[F][4:0] < best[F+1][4:0]) ? best[F][4:0] : best[F+1][4:0];
      assign low_b         = (best[F+2][4:0] < best[F+3][4:0]) ? best[F+2][4:0] : best[F+3][4:0];
      assign worst_pair[h] = (low_a < low_b) ? low_a : low_b;
      assign total_pair[h] = (7'(best[F][4:0]) + 7'(best[F+1][4:0]))
                             + (7'(best[F+2][4:0]) + 7'(best[F+3][4:0]));
    end

    always_ff @(posedge clk)
      if (tally) begin
        worst <= (worst_pair[0] < worst_pair[1]) ? worst_pair[0] : worst_pair[1];
        total <= 8'(total_pair[0]) + 8'(total_pair[1]);
      end

    always_ff @(posedge clk)
      if (tally_ready && (tally_code == 4'd0 || (worst != 5'd0 && (worst > worst_best
                          || (worst == worst_best && total > total_best))))) begin
        worst_best <= worst;
        total_best <= total;
        choice     <= tally_code;
      end

    assign found_ctle[b]   = worst_best != 5'd0;
    assign trained_ctle[b] = choice;

    // Centre each DQ of the lane being stored on its eye. The scan runs at slip 1, so the
    // passing shift's index is the skip count.
    localparam int L = 8 * b;
    logic [6:0] lane_best, lane_end;
    logic [1:0] lane_hit;

    assign lane_best       = best[L + 32'(write_lane)];
    assign lane_end        = best_end[L + 32'(write_lane)];
    assign lane_hit        = best_hit[L + 32'(write_lane)];
    assign trained_dly[b]  = lane_end - 7'((8'(lane_best) + 8'd1) >> 1);
    assign trained_skip[b] = lane_hit - 2'd1;

    // Step this byte's scan codes at each of its load edges. In the CTLE stage a code's first
    // load carries its discarded burst and the next its first tap at the same delay, and in the
    // deskew stage each delay takes two loads.
    logic       scanning, scan_fresh, scan_held;
    logic [6:0] scan_dly, scan_dly_fall;
    logic [3:0] scan_ctle, scan_ctle_fall;
    logic [1:0] use_scan, use_scan_fall;
    logic       from_rise;

    assign scanning = load[b] && counting;

    always_ff @(posedge clk)
      if (state == START) scan_fresh <= 1'b1;
      else if (scanning && (phase == CTLE || phase == DESKEW)) begin
        scan_fresh <= 1'b0;
        if (scan_fresh) begin
          scan_dly  <= '0;
          scan_ctle <= '0;
          scan_held <= 1'b1;
        end else if (scan_held) scan_held <= 1'b0;
        else if (phase == DESKEW) begin
          scan_dly  <= scan_dly + 7'd1;
          scan_held <= 1'b1;
        end else if (scan_dly == LAST_TAP) begin
          scan_dly  <= '0;
          scan_ctle <= scan_ctle + 4'd1;
          scan_held <= 1'b1;
        end else scan_dly <= scan_dly + 7'(TAP_STEP);
      end

    // Take the delay and CTLE codes from the scan or from the registers. The CTLE code returns
    // to the trained one as the deskew stage starts, long before its first burst, so that the
    // shelf has settled and no burst needs discarding.
    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) use_scan <= 2'b00;
      else if (scanning && phase == CTLE) use_scan <= 2'b11;
      else if (scanning && phase == DESKEW) use_scan <= 2'b10;
      else if (scanning || quiet) use_scan <= 2'b00;
      else if (state == START && phase == DESKEW) use_scan[0] <= 1'b0;

    // Codes for arms on the falling edge change half a word clock later, still ahead of arm.
    // Switch copies half a clock before the load, while both still hold the same codes.
    always_ff @(negedge clk or negedge reset_fall_n)
      if (!reset_fall_n) begin
        use_scan_fall <= 2'b00;
        from_rise     <= 1'b0;
      end else begin
        use_scan_fall <= use_scan;
        if (load[b]) from_rise <= load_rise[b];
      end

    always_ff @(negedge clk) begin
      scan_dly_fall  <= scan_dly;
      scan_ctle_fall <= scan_ctle;
    end

    // Drive the byte's codes
    logic       dly_from_scan;
    logic [6:0] byte_dly;

    assign dly_from_scan = from_rise ? use_scan[1] : use_scan_fall[1];
    assign byte_dly      = from_rise ? scan_dly : scan_dly_fall;
    assign ctle_code[b]  = !(from_rise ? use_scan[0] : use_scan_fall[0]) ? reg_ctle[b]
                           : from_rise ? scan_ctle : scan_ctle_fall;

    for (genvar k = 0; k < 8; k++) begin : g_code
      assign dly_code[L+k] = dly_from_scan ? byte_dly : reg_dly[L+k];
      assign skip[L+k]     = dly_from_scan ? 2'd1 : reg_skip[L+k];
    end
  end

endmodule
