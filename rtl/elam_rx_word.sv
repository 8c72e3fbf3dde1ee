module elam_rx_word #(
  parameter int LANES = 16
) (
  input  logic                clock,
  input  logic                reset_n,
  input  logic [LANES*4-1:0]  msb_a,
  input  logic [LANES*4-1:0]  lsb_a,
  input  logic [LANES*4-1:0]  msb_b,
  input  logic [LANES*4-1:0]  lsb_b,
  output logic [LANES*16-1:0] word,

  // static settings from the register clock domain
  input  logic [2:0]          mode,
  input  logic [3:0]          lane,
  input  logic                phase,
  input  logic [1:0]          slicer,
  input  logic [1:0]          target,
  input  logic [1:0]          pattern,
  input  logic                relock,
  input  logic [15:0]         settle_words,
  input  logic [15:0]         count_words,
  input  logic                request,
  input  logic                abort,
  output logic                acknowledge,

  // static results for the register clock domain
  output logic [LANES-1:0]    passed,
  output logic [15:0]         ones,
  output logic [15:0]         total,
  output logic                count_unlocked,
  output logic                count_lost
);
  localparam logic [2:0] MODE_TRIM = 3'd0;
  localparam logic [2:0] MODE_SEARCH = 3'd1;
  localparam logic [2:0] MODE_LOCK = 3'd2;
  localparam logic [2:0] MODE_ADAPT = 3'd3;
  localparam logic [2:0] MODE_CHECK = 3'd4;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, HOLD} state_t;

  state_t state;
  logic request_synced, abort_synced, restart, full;
  logic [15:0] counter;
  logic [LANES-1:0] locked, loss, word_error, error_seen, loss_seen;

  elam_sync_bit request_sync (.clock, .reset_n, .value(request), .synced(request_synced));
  elam_sync_bit abort_sync (.clock, .reset_n, .value(abort), .synced(abort_synced));

  // the demultiplexer delivers its words retimed to this clock, so they are used without a register
  for (genvar l = 0; l < LANES; l++) begin : capture
    for (genvar i = 0; i < 4; i++) begin : symbols
      assign word[l*16 + 4*i +: 2] = {msb_a[l*4+i], lsb_a[l*4+i]};
      assign word[l*16 + 4*i + 2 +: 2] = {msb_b[l*4+i], lsb_b[l*4+i]};
    end
  end

  // every lane has a self-synchronising checker for the search, lock and check
  assign restart = state == IDLE && request_synced && !acknowledge && relock;
  assign full = mode == MODE_CHECK;

  for (genvar l = 0; l < LANES; l++) begin : lanes
    elam_lane_checker lane_checker (
      .clock, .reset_n, .word(word[l*16 +: 16]), .full,
      .active(mode == MODE_SEARCH || mode == MODE_LOCK || mode == MODE_CHECK), .restart,
      .locked(locked[l]), .word_error(word_error[l]), .loss(loss[l]));
  end

  // one checker on the selected lane gives the expected symbols for adaptation and counts
  // errors, in PRBS7, PRBS15 or PRBS31; once locked its generator runs free
  logic [15:0] selected_word, counted_errors;
  logic [7:0] selected_msb, selected_lsb, expected_msb, expected_lsb;
  logic selected_locked, selected_lost;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) selected_word <= '0;
    else selected_word <= word[lane*16 +: 16];

  elam_checker selected_checker (
    .clock, .reset_n, .word(selected_word), .full, .pattern,
    .active(mode == MODE_ADAPT || mode == MODE_CHECK), .restart, .free_run(mode == MODE_ADAPT),
    .locked(selected_locked), .errors(counted_errors),
    .expected_msb, .expected_lsb, .lost(selected_lost));

  // the selected word's decisions, newest symbol first, in step with the checker's outputs
  for (genvar p = 0; p < 8; p++) begin : decided_symbols
    assign selected_msb[p] = selected_word[15-2*p];
    assign selected_lsb[p] = selected_word[14-2*p];
  end

  // The count runs two words behind the checker: one register holds each word's qualifying
  // bits and errors, the next their sums, and the saturating add follows, so no path carries
  // the checker, the sums and the add in one cycle. A measurement's words travel with
  // their own valid bits and the answer waits for the last of them.
  logic [15:0] ones_bits;
  logic [7:0] total_bits;

  // ones in a word, summed as a tree of pairs
  function automatic logic [4:0] count_ones(input logic [15:0] value);
    logic [1:0] pairs [8];
    logic [2:0] fours [4];
    logic [3:0] eights [2];
    for (int k = 0; k < 8; k++) pairs[k] = 2'(value[2*k]) + 2'(value[2*k+1]);
    for (int k = 0; k < 4; k++) fours[k] = 3'(pairs[2*k]) + 3'(pairs[2*k+1]);
    for (int k = 0; k < 2; k++) eights[k] = 4'(fours[2*k]) + 4'(fours[2*k+1]);
    return 5'(eights[0]) + 5'(eights[1]);
  endfunction

  logic [4:0] word_ones;
  logic [3:0] word_total;
  logic bits_valid, sums_valid;

  // measurement
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      acknowledge <= 1'b0;
      counter <= '0;
      error_seen <= '0;
      loss_seen <= '0;
      passed <= '0;
      ones <= '0;
      total <= '0;
      count_unlocked <= 1'b0;
      count_lost <= 1'b0;
      ones_bits <= '0;
      total_bits <= '0;
      bits_valid <= 1'b0;
      word_ones <= '0;
      word_total <= '0;
      sums_valid <= 1'b0;
    end else begin : measure
      logic [7:0] decision, phase_mask, qualifies;
      logic [7:0] symbol_errors;
      logic [16:0] ones_sum, total_sum;
      logic counted;

      decision = (slicer == 2'd1) ? selected_msb : selected_lsb;
      phase_mask = phase ? 8'b0101_0101 : 8'b1010_1010;

      // adaptation counts only the symbols of a locked checker whose expected level is the target
      qualifies = phase_mask & {8{selected_locked}} & ~(expected_msb ^ {8{target[1]}}) &
                  ~(expected_lsb ^ {8{target[0]}});

      // a word that the checker did not compare while locked, or that lost the signal,
      // counts every bit and symbol as an error
      counted = selected_locked && !selected_lost;
      for (int k = 0; k < 8; k++) symbol_errors[k] = counted_errors[2*k] | counted_errors[2*k+1];

      // qualifying bits
      case (mode)
        MODE_TRIM: begin
          ones_bits <= {8'd0, decision & phase_mask};
          total_bits <= phase_mask;
        end
        MODE_ADAPT: begin
          ones_bits <= {8'd0, decision & qualifies};
          total_bits <= qualifies;
        end
        MODE_CHECK: begin
          ones_bits <= counted ? counted_errors : '1;
          total_bits <= counted ? symbol_errors : '1;
        end
        default: begin
          ones_bits <= '0;
          total_bits <= '0;
        end
      endcase
      bits_valid <= state == COUNT;

      // word sums
      word_ones <= count_ones(ones_bits);
      word_total <= 4'(count_ones({8'd0, total_bits}));
      sums_valid <= bits_valid;

      // saturating add
      ones_sum = 17'(ones) + 17'(word_ones);
      total_sum = 17'(total) + 17'(word_total);

      // The engine raises abort when a wait times out. The abort clears the count and results
      // in whatever state this domain is, and the acknowledge answers it, so a domain whose
      // clock stopped cannot hand an old count to the next request.
      if (abort_synced) begin
        state <= IDLE;
        acknowledge <= 1'b1;
        counter <= '0;
        error_seen <= '0;
        loss_seen <= '0;
        passed <= '0;
        ones <= '0;
        total <= '0;
        count_unlocked <= 1'b0;
        count_lost <= 1'b0;
        bits_valid <= 1'b0;
        sums_valid <= 1'b0;
      end else begin
        if (sums_valid) begin
          ones <= ones_sum[16] ? 16'hFFFF : ones_sum[15:0];
          total <= total_sum[16] ? 16'hFFFF : total_sum[15:0];
        end
        case (state)
          IDLE:
            if (acknowledge) begin
              if (!request_synced) acknowledge <= 1'b0;
            end else if (request_synced) begin
              counter <= settle_words;
              state <= SETTLE;
            end
          SETTLE:
            if (counter == '0) begin
              counter <= count_words;
              error_seen <= '0;
              loss_seen <= '0;
              ones <= '0;
              total <= '0;
              count_unlocked <= 1'b0;
              count_lost <= 1'b0;
              state <= COUNT;
            end else counter <= counter - 16'd1;
          COUNT: begin
            error_seen <= error_seen | word_error;
            loss_seen <= loss_seen | loss;
            count_unlocked <= count_unlocked | !selected_locked;
            count_lost <= count_lost | selected_lost;
            if (counter <= 16'd1) state <= HOLD;
            else counter <= counter - 16'd1;
          end
          HOLD:
            if (!acknowledge) begin
              if (!bits_valid && !sums_valid) begin
                passed <= ~error_seen & ~loss_seen & ((mode == MODE_SEARCH) ? {LANES{1'b1}} : locked);
                acknowledge <= 1'b1;
              end
            end else if (!request_synced) begin
              acknowledge <= 1'b0;
              state <= IDLE;
            end
        endcase
      end
    end
endmodule
