// the 125 MHz half clock's divider stage rises on the first word_clock edge after the
// divider reset, so a copy of it here marks the edges on which the half clock falls
module elam_gearbox #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                word_reset_n,
  input  logic                divider_reset_n,
  input  logic [LANES*16-1:0] word,
  output logic [LANES*32-1:0] data
);
  logic [LANES*16-1:0] earlier;
  logic [LANES*32-1:0] joined;
  logic half_reset_n, half_high;

  for (genvar lane = 0; lane < LANES; lane++) begin : pairs
    assign joined[lane*32 +: 32] = {word[lane*16 +: 16], earlier[lane*16 +: 16]};
  end

  // the word clock stands still while the dividers are reset, so the release needs no synchroniser
  assign half_reset_n = word_reset_n & divider_reset_n;

  always_ff @(posedge word_clock or negedge half_reset_n)
    if (!half_reset_n) half_high <= 1'b0;
    else half_high <= ~half_high;

  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) earlier <= '0;
    else earlier <= word;

  // load as the half clock falls, half a period away from the edge that samples data
  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) data <= '0;
    else if (half_high) data <= joined;
endmodule
