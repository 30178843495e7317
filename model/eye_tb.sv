// Eye run on the model

`timescale 1ps/1fs

module eye_tb;
  import dolmen_params::*;

  localparam int MAX_READS = 64;
  localparam int WATCHED = 0;

  logic              clk = 1'b0;
  logic              rd = 1'b0;
  logic [15:0]       rd_word = '0;
  logic [2:0]        rd_phase = '0;
  logic [1:0]        arm = '0;
  logic [1:0]        clr = 2'b11;
  logic [1:0][3:0]   ctle_code;
  logic [15:0][6:0]  dly_code;
  logic [15:0][1:0]  skip;
  logic [3:0]        term_code;
  logic              pd = 1'b0;
  logic [1:0]        open;
  logic [15:0][7:0]  d;
  logic [15:0]       half, wclk;

  dolmen_model model (
    .clk, .rd, .rd_word, .rd_phase(rd_phase), .arm, .clr, .ctle_code, .dly_code, .skip, .term_code, .pd, .open, .d,
    .half, .wclk
  );

  // Reads of the lane's schedule: data start, arm rise and fall, and the sixteen bits
  real data_start [MAX_READS], arm_rise [MAX_READS], arm_fall [MAX_READS];
  logic [15:0] words [MAX_READS];
  int reads, wave_file, edge_file;
  real stop_ps, moved_at;

  task automatic load_reads(input string path);
    int file = $fopen(path, "r");
    string bits;
    if (file == 0) $fatal(1, "eye: cannot open %s", path);
    reads = 0;
    while (reads < MAX_READS && $fscanf(file, "%f %f %f %s", data_start[reads], arm_rise[reads],
                                        arm_fall[reads], bits) == 4) begin
      if (bits.len() != BURST_LENGTH) $fatal(1, "eye: read %0d has %0d bits", reads, bits.len());
      for (int k = 0; k < BURST_LENGTH; k++) words[reads][k] = (bits[k] == "1");
      reads++;
    end
    $fclose(file);
  endtask

  // Record the watched DQ's slicer input and its sampling clocks
  always @(posedge model.tick or negedge model.tick)
    $fwrite(wave_file, "%0.3f %0.6e\n", $realtime, model.slicer_in[WATCHED]);
  always @(model.ck[WATCHED]) $fwrite(edge_file, "%0.3f 0 %0d\n", $realtime, model.ck[WATCHED]);
  always @(model.ckb[WATCHED]) $fwrite(edge_file, "%0.3f 1 %0d\n", $realtime, model.ckb[WATCHED]);

  initial begin
    string path;
    int count, ctle, delay, skip_count;
    if (!$value$plusargs("reads=%s", path)) $fatal(1, "eye: no +reads file");
    if (!$value$plusargs("ctle=%d", ctle)) $fatal(1, "eye: no +ctle code");
    if (!$value$plusargs("dly=%d", delay)) $fatal(1, "eye: no +dly code");
    if (!$value$plusargs("skip=%d", skip_count)) $fatal(1, "eye: no +skip count");
    if (!$value$plusargs("stop=%f", stop_ps)) $fatal(1, "eye: no +stop time");
    load_reads(path);
    if ($value$plusargs("count=%d", count) && count != reads)
      $fatal(1, "eye: %0d reads in the file, %0d expected", reads, count);
    ctle_code = {2{4'(ctle)}};
    dly_code = {16{7'(delay)}};
    skip = {16{2'(skip_count)}};
    term_code = 4'(TERM_CODE);
    wave_file = $fopen("eye_wave.txt", "w");
    edge_file = $fopen("eye_edges.txt", "w");
    #1000 clr = 2'b00;

    // Issue each read one read latency before its data, with arm from the schedule
    for (int r = 0; r < reads; r++) begin
      fork
        automatic int index = r;
        begin
          #(data_start[index] - READ_LATENCY_PS - 100.0 - $realtime);
          rd = 1'b1;
          rd_word = words[index];
          #100 clk = 1'b1;
          #100 clk = 1'b0;
          rd = 1'b0;
        end
        begin
          #(arm_rise[index] - $realtime) arm = 2'b11;
          #(arm_fall[index] - $realtime) arm = 2'b00;
        end
      join_none
    end
    // Move every delay code at a given time, to show the model refusing it inside a burst
    if ($value$plusargs("move_codes_at=%f", moved_at)) begin
      fork
        begin
          #(moved_at - $realtime) dly_code = {16{7'(delay + 1)}};
        end
      join_none
    end
    #(stop_ps - $realtime);
    $fclose(wave_file);
    $fclose(edge_file);
    $display("eye_reads = %0d", reads);
    $finish;
  end

endmodule
