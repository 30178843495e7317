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

  // Bit k of a word is the k-th UI, with b[n] = b[n-7] ^ b[n-6] and the seed in bits 0 to 6
  function automatic logic [15:0] first_word(input logic [6:0] seed);
    logic [15:0] bits;
    bits[6:0] = seed;
    for (int n = 7; n < 16; n++) bits[n] = bits[n-7] ^ bits[n-6];
    return bits;
  endfunction

  function automatic logic [15:0] next_word(input logic [15:0] last);
    logic [31:0] bits;
    bits[15:0] = last;
    for (int n = 16; n < 32; n++) bits[n] = bits[n-7] ^ bits[n-6];
    return bits[31:16];
  endfunction

  localparam logic [15:0] FIRST = first_word(SEED);

  logic        reset_n;
  logic [15:0] expected;

  dolmen_reset_sync u_reset (
    .clk         (clk),
    .rst_n       (rst_n),
    .reset_n     (reset_n),
    .reset_fall_n()
  );

  // Generator for rd_word, checker copy stepped per received word
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      word     <= FIRST;
      expected <= FIRST;
    end else begin
      if (restart) word <= FIRST;
      else if (advance) word <= next_word(word);

      if (restart) expected <= FIRST;
      else if (rx_valid) expected <= next_word(expected);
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

    // Leave out the bits predicted from the last word until one has been received
    for (genvar n = 7; n < 23; n++) begin : g_bit
      if (n < 14) begin : g_history
        assign wrong[i][n-7] = primed && (stream[n] ^ stream[n-7] ^ stream[n-6]);
      end else begin : g_word
        assign wrong[i][n-7] = stream[n] ^ stream[n-7] ^ stream[n-6];
      end
    end
  end

  // Compare bits 1 to 14 with the expected word shifted by -1, 0 and +1 UI. Bits 0 and 15 are
  // left out because at a wrong slip they are sampled from the preamble or the postamble.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) aligned_valid <= 1'b0;
    else aligned_valid <= rx_valid & ~restart;

  // Match bits 1 to 7 and require bits 8 to 14 to follow the recurrence. As the expected word
  // follows it too, this is the same as matching all fourteen, with a third of the compares.
  for (genvar i = 0; i < LANES; i++) begin : g_aligned
    logic [7:1] head;
    logic       follows;

    assign head    = rx_word[i][7:1];
    assign follows = ~|wrong[i][14:8];

    always_ff @(posedge clk)
      aligned_pass[i] <= {3{follows}} & {head == expected[6:0], head == expected[7:1],
                                         head == expected[8:2]};
  end

  // Count the bits of the free-running check
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      primed       <= 1'b0;
      counted      <= 1'b0;
      bits_checked <= '0;
    end else begin
      counted <= rx_valid && free_run && !restart;
      if (restart) begin
        primed       <= 1'b0;
        bits_checked <= '0;
      end else if (rx_valid && free_run) begin
        primed       <= 1'b1;
        bits_checked <= (bits_checked > 16'hffe0) ? 16'hffff
                        : bits_checked + (primed ? 16'd16 : 16'd9);
      end
    end

  // Count each word's errors in a tree, and add the count a clock later until the total nears
  // the top of its range
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int k = 0; k < 8; k++) pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
    for (int k = 0; k < 4; k++) quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
    for (int k = 0; k < 2; k++) octets[k] = {1'b0, quads[2*k]} + {1'b0, quads[2*k+1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  for (genvar i = 0; i < LANES; i++) begin : g_errors
    logic [4:0] count, addend;

    always_ff @(posedge clk)
      count <= ones(wrong[i]);

    assign addend = (counted && !(&errors[i][15:5])) ? count : 5'd0;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) errors[i] <= '0;
      else if (restart) errors[i] <= '0;
      else errors[i] <= errors[i] + 16'(addend);
  end

endmodule
