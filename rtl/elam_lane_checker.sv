// self-synchronising PRBS7 check of one lane; vectors run newest first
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

  logic [15:0] bits;
  logic [7:0]  msb;
  logic [6:0]  history, earlier_msb;
  logic [2:0]  clean_words;

  for (genvar p = 0; p < 8; p++) begin : newest_first
    assign bits[2*p] = word[14-2*p];
    assign bits[2*p+1] = word[15-2*p];
    assign msb[p] = word[15-2*p];
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history <= '0;
      earlier_msb <= '0;
      locked <= 1'b0;
      clean_words <= '0;
      word_error <= 1'b0;
      loss <= 1'b0;
    end else if (active) begin : check
      logic [22:0] line;
      logic [15:0] errors;
      logic [14:0] window, ones_run, zeros_run;
      logic lost, clean;

      // the MSB stream of a PRBS7 symbol stream is itself PRBS7
      line = full ? {history, bits} : {8'd0, history, msb};
      errors = line[15:0] ^ line[22:7] ^ line[21:6];
      if (!full) errors[15:8] = '0;

      // loss of signal: more than 7 equal MSBs in a row, which PRBS7 never sends
      window = {earlier_msb, msb};
      ones_run = window & (window >> 1) & (window >> 2) & (window >> 3) &
                 (window >> 4) & (window >> 5) & (window >> 6) & (window >> 7);
      zeros_run = ~window & (~window >> 1) & (~window >> 2) & (~window >> 3) &
                  (~window >> 4) & (~window >> 5) & (~window >> 6) & (~window >> 7);
      lost = |(ones_run[7:0] | zeros_run[7:0]);

      // lock refuses the all-zero state
      clean = ~|errors && !lost && |line[6:0];

      history <= line[6:0];
      earlier_msb <= msb[6:0];
      word_error <= |errors;
      loss <= lost;
      if (restart || !clean) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        clean_words <= clean_words + 3'd1;
        if (clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
      end
    end
endmodule
