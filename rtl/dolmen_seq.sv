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
  output logic [1:0][7:0]   trained_arm,
  output logic [1:0][3:0]   trained_ctle,
  output logic [15:0][6:0]  trained_dly,
  output logic [15:0][1:0]  trained_skip,
  output logic              running,
  output logic [5:0]        read_latency
);

  typedef enum logic [2:0] {IDLE, WAIT, START, ISSUE, DRAIN, FINISH} state_t;
  typedef enum logic [2:0] {SWEEP, CONFIRM, CTLE, DESKEW, CHECK, LATENCY} phase_t;

  localparam int SLOTS = CTLE_TAPS + 1;
  localparam logic [1:0] STAGE_GATE = 2'd1, STAGE_CTLE = 2'd2, STAGE_DESKEW = 2'd3;

  state_t      state;
  phase_t      phase;
  logic [1:0]  stage;
  logic [15:0] clocks, wait_clocks, reads, results, reads_wanted, limit;
  logic [2:0]  next_phase;
  logic [6:0]  gap, ahead;
  logic [3:0]  start_count;
  logic        counting, taking, phase_complete, out_of_time, stage_failed, scan_result;
  logic [1:0]  results_in, missed, found_gate, found_ctle;
  logic [15:0] found_deskew;
  logic        sweep_ok, confirm_ok, ctle_ok, deskew_ok;
  logic        train_wanted, recentre_wanted, check_wanted, flush_later;
  logic [4:0]  issue_slot;
  logic        seamless;
  logic [15:0] first_issue, latency_now;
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

  always_comb
    case (stage)
      STAGE_GATE:   limit = timeout_limit[0];
      STAGE_CTLE:   limit = timeout_limit[1];
      STAGE_DESKEW: limit = timeout_limit[2];
      default:      limit = 16'((READ_TCK + 7) / 8) * check_bursts
                            + 16'(START_CLOCKS + 4 * DRAIN_CLOCKS);
    endcase

  assign counting    = state == ISSUE || state == DRAIN;
  assign taking      = counting || state == FINISH;
  assign out_of_time = state != IDLE && state != FINISH && clocks >= limit;
  assign running     = state != IDLE;
  assign scan_result = result_valid && taking && results < reads_wanted;

  assign sweep_ok   = &found_gate;
  assign confirm_ok = !(|missed);
  assign ctle_ok    = &found_ctle;
  assign deskew_ok  = &found_deskew;

  always_comb
    case (phase)
      SWEEP:   phase_complete = &results_in;
      CONFIRM: phase_complete = &results_in && (results >= reads_wanted || !confirm_ok);
      default: phase_complete = results == reads_wanted;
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

  // Sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= CHECK;
      stage         <= 2'd0;
      clocks        <= '0;
      wait_clocks   <= '0;
      reads         <= '0;
      results       <= '0;
      start_count   <= '0;
      next_phase    <= '0;
      rd            <= 1'b0;
      rd_phase      <= '0;
      clear         <= 1'b0;
      flush         <= 1'b0;
      restart       <= 1'b0;
      free_run      <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      timeout       <= 1'b0;
      timeout_stage <= 2'd0;
      check_done    <= 1'b0;
      word_clocks   <= '0;
      write_arm     <= 1'b0;
      write_ctle    <= 1'b0;
      write_dq      <= 1'b0;
      train_wanted    <= 1'b0;
      recentre_wanted <= 1'b0;
      check_wanted    <= 1'b0;
      flush_later     <= 1'b0;
      issue_slot      <= '0;
      first_issue     <= '0;
      latency_seen    <= '0;
      latency_max     <= '0;
      read_latency    <= 6'd30;
    end else begin
      rd         <= 1'b0;
      clear      <= 1'b0;
      flush      <= 1'b0;
      restart    <= 1'b0;
      write_arm  <= 1'b0;
      write_ctle <= 1'b0;
      write_dq   <= 1'b0;
      clocks     <= (clocks == 16'hffff) ? clocks : clocks + 16'd1;
      if (result_valid && taking && results != 16'hffff) results <= results + 16'd1;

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

      // Time each read of the latency phase from its issue to its word
      if (word_valid && taking && phase == LATENCY && latency_seen != 2'd2) begin
        latency_seen <= latency_seen + 2'd1;
        if (latency_now[5:0] > latency_max || latency_now > 16'd63)
          latency_max <= (latency_now > 16'd63) ? 6'd63 : latency_now[5:0];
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
            start_count   <= '0;
            state         <= START;
          end else if (check_wanted && reads_idle && !flush_later) begin
            check_wanted <= 1'b0;
            stage       <= 2'd0;
            phase       <= CHECK;
            check_done  <= 1'b0;
            busy        <= 1'b1;
            clocks      <= '0;
            start_count <= '0;
            state       <= START;
          end
        end

        // Start the next phase once the last read's word has left
        WAIT:
          if (reads_idle) state <= START;

        // Clear the gates at a stage start, empty the FIFOs and restart the pattern. The first
        // read may follow at once: its words cannot reach the FIFOs within five word clocks.
        START: begin
          start_count <= start_count + 4'd1;
          reads       <= '0;
          results     <= '0;
          wait_clocks <= '0;
          issue_slot  <= '0;
          latency_seen <= '0;
          latency_max <= '0;
          next_phase  <= (phase == LATENCY) ? 3'd6 : 3'd0;
          free_run    <= phase == CHECK;
          if (start_count < 4'd2 && phase != CONFIRM && phase != CHECK && phase != LATENCY)
            clear <= 1'b1;
          if (start_count == 4'd0) begin
            flush   <= 1'b1;
            restart <= 1'b1;
          end
          if (start_count == 4'(START_CLOCKS - 1)) state <= ISSUE;
        end

        // Issue reads on the tCK, each at its phase within the word clock
        ISSUE:
          if (wait_clocks == 16'd0) begin
            rd          <= 1'b1;
            rd_phase    <= next_phase;
            reads       <= reads + 16'd1;
            issue_slot  <= (issue_slot == 5'(SLOTS - 1)) ? 5'd0 : issue_slot + 5'd1;
            if (reads == 16'd0) first_issue <= clocks;
            next_phase  <= ahead[2:0];
            wait_clocks <= 16'(ahead[6:3]) - 16'd1;
            if (reads + 16'd1 >= reads_wanted) state <= DRAIN;
          end else wait_clocks <= wait_clocks - 16'd1;

        DRAIN:
          if (phase_complete) begin
            state      <= FINISH;
            write_arm  <= phase == SWEEP && sweep_ok;
            write_ctle <= phase == CTLE && ctle_ok;
            write_dq   <= phase == DESKEW && deskew_ok;
            if (phase == LATENCY && latency_seen == 2'd2) read_latency <= latency_max;
          end

        // End a stage that found no passing setting as a time-out. Its scan has a fixed length,
        // and a closed route must still be reported.
        FINISH: begin
          start_count <= '0;
          state       <= IDLE;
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

  // Issue to word, as the port counts it from dfi_rddata_en to dfi_rddata_valid
  assign latency_now = clocks - first_issue - 16'(latency_seen);

  // Sweep arm steps in turn, one pair of reads per step
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) arm_delay <= '0;
    else if (state == START) arm_delay <= (phase == SWEEP) ? '0 : reg_arm;
    else if (state == ISSUE && phase == SWEEP && wait_clocks == 16'd0) arm_delay <= {2{reads[8:1]}};

  // Idle long enough that no burst can be in flight
  logic [7:0] idle_count;
  logic       quiet;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) idle_count <= '0;
    else if (state != IDLE || rd || bus_active || |open_sync) idle_count <= '0;
    else if (idle_count != 8'hff) idle_count <= idle_count + 8'd1;

  assign quiet = idle_count >= 8'd48;

  // CTLE scan position of each result
  logic [3:0] result_code;
  logic [4:0] result_slot;
  logic       ctle_take, ctle_last;
  logic [6:0] result_delay;
  logic       result_second;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result_code   <= '0;
      result_slot   <= '0;
      result_delay  <= '0;
      result_second <= 1'b0;
    end else if (state == START) begin
      result_code   <= '0;
      result_slot   <= '0;
      result_delay  <= '0;
      result_second <= 1'b0;
    end else if (scan_result) begin
      result_slot <= (result_slot == 5'(SLOTS - 1)) ? 5'd0 : result_slot + 5'd1;
      if (result_slot == 5'(SLOTS - 1)) result_code <= result_code + 4'd1;
      result_second <= ~result_second;
      if (result_second) result_delay <= result_delay + 7'd1;
    end

  // Skip the first burst after each CTLE code change while the shelf settles
  assign ctle_take = scan_result && phase == CTLE && result_slot != 5'd0;
  assign ctle_last = result_slot == 5'(SLOTS - 1);

  // Track each DQ's eye as its longest passing run at one shift
  logic [15:0][4:0] ctle_best_next;

  for (genvar i = 0; i < 16; i++) begin : g_dq
    logic [2:0][4:0] ctle_run;
    logic [4:0]      ctle_best;
    logic [2:0][4:0] ctle_run_next;
    logic [2:0]      first;
    logic [2:0][7:0] deskew_run;
    logic [2:0][7:0] deskew_run_next;
    logic [7:0]      deskew_length;
    logic [6:0]      deskew_end;
    logic [1:0]      deskew_shift;
    logic [2:0]      pass;

    assign pass = result_pass[i];

    for (genvar s = 0; s < 3; s++) begin : g_shift
      assign ctle_run_next[s]   = pass[s] ? ctle_run[s] + 5'd1 : 5'd0;
      assign deskew_run_next[s] = (first[s] && pass[s]) ? deskew_run[s] + 8'd1 : 8'd0;
    end

    always_comb begin
      ctle_best_next[i] = ctle_best;
      if (ctle_run_next[0] > ctle_best_next[i]) ctle_best_next[i] = ctle_run_next[0];
      if (ctle_run_next[1] > ctle_best_next[i]) ctle_best_next[i] = ctle_run_next[1];
      if (ctle_run_next[2] > ctle_best_next[i]) ctle_best_next[i] = ctle_run_next[2];
    end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        ctle_run  <= '0;
        ctle_best <= '0;
      end else if (state == START || (ctle_take && ctle_last)) begin
        ctle_run  <= '0;
        ctle_best <= '0;
      end else if (ctle_take) begin
        ctle_run  <= ctle_run_next;
        ctle_best <= ctle_best_next[i];
      end

    // Keep the longest run of codes where both bursts passed
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        first         <= '0;
        deskew_run    <= '0;
        deskew_length <= '0;
        deskew_end    <= '0;
        deskew_shift  <= '0;
      end else if (state == START) begin
        first         <= '0;
        deskew_run    <= '0;
        deskew_length <= '0;
        deskew_end    <= '0;
        deskew_shift  <= '0;
      end else if (scan_result && phase == DESKEW) begin
        if (!result_second) first <= pass;
        else begin
          deskew_run <= deskew_run_next;
          if (deskew_run_next[0] > deskew_length && deskew_run_next[0] >= deskew_run_next[1]
              && deskew_run_next[0] >= deskew_run_next[2]) begin
            deskew_length <= deskew_run_next[0];
            deskew_end    <= result_delay;
            deskew_shift  <= 2'd0;
          end else if (deskew_run_next[1] > deskew_length
                       && deskew_run_next[1] >= deskew_run_next[2]) begin
            deskew_length <= deskew_run_next[1];
            deskew_end    <= result_delay;
            deskew_shift  <= 2'd1;
          end else if (deskew_run_next[2] > deskew_length) begin
            deskew_length <= deskew_run_next[2];
            deskew_end    <= result_delay;
            deskew_shift  <= 2'd2;
          end
        end
      end

    // Centre the eye. The scan runs at slip 1, so the passing shift's index is the skip count.
    assign found_deskew[i] = deskew_length != 8'd0;
    assign trained_dly[i]  = deskew_end - 7'((deskew_length - 8'd1) >> 1);
    assign trained_skip[i] = deskew_shift;
  end

  // Gate results, CTLE choice and codes per byte
  for (genvar b = 0; b < 2; b++) begin : g_byte
    logic [15:0]            gate_count;
    logic [SWEEP_STEPS-1:0] sweep_pass;
    logic                   pair_open;
    logic [8:0]             pick;
    logic [4:0]             worst, worst_best;
    logic [7:0]             total, total_best;
    logic [3:0]             choice;
    logic [3:0]             load_code;
    logic [4:0]             load_slot;
    logic [7:0]             load_index;
    logic                   scanning;
    logic                   missed_read;

    // Gate results arrive in read order
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        gate_count  <= '0;
        sweep_pass  <= '0;
        pair_open   <= 1'b0;
        missed_read <= 1'b0;
      end else if (state == START) begin
        gate_count  <= '0;
        if (phase == SWEEP) sweep_pass <= '0;
        pair_open   <= 1'b0;
        missed_read <= 1'b0;
      end else if (gate_valid[b] && taking) begin
        gate_count <= gate_count + 16'd1;
        if (phase == SWEEP && gate_count < 16'(2 * SWEEP_STEPS)) begin
          if (!gate_count[0]) pair_open <= gate_open[b];
          else if (pair_open && gate_open[b])
            sweep_pass <= sweep_pass | (SWEEP_STEPS'(1) << gate_count[4:1]);
        end
        if (phase == CONFIRM && !gate_open[b]) missed_read <= 1'b1;
      end

    assign missed[b]      = missed_read;
    assign results_in[b]  = gate_count == reads_wanted;
    assign pick           = pick_step(sweep_pass);
    assign found_gate[b]  = pick[8];
    assign trained_arm[b] = pick[7:0];

    // Widest worst-bit eye over the CTLE codes, ties to the widest eyes in sum
    always_comb begin
      worst = 5'd31;
      total = '0;
      for (int k = 0; k < 8; k++) begin
        if (ctle_best_next[8 * b + k] < worst) worst = ctle_best_next[8 * b + k];
        total = total + 8'(ctle_best_next[8 * b + k]);
      end
    end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        worst_best <= '0;
        total_best <= '0;
        choice     <= '0;
      end else if (state == START) begin
        worst_best <= '0;
        total_best <= '0;
        choice     <= '0;
      end else if (ctle_take && ctle_last && worst != 5'd0
                   && (worst > worst_best || (worst == worst_best && total > total_best))) begin
        worst_best <= worst;
        total_best <= total;
        choice     <= result_code;
      end

    assign found_ctle[b]   = worst_best != 5'd0;
    assign trained_ctle[b] = choice;

    // Codes change only on this byte's load edge, between bursts, or when idle
    assign scanning = load[b] && counting;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        load_code  <= '0;
        load_slot  <= '0;
        load_index <= '0;
      end else if (state == START) begin
        load_code  <= '0;
        load_slot  <= '0;
        load_index <= '0;
      end else if (scanning) begin
        load_index <= load_index + 8'd1;
        load_slot  <= (load_slot == 5'(SLOTS - 1)) ? 5'd0 : load_slot + 5'd1;
        if (load_slot == 5'(SLOTS - 1)) load_code <= load_code + 4'd1;
      end

    logic [3:0]      ctle_rise, ctle_fall;
    logic            from_rise;
    logic [7:0][6:0] dly_rise, dly_fall;
    logic [7:0][1:0] skip_rise, skip_fall;

    // Set the trained CTLE code as the deskew stage starts, long before its first burst, so
    // that the shelf has settled and no burst needs discarding.
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) ctle_rise <= 4'd8;
      else if (scanning && phase == CTLE) ctle_rise <= load_code;
      else if (scanning || quiet || (state == START && phase == DESKEW)) ctle_rise <= reg_ctle[b];

    for (genvar k = 0; k < 8; k++) begin : g_code
      localparam int I = 8 * b + k;

      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          dly_rise[k]  <= '0;
          skip_rise[k] <= 2'd1;
        end else if (scanning && phase == CTLE) begin
          dly_rise[k]  <= (load_slot == 5'd0) ? 7'd0 : {load_slot[3:0] - 4'd1, 3'd0};
          skip_rise[k] <= 2'd1;
        end else if (scanning && phase == DESKEW) begin
          dly_rise[k]  <= load_index[7:1];
          skip_rise[k] <= 2'd1;
        end else if (scanning || quiet) begin
          dly_rise[k]  <= reg_dly[I];
          skip_rise[k] <= reg_skip[I];
        end

      assign dly_code[I] = from_rise ? dly_rise[k] : dly_fall[k];
      assign skip[I]     = from_rise ? skip_rise[k] : skip_fall[k];
    end

    // Codes for arms on the rising edge leave half a word clock later, still ahead of arm.
    // Switch copies half a clock before the load, while both still hold the same codes.
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) begin
        ctle_fall <= 4'd8;
        dly_fall  <= '0;
        skip_fall <= {8{2'd1}};
        from_rise <= 1'b0;
      end else begin
        ctle_fall <= ctle_rise;
        dly_fall  <= dly_rise;
        skip_fall <= skip_rise;
        if (load[b]) from_rise <= load_rise[b];
      end

    assign ctle_code[b] = from_rise ? ctle_rise : ctle_fall;
  end

endmodule
