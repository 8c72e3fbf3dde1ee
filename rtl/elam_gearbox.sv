// half_clock rises with every second rising edge of word_clock, from the same divider
module elam_gearbox #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                half_clock,
  input  logic                half_reset_n,
  input  logic                word_reset_n,
  input  logic [LANES*16-1:0] word,
  output logic [LANES*32-1:0] data
);
  logic [LANES*16-1:0] earlier;

  logic [LANES*32-1:0] joined;

  for (genvar lane = 0; lane < LANES; lane++) begin : pairs
    assign joined[lane*32 +: 32] = {word[lane*16 +: 16], earlier[lane*16 +: 16]};
  end

  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) earlier <= '0;
    else earlier <= word;

  always_ff @(posedge half_clock or negedge half_reset_n)
    if (!half_reset_n) data <= '0;
    else data <= joined;
endmodule
