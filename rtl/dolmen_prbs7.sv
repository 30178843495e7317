// PRBS7 generator and checker

module dolmen_prbs7 #(
  parameter int LANES = 16,
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   restart,
  input  logic                   advance,
  output logic [15:0]            word,
  input  logic                   rx_valid,
  input  logic [LANES-1:0][15:0] rx_word,
  input  logic                   free_run,
  output logic                   aligned_valid,
  output logic [LANES-1:0][2:0]  aligned_pass,
  output logic [LANES-1:0][15:0] errors,
  output logic [15:0]            bits_checked
);

  // Bit k of a word is the k-th UI, with b[n] = b[n-7] ^ b[n-6]. Each pattern is kept as the
  // first seven bits of its word, which set the rest, and steps sixteen bits a word.
  function automatic logic [22:0] stream_of(input logic [6:0] state);
    logic [22:0] bits;
    bits[6:0] = state;
    for (int n = 7; n < 23; n++) bits[n] = bits[n-7] ^ bits[n-6];
    return bits;
  endfunction

  logic        reset_n;
  logic [6:0]  word_state, expected_state;
  logic [22:0] word_stream, expected_stream;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n()
  );

  assign word_stream     = stream_of(word_state);
  assign expected_stream = stream_of(expected_state);
  assign word            = word_stream[15:0];

  // Step the generator per read and the checker's copy per received word
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      word_state     <= SEED;
      expected_state <= SEED;
    end else begin
      if (restart) word_state <= SEED;
      else if (advance) word_state <= word_stream[22:16];

      if (restart) expected_state <= SEED;
      else if (rx_valid) expected_state <= expected_stream[22:16];
    end

  // Flag the bits that break the recurrence, each predicted from the seven received before it
  logic primed, counted;
  logic [LANES-1:0][15:0] wrong;

  for (genvar i = 0; i < LANES; i++) begin : g_flags
    logic [22:0] stream;
    logic [6:0]  history;

    assign stream = {rx_word[i], history};

    always_ff @(posedge clk)
      if (rx_valid) history <= rx_word[i][15:9];

    for (genvar n = 7; n < 23; n++) begin : g_bit
      assign wrong[i][n-7] = stream[n] ^ stream[n-7] ^ stream[n-6];
    end
  end

  // Compare bits 1 to 14 with the expected word shifted by -1, 0 and +1 UI. Bits 0 and 15 are
  // left out because at a wrong slip they are sampled from the preamble or the postamble.
  // Bits 1 to 7 are matched and bits 8 to 14 must follow the recurrence, which equals matching
  // all fourteen because the expected word follows it too, with a third of the compares.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) aligned_valid <= 1'b0;
    else aligned_valid <= rx_valid & ~restart;

  for (genvar i = 0; i < LANES; i++) begin : g_aligned
    logic [7:1] head;
    logic       follows;

    assign head    = rx_word[i][7:1];
    assign follows = ~|wrong[i][14:8];

    always_ff @(posedge clk)
      aligned_pass[i] <= {3{follows}} & {head == expected_stream[6:0],
                                         head == expected_stream[7:1],
                                         head == expected_stream[8:2]};
  end

  // Count the words of the free-running check after its first. The first word checks nine
  // bits and each later one sixteen, so the bit count's low four bits stay at nine until the
  // word count stops at its top, where the bit count shows 0xffff.
  logic [11:0] later_words;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      primed      <= 1'b0;
      counted     <= 1'b0;
      later_words <= '0;
    end else begin
      counted <= rx_valid && free_run && !restart;
      if (restart) begin
        primed      <= 1'b0;
        later_words <= '0;
      end else if (rx_valid && free_run) begin
        primed <= 1'b1;
        if (primed && !(&later_words)) later_words <= later_words + 12'd1;
      end
    end

  assign bits_checked = !primed ? 16'd0 : {later_words, (&later_words) ? 4'hf : 4'h9};

  // Count each word's errors in two parts, each a tree of full adders, and add both to the
  // total a clock later. The first part holds the seven bits predicted from the last word and
  // is left out until a word has been received. The total's upper bits take the carry of its
  // lower five as an enable, and the total stops adding once it reaches 0xffe0.
  function automatic logic [1:0] full(input logic a, input logic b, input logic c);
    return {(a & b) | (a & c) | (b & c), a ^ b ^ c};
  endfunction

  function automatic logic [2:0] ones_of_seven(input logic [6:0] bits);
    logic [1:0] first, second, ones, twos;
    first  = full(bits[0], bits[1], bits[2]);
    second = full(bits[3], bits[4], bits[5]);
    ones   = full(first[0], second[0], bits[6]);
    twos   = full(first[1], second[1], ones[1]);
    return {twos[1], twos[0], ones[0]};
  endfunction

  function automatic logic [3:0] ones_of_nine(input logic [8:0] bits);
    logic [1:0] first, second, third, ones, twos, merged;
    first  = full(bits[0], bits[1], bits[2]);
    second = full(bits[3], bits[4], bits[5]);
    third  = full(bits[6], bits[7], bits[8]);
    ones   = full(first[0], second[0], third[0]);
    twos   = full(first[1], second[1], third[1]);
    merged = {twos[0] & ones[1], twos[0] ^ ones[1]};
    return {twos[1] & merged[1], twos[1] ^ merged[1], merged[0], ones[0]};
  endfunction

  logic clear;

  assign clear = restart || !reset_n;

  for (genvar i = 0; i < LANES; i++) begin : g_errors
    logic [2:0]      carried;
    logic [3:0]      own;
    logic [3:0][1:0] column;
    logic [5:0]      low;
    logic [4:0]      total_low;
    logic [10:0]     total_high;
    logic            adding, carry, saturated;

    // Register both parts of the count
    always_ff @(posedge clk) begin
      carried <= primed ? ones_of_seven(wrong[i][6:0]) : 3'd0;
      own     <= ones_of_nine(wrong[i][15:7]);
    end

    // Add both parts to the lower five bits in carry-save form
    for (genvar k = 0; k < 3; k++) begin : g_column
      assign column[k] = full(total_low[k], carried[k], own[k]);
    end
    assign column[3] = {total_low[3] & own[3], total_low[3] ^ own[3]};

    assign low    = {1'b0, total_low[4], column[3][0], column[2][0], column[1][0], column[0][0]}
                    + {1'b0, column[3][1], column[2][1], column[1][1], column[0][1], 1'b0};
    assign adding = counted && !saturated;
    assign carry  = adding && low[5];

    // Clear or add
    always_ff @(posedge clk)
      if (clear || adding) total_low <= clear ? 5'd0 : low[4:0];

    always_ff @(posedge clk)
      if (clear || carry) total_high <= clear ? 11'd0 : total_high + 11'd1;

    // Keep the saturation as a register, set with the carry that takes the upper bits to all
    // ones. Decoding it from them shares the incrementer's carry chain and is too slow.
    always_ff @(posedge clk)
      saturated <= !clear && (saturated || (carry && total_high == 11'h7fe));

    assign errors[i] = {total_high, total_low};
  end

endmodule
