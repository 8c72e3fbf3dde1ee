module elam_sync_bit (
  input  logic clock,
  input  logic reset_n,
  input  logic value,
  output logic synced
);
  logic first;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {synced, first} <= 2'b00;
    else {synced, first} <= {first, value};
endmodule

module elam_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic domain_reset_n
);
  logic first;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {domain_reset_n, first} <= 2'b00;
    else {domain_reset_n, first} <= {first, 1'b1};
endmodule
