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

  logic [15:0] expected;

  // Generator for rd_word, checker copy stepped per received word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word     <= FIRST;
      expected <= FIRST;
    end else begin
      if (restart) word <= FIRST;
      else if (advance) word <= next_word(word);

      if (restart) expected <= FIRST;
      else if (rx_valid) expected <= next_word(expected);
    end

  // Compare bits 1 to 14 with the expected word shifted by -1, 0 and +1 UI. Bits 0 and 15 are
  // left out because at a wrong slip they are sampled from the preamble or the postamble.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) aligned_valid <= 1'b0;
    else aligned_valid <= rx_valid & ~restart;

  for (genvar i = 0; i < LANES; i++) begin : g_aligned
    logic [15:0] received;
    assign received = rx_word[i];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) aligned_pass[i] <= '0;
      else aligned_pass[i] <= {received[14:1] == expected[13:0], received[14:1] == expected[14:1],
                               received[14:1] == expected[15:2]};
  end

  // Predict each bit from the seven received before it
  logic primed;

  function automatic logic [4:0] wrong_bits(input logic [6:0] past, input logic [15:0] bits,
                                            input logic full);
    logic [22:0] stream;
    logic [4:0]  count;
    stream = {bits, past};
    count  = '0;
    for (int n = 7; n < 23; n++)
      if ((full || n >= 14) && (stream[n] != (stream[n-7] ^ stream[n-6]))) count = count + 5'd1;
    return count;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      primed       <= 1'b0;
      bits_checked <= '0;
    end else if (restart) begin
      primed       <= 1'b0;
      bits_checked <= '0;
    end else if (rx_valid && free_run) begin
      primed       <= 1'b1;
      bits_checked <= (bits_checked > 16'hffe0) ? 16'hffff
                      : bits_checked + (primed ? 16'd16 : 16'd9);
    end

  for (genvar i = 0; i < LANES; i++) begin : g_free
    logic [15:0] received;
    logic [6:0]  history;
    assign received = rx_word[i];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        history   <= '0;
        errors[i] <= '0;
      end else if (restart) begin
        history   <= '0;
        errors[i] <= '0;
      end else if (rx_valid && free_run) begin
        history <= received[15:9];
        if (errors[i] < 16'hffe0)
          errors[i] <= errors[i] + {11'd0, wrong_bits(history, received, primed)};
      end
  end

endmodule
