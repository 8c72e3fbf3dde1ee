module elam_rx #(
  parameter int LANES = 16,
  parameter int TAP_BITS = 6,
  parameter int TAPS = 40
) (
  input  logic                  register_clock,
  input  logic                  reset_n,
  input  logic [9:0]            address,
  input  logic [15:0]           write_data,
  input  logic                  write,
  input  logic                  read,
  output logic [15:0]           read_data,
  output logic                  read_valid,

  output logic [7:0]            remote_address,
  output logic [15:0]           remote_write_data,
  output logic                  remote_write,
  output logic                  remote_read,
  input  logic [15:0]           remote_read_data,
  input  logic                  remote_read_valid,
  input  logic [7:0]            remote_read_address,

  input  logic                  word_clock,
  input  logic                  half_clock,
  input  logic [LANES*4-1:0]    rx_msb_a,
  input  logic [LANES*4-1:0]    rx_lsb_a,
  input  logic [LANES*4-1:0]    rx_msb_b,
  input  logic [LANES*4-1:0]    rx_lsb_b,
  output logic [LANES*32-1:0]   rx_data,

  output logic [LANES*48-1:0]   slicer_code,
  output logic [LANES-1:0]      ctle_cal,
  output logic                  divider_reset_n,
  output logic                  training_done,
  output logic [LANES-1:0]      good_lanes
);
  logic register_reset_n, word_reset_n;
  logic [2:0] mode;
  logic [3:0] lane;
  logic phase, relock, request, abort, acknowledge, count_unlocked, count_lost, realigned;
  logic [1:0] slicer, target, pattern;
  logic [15:0] settle_words, count_words, ones, total;
  logic [LANES-1:0] passed;
  logic [LANES*16-1:0] word;

  elam_reset_sync register_reset (.clock(register_clock), .reset_n, .domain_reset_n(register_reset_n));
  elam_reset_sync word_reset (.clock(word_clock), .reset_n, .domain_reset_n(word_reset_n));

  elam_rx_train #(.LANES(LANES), .TAP_BITS(TAP_BITS), .TAPS(TAPS)) train (
    .clock(register_clock), .reset_n(register_reset_n),
    .address, .write_data, .write, .read, .read_data, .read_valid,
    .remote_address, .remote_write_data, .remote_write, .remote_read, .remote_read_data, .remote_read_valid,
    .remote_read_address,
    .slicer_code, .ctle_cal, .divider_reset_n, .training_done, .good_lanes,
    .mode, .lane, .phase, .slicer, .target, .pattern, .relock, .settle_words, .count_words,
    .request, .abort, .acknowledge, .passed, .ones, .total, .count_unlocked, .count_lost, .realigned);

  elam_rx_word #(.LANES(LANES)) receive (
    .clock(word_clock), .reset_n(word_reset_n),
    .msb_a(rx_msb_a), .lsb_a(rx_lsb_a), .msb_b(rx_msb_b), .lsb_b(rx_lsb_b), .word,
    .mode, .lane, .phase, .slicer, .target, .pattern, .relock, .settle_words, .count_words,
    .request, .abort, .acknowledge, .passed, .ones, .total, .count_unlocked, .count_lost);

  elam_gearbox #(.LANES(LANES)) gearbox (
    .word_clock, .word_reset_n, .divider_reset_n, .half_clock, .word, .data(rx_data), .realigned);
endmodule
