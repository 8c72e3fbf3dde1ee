// Length of the run of equal MSBs that each word continues, newest MSB in bit 0. A run
// longer than limit that reaches into the word is loss of signal. The run starts as seven
// zeros, so a word after reset is judged as by an eight-bit window over seven zeros.
module elam_msb_run (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       active,
  input  logic [7:0] msb,
  input  logic [5:0] limit,
  output logic       lost
);
  logic [5:0] run;
  logic last;
  logic [3:0] continued, newest;
  logic [6:0] joined;

  // MSBs at the oldest end equal to the previous word's newest, and at the newest end equal to it
  function automatic logic [3:0] oldest_equal(input logic [7:0] value, input logic previous);
    oldest_equal = 4'd8;
    for (int k = 0; k <= 7; k++) if (value[k] != previous) oldest_equal = 4'(7 - k);
  endfunction

  function automatic logic [3:0] newest_equal(input logic [7:0] value);
    newest_equal = 4'd8;
    for (int k = 7; k >= 1; k--) if (value[k] != value[0]) newest_equal = 4'(k);
  endfunction

  assign continued = oldest_equal(msb, last);
  assign newest = newest_equal(msb);
  assign joined = 7'(run) + 7'(continued);
  assign lost = (continued != 4'd0 && joined > 7'(limit)) || 6'(newest) > limit;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      run <= 6'd7;
      last <= 1'b0;
    end else if (active) begin
      last <= msb[0];
      if (continued != 4'd8) run <= 6'(newest);
      else if (run < 6'd32) run <= run + 6'd8;
    end
endmodule

// Self-synchronising PRBS7 check of one lane; vectors run newest first. The error and loss
// outputs describe the word at the input in the same cycle.
module elam_lane_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic        full,
  input  logic        active,
  input  logic        restart,
  output logic        locked,
  output logic        word_error,
  output logic        loss
);
  localparam int LOCK_WORDS = 8;

  logic [15:0] bits, errors;
  logic [7:0]  msb;
  logic [6:0]  history;
  logic [2:0]  clean_words;
  logic [22:0] line;
  logic [14:0] window, ones_run, zeros_run;
  logic        clean;

  for (genvar p = 0; p < 8; p++) begin : newest_first
    assign bits[2*p] = word[14-2*p];
    assign bits[2*p+1] = word[15-2*p];
    assign msb[p] = word[15-2*p];
  end

  always_comb begin
    // the MSB stream of a PRBS7 symbol stream is itself PRBS7
    line = full ? {history, bits} : {8'd0, history, msb};
    errors = line[15:0] ^ line[22:7] ^ line[21:6];
    if (!full) errors[15:8] = '0;
    word_error = |errors;

    // Loss of signal: more than 7 equal MSBs in a row, which PRBS7 never sends. In half-word
    // mode the history holds the last seven MSBs; whole words, all zero on a stopped line,
    // fail the lock by their errors and the all-zero rule instead.
    window = {history, msb};
    ones_run = window & (window >> 1) & (window >> 2) & (window >> 3) &
               (window >> 4) & (window >> 5) & (window >> 6) & (window >> 7);
    zeros_run = ~window & (~window >> 1) & (~window >> 2) & (~window >> 3) &
                (~window >> 4) & (~window >> 5) & (~window >> 6) & (~window >> 7);
    loss = !full && |(ones_run[7:0] | zeros_run[7:0]);

    // lock refuses the all-zero state
    clean = !word_error && !loss && |line[6:0];
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history <= '0;
      locked <= 1'b0;
      clean_words <= '0;
    end else if (active) begin
      history <= line[6:0];
      if (restart || !clean) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        clean_words <= clean_words + 3'd1;
        if (clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
      end
    end
endmodule
