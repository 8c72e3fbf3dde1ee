// bit vectors here run newest first, so the recurrence is a pair of shifts
module elam_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic        full,
  input  logic [1:0]  pattern,
  input  logic        active,
  input  logic        restart,
  input  logic        may_lock,
  output logic        locked,
  output logic [15:0] bit_errors,
  output logic        word_error,
  output logic [7:0]  expected_msb,
  output logic        loss
);
  localparam int LOCK_WORDS = 8;

  logic [15:0] bits;
  logic [7:0]  msb;
  logic [30:0] history;
  logic [15:0] prediction;
  logic [6:0]  earlier_msb;
  logic [2:0]  clean_words;

  for (genvar p = 0; p < 8; p++) begin : newest_first
    assign bits[2*p] = word[14-2*p];
    assign bits[2*p+1] = word[15-2*p];
    assign msb[p] = word[15-2*p];
  end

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

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history <= '0;
      prediction <= '0;
      earlier_msb <= '0;
      locked <= 1'b0;
      clean_words <= '0;
      bit_errors <= '0;
      word_error <= 1'b0;
      expected_msb <= '0;
      loss <= 1'b0;
    end else if (active) begin : check
      logic [46:0] line, taps_long, taps_short;
      logic [15:0] incoming, predicted, errors, mask;
      logic [30:0] next_history, next_history_locked;
      logic [14:0] window, ones_run, zeros_run;
      logic [1:0]  used_pattern;
      logic nonzero, lost, clean;

      used_pattern = full ? pattern : 2'd0;
      incoming = full ? bits : {8'd0, msb};
      mask = full ? 16'hFFFF : 16'h00FF;

      // self-synchronising prediction from the received bits; the MSB stream of a PRBS7
      // symbol stream is itself PRBS7
      line = full ? {history, incoming} : {8'd0, history, incoming[7:0]};
      case (used_pattern)
        2'd1: begin taps_long = line >> 15; taps_short = line >> 14; end
        2'd2: begin taps_long = line >> 31; taps_short = line >> 28; end
        default: begin taps_long = line >> 7; taps_short = line >> 6; end
      endcase

      // once locked the generator runs free on the prediction registered a word earlier,
      // which keeps its chained steps off the path to the lock
      predicted = locked ? prediction & mask : (taps_long[15:0] ^ taps_short[15:0]) & mask;
      errors = (predicted ^ incoming) & mask;
      next_history_locked = full ? {history[14:0], prediction} : {history[22:0], prediction[7:0]};
      next_history = locked ? next_history_locked : line[30:0];

      // lock refuses the all-zero state
      case (used_pattern)
        2'd1: nonzero = |next_history[14:0];
        2'd2: nonzero = |next_history;
        default: nonzero = |next_history[6:0];
      endcase

      // loss of signal: more than 7 equal MSBs in a row, which PRBS7 never sends
      window = {earlier_msb, msb};
      ones_run = window & (window >> 1) & (window >> 2) & (window >> 3) &
                 (window >> 4) & (window >> 5) & (window >> 6) & (window >> 7);
      zeros_run = ~window & (~window >> 1) & (~window >> 2) & (~window >> 3) &
                  (~window >> 4) & (~window >> 5) & (~window >> 6) & (~window >> 7);
      lost = used_pattern == 2'd0 && |(ones_run[7:0] | zeros_run[7:0]);

      clean = ~|errors && !lost && nonzero;

      history <= next_history;
      prediction <= locked ? generate_word(next_history_locked, used_pattern, full)
                           : generate_word(line[30:0], used_pattern, full);
      earlier_msb <= msb[6:0];
      bit_errors <= errors;
      word_error <= |errors;
      loss <= lost;
      expected_msb <= full ? {predicted[15], predicted[13], predicted[11], predicted[9],
                              predicted[7], predicted[5], predicted[3], predicted[1]} : predicted[7:0];

      if (restart) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        clean_words <= clean ? clean_words + 3'd1 : 3'd0;
        if (clean && may_lock && clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
      end else if (lost) begin
        locked <= 1'b0;
        clean_words <= '0;
      end
    end
endmodule
