// Bit vectors here run newest first, so the recurrence is a pair of shifts. The outputs
// describe the word at the input in the same cycle, for a register outside.
module elam_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic        full,
  input  logic [1:0]  pattern,
  input  logic        active,
  input  logic        restart,
  input  logic        free_run,
  output logic        locked,
  output logic [15:0] errors,
  output logic [7:0]  expected_msb,
  output logic [7:0]  expected_lsb,
  output logic        lost
);
  localparam int LOCK_WORDS = 8;

  // In PRBSn the LSB of a symbol is the MSB sent 2^(n-1) symbols later, a parity of the last
  // n MSBs. Entry j (bits 31j and up) selects the MSBs of the half-word history (newest in bit 0) whose parity
  // is the LSB of symbol j of the word; tests/test_checker_taps.py derives them again.
  localparam logic [8*31-1:0] LSB_TAPS_7 = {
    31'h00000048, 31'h00000024, 31'h00000012, 31'h00000009,
    31'h00000064, 31'h00000032, 31'h00000019, 31'h0000006C};
  localparam logic [8*31-1:0] LSB_TAPS_15 = {
    31'h00006040, 31'h00003020, 31'h00001810, 31'h00000C08,
    31'h00000604, 31'h00000302, 31'h00000181, 31'h000060C0};
  localparam logic [8*31-1:0] LSB_TAPS_31 = {
    31'h00480020, 31'h00240010, 31'h00120008, 31'h00090004,
    31'h00048002, 31'h00024001, 31'h48012000, 31'h24009000};

  logic [15:0] bits;
  logic [7:0]  msb;
  logic [30:0] history;
  logic [15:0] prediction;
  logic [2:0]  clean_words;
  logic [5:0]  longest;
  logic [15:0] incoming, predicted, mask;
  logic [46:0] line, taps_long, taps_short;
  logic [30:0] next_history, generated;
  logic        nonzero, clean;

  for (genvar p = 0; p < 8; p++) begin : newest_first
    assign bits[2*p] = word[14-2*p];
    assign bits[2*p+1] = word[15-2*p];
    assign msb[p] = word[15-2*p];
  end

  // loss of signal: a run of equal MSBs longer than the pattern's longest
  assign longest = (pattern == 2'd1) ? 6'd15 : (pattern == 2'd2) ? 6'd31 : 6'd7;
  elam_msb_run msb_run (.clock, .reset_n, .active, .msb, .limit(longest), .lost);

  // the pattern's next 16 bits (8 in half mode) after a history, from chained steps of
  // constant taps, so that each bit is one tree of exclusive ORs
  function automatic logic [15:0] continue_pattern(input logic [30:0] earlier, input int long_tap,
                                                   input int short_tap, input bit whole);
    logic [46:0] line, taps_long, taps_short;
    logic [15:0] next;
    next = '0;
    for (int pass = 0; pass < 3; pass++) begin
      line = whole ? {earlier, next} : {8'd0, earlier, next[7:0]};
      taps_long = line >> long_tap;
      taps_short = line >> short_tap;
      next = taps_long[15:0] ^ taps_short[15:0];
    end
    return whole ? next : {8'd0, next[7:0]};
  endfunction

  function automatic logic [15:0] generate_word(input logic [30:0] earlier, input logic [1:0] used_pattern,
                                                input logic whole);
    case ({whole, used_pattern})
      3'b101: return continue_pattern(earlier, 15, 14, 1'b1);
      3'b110: return continue_pattern(earlier, 31, 28, 1'b1);
      3'b100, 3'b111: return continue_pattern(earlier, 7, 6, 1'b1);
      3'b001: return continue_pattern(earlier, 15, 14, 1'b0);
      3'b010: return continue_pattern(earlier, 31, 28, 1'b0);
      default: return continue_pattern(earlier, 7, 6, 1'b0);
    endcase
  endfunction

  always_comb begin
    incoming = full ? bits : {8'd0, msb};
    mask = full ? 16'hFFFF : 16'h00FF;

    // self-synchronising prediction from the received bits; the MSB stream of a PRBSn
    // symbol stream is itself PRBSn
    line = full ? {history, incoming} : {8'd0, history, incoming[7:0]};
    case (pattern)
      2'd1: begin taps_long = line >> 15; taps_short = line >> 14; end
      2'd2: begin taps_long = line >> 31; taps_short = line >> 28; end
      default: begin taps_long = line >> 7; taps_short = line >> 6; end
    endcase

    // once locked the generator runs free on the prediction registered a word earlier,
    // which keeps its chained steps off the path to the lock
    generated = full ? {history[14:0], prediction} : {history[22:0], prediction[7:0]};
    predicted = locked ? prediction & mask : (taps_long[15:0] ^ taps_short[15:0]) & mask;
    errors = (predicted ^ incoming) & mask;
    next_history = locked ? generated : line[30:0];

    // lock refuses the all-zero state
    case (pattern)
      2'd1: nonzero = |next_history[14:0];
      2'd2: nonzero = |next_history;
      default: nonzero = |next_history[6:0];
    endcase
    clean = ~|errors && !lost && nonzero;

    // expected levels of a half word from the free-running generator
    expected_msb = prediction[7:0];
    for (int j = 0; j < 8; j++)
      case (pattern)
        2'd1: expected_lsb[j] = ^(generated & LSB_TAPS_15[31*j +: 31]);
        2'd2: expected_lsb[j] = ^(generated & LSB_TAPS_31[31*j +: 31]);
        default: expected_lsb[j] = ^(generated & LSB_TAPS_7[31*j +: 31]);
      endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history <= '0;
      prediction <= '0;
      locked <= 1'b0;
      clean_words <= '0;
    end else if (active) begin
      history <= next_history;
      prediction <= generate_word(next_history, pattern, full);

      // in free run, as during adaptation, a lost signal does not unlock
      if (restart) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        clean_words <= clean ? clean_words + 3'd1 : 3'd0;
        if (clean && clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
      end else if (lost && !free_run) begin
        locked <= 1'b0;
        clean_words <= '0;
      end
    end
endmodule
