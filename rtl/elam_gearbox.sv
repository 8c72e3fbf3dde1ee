// the 125 MHz half clock's divider stage rises on the first word_clock edge after the
// divider reset, so a copy of it here marks the edges on which the half clock falls
module elam_gearbox #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                word_reset_n,
  input  logic                divider_reset_n,
  input  logic                half_clock,
  input  logic [LANES*16-1:0] word,
  output logic [LANES*32-1:0] data,
  output logic                realigned
);
  logic [LANES*16-1:0] earlier;
  logic [LANES*32-1:0] joined;
  logic half_reset_n, half_high, half_sample, paired;

  for (genvar lane = 0; lane < LANES; lane++) begin : pairs
    assign joined[lane*32 +: 32] = {word[lane*16 +: 16], earlier[lane*16 +: 16]};
  end

  // the word clock stands still while the dividers are reset, so the release needs no synchroniser
  assign half_reset_n = word_reset_n & divider_reset_n;

  // The half clock is sampled on the falling word-clock edge, half a word period away from its
  // own edges. The first sample after a reset sets the copy. A later sample that disagrees
  // with the copy, as after a missed divider pulse, sets the copy to the half clock's phase
  // and raises the flag, which the next divider reset clears.
  always_ff @(negedge word_clock or negedge half_reset_n)
    if (!half_reset_n) half_sample <= 1'b0;
    else half_sample <= half_clock;

  always_ff @(posedge word_clock or negedge half_reset_n)
    if (!half_reset_n) begin
      half_high <= 1'b0;
      paired <= 1'b0;
      realigned <= 1'b0;
    end else begin
      half_high <= ~half_sample;
      paired <= 1'b1;
      if (paired && half_sample != half_high) realigned <= 1'b1;
    end

  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) earlier <= '0;
    else earlier <= word;

  // load as the half clock falls, half a period away from the edge that samples data
  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) data <= '0;
    else if (half_high) data <= joined;
endmodule
