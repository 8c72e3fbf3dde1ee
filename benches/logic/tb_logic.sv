`timescale 1ns/1ps

module tb_logic;
  localparam int LANES = 16;
  localparam int MAX_TAPS = 64;
  localparam int PERIOD = 127;
  localparam int LATENCY = 3;

  // table
  int table_lanes, table_taps, table_symbols, step_uv, dac_offset_uv;
  int offset_uv [LANES][6];
  int cal_uv [LANES];
  int sample_uv [LANES][MAX_TAPS][PERIOD];
  logic [1:0] pattern_level [PERIOD];

  // case
  string case_name, table_path, trace_path;
  int fault_lane, expect_tap, cycle_limit, slip_at_change;
  int failures;

  // clocks
  logic register_clock = 1'b0;
  logic tx_word_clock = 1'b0;
  logic rx_source_clock = 1'b0;
  logic forwarded_alive = 1'b1;
  logic reset_n = 1'b0;
  logic rx_word_clock = 1'b0, rx_half_clock = 1'b0;

  always #5 register_clock = ~register_clock;
  always #2 tx_word_clock = ~tx_word_clock;
  initial begin
    #1;
    forever #2 rx_source_clock = ~rx_source_clock;
  end

  // host bus
  logic [9:0] address = '0;
  logic [15:0] write_data = '0;
  logic write = 1'b0, read = 1'b0;
  logic [15:0] read_data;
  logic read_valid;

  // parts
  logic [7:0] remote_address, remote_read_address, tx_read_address;
  logic [15:0] remote_write_data, remote_read_data, tx_read_data;
  logic remote_write, remote_read, remote_read_valid, tx_read_valid;
  logic answer_reads = 1'b1;
  logic [LANES*16-1:0] data_in = '0;
  logic [LANES*8-1:0] tx_msb, tx_lsb;
  logic [5:0] launch_tap;
  logic [LANES*4-1:0] rx_msb_a = '0, rx_lsb_a = '0, rx_msb_b = '0, rx_lsb_b = '0;
  logic [LANES*32-1:0] rx_data;
  logic [LANES*48-1:0] slicer_code;
  logic [LANES-1:0] ctle_cal, good_lanes;
  logic divider_reset_n, training_done;

  // receive dividers: both outputs stop while reset, restart with a whole source cycle and
  // rise together on its first edge; each output has its own delay, and half_skew_ps moves
  // the half clock against the word clock. skip_half_pulse makes the half clock's stage miss
  // one pulse of the word clock.
  real half_skew_ps, half_delay_ns;
  logic divider_running = 1'b1, rx_divided, half_divided = 1'b0, skip_half_pulse = 1'b0;

  always @(negedge rx_source_clock or negedge divider_reset_n)
    if (!divider_reset_n) divider_running <= 1'b0;
    else divider_running <= 1'b1;
  assign rx_divided = rx_source_clock & forwarded_alive & divider_running;

  always @(posedge rx_divided or negedge divider_reset_n)
    if (!divider_reset_n) half_divided <= 1'b0;
    else if (skip_half_pulse) skip_half_pulse <= 1'b0;
    else half_divided <= ~half_divided;

  initial begin
    if (!$value$plusargs("half_skew_ps=%f", half_skew_ps)) half_skew_ps = 0.0;
    half_delay_ns = 0.5 + half_skew_ps / 1000.0;
  end
  always @(rx_divided) rx_word_clock <= #0.5 rx_divided;
  always @(half_divided) rx_half_clock <= #(half_delay_ns) half_divided;

  // The transmit part answers reads only while the case lets it. Each armed hold holds back
  // the next answer that carries its address by its number of register cycles; answers due in
  // the same cycle follow each other in the order they came.
  localparam int QUEUE = 4;
  logic [15:0] queued_data [QUEUE];
  logic [7:0] queued_address [QUEUE];
  int queued_due [QUEUE];
  bit queued [QUEUE];
  bit queued_late [QUEUE];
  logic [7:0] hold_address [2];
  int hold_cycles [2];
  bit hold_armed [2];
  logic [15:0] delivered_data = '0;
  logic [7:0] delivered_address = '0;
  logic delivered_valid = 1'b0;
  bit late_met_read = 1'b0, late_delivered = 1'b0;
  int answer_cycle = 0, delay, slot, first;

  initial for (int h = 0; h < 2; h++) hold_armed[h] = 1'b0;
  initial for (int q = 0; q < QUEUE; q++) queued[q] = 1'b0;

  always @(negedge register_clock) begin
    answer_cycle++;
    if (tx_read_valid && answer_reads) begin
      delay = 0;
      slot = -1;
      for (int h = 0; h < 2; h++)
        if (slot < 0 && hold_armed[h] && tx_read_address == hold_address[h]) begin
          delay = hold_cycles[h];
          hold_armed[h] = 1'b0;
          slot = h;
        end
      for (int q = 0; q < QUEUE; q++)
        if (!queued[q] && delay >= 0) begin
          queued[q] = 1'b1;
          queued_data[q] = tx_read_data;
          queued_address[q] = tx_read_address;
          queued_due[q] = answer_cycle + delay;
          queued_late[q] = slot == 0;
          delay = -1;
        end
      if (delay >= 0) $fatal(1, "bench: more than %0d answers held back", QUEUE);
    end
    delivered_valid = 1'b0;
    first = -1;
    for (int q = 0; q < QUEUE; q++)
      if (queued[q] && queued_due[q] <= answer_cycle && (first < 0 || queued_due[q] < queued_due[first])) first = q;
    if (first >= 0) begin
      delivered_valid = 1'b1;
      delivered_data = queued_data[first];
      delivered_address = queued_address[first];
      queued[first] = 1'b0;
      if (queued_late[first]) begin
        late_delivered = 1'b1;
        late_met_read = rx.train.host_read_pending || rx.train.engine_read_pending;
      end
    end
  end
  assign remote_read_valid = delivered_valid;
  assign remote_read_data = delivered_data;
  assign remote_read_address = delivered_address;

  elam_tx #(.LANES(LANES)) tx (
    .register_clock, .reset_n,
    .address(remote_address), .write_data(remote_write_data), .write(remote_write), .read(remote_read),
    .read_data(tx_read_data), .read_valid(tx_read_valid), .read_address(tx_read_address),
    .word_clock(tx_word_clock), .data_in, .tx_msb, .tx_lsb, .launch_tap);

  elam_rx #(.LANES(LANES), .TAPS(40)) rx (
    .register_clock, .reset_n,
    .address, .write_data, .write, .read, .read_data, .read_valid,
    .remote_address, .remote_write_data, .remote_write, .remote_read, .remote_read_data, .remote_read_valid,
    .remote_read_address,
    .word_clock(rx_word_clock), .half_clock(rx_half_clock),
    .rx_msb_a, .rx_lsb_a, .rx_msb_b, .rx_lsb_b, .rx_data,
    .slicer_code, .ctle_cal, .divider_reset_n, .training_done, .good_lanes);

  // pattern
  initial begin
    logic [6:0] state;
    logic bit_value [2*PERIOD];
    state = 7'h7F;
    for (int n = 0; n < 2*PERIOD; n++) begin
      bit_value[n] = state[6] ^ state[5];
      state = {state[5:0], bit_value[n]};
    end
    for (int k = 0; k < PERIOD; k++) pattern_level[k] = {bit_value[2*k], bit_value[2*k+1]};
  end

  int refresh_count = 0, search_count = 0;

  bit matched;

  function int pattern_start(input logic [7:0] msb, input logic [7:0] lsb);
    search_count++;
    for (int start = 0; start < PERIOD; start++) begin
      matched = 1'b1;
      for (int j = 0; j < 8; j++)
        if (pattern_level[(start + j) % PERIOD] != {msb[j], lsb[j]}) matched = 1'b0;
      if (matched) return start;
    end
    return -1;
  endfunction

  // Channel: the pattern position of the transmitted word, carried for LATENCY words, and
  // the words themselves. A word of PRBS15 or PRBS31 has no position in the table's PRBS7
  // pattern and is marked OTHER_PATTERN; its symbols take the table's sample of a symbol of
  // PRBS7 with the same level and the same neighbours.
  localparam int IDLE_LINE = -1;
  localparam int OTHER_PATTERN = -2;
  int sent_start [LATENCY];
  logic [15:0] sent_words [LATENCY+1];
  int tracked, slip, tap_changes, last_search_change_ns, divider_reset_ns, unequal_lanes;
  logic [15:0] pattern_word [PERIOD];
  logic [15:0] sent_word;
  int context_at [64];

  initial begin
    tracked = IDLE_LINE;
    unequal_lanes = 0;
    for (int d = 0; d < LATENCY; d++) sent_start[d] = IDLE_LINE;
    for (int d = 0; d <= LATENCY; d++) sent_words[d] = '0;
    #0;
    for (int start = 0; start < PERIOD; start++)
      for (int j = 0; j < 8; j++)
        {pattern_word[start][8+j], pattern_word[start][j]} = pattern_level[(start + j) % PERIOD];
    for (int c = 0; c < 64; c++) context_at[c] = -1;
    for (int k = PERIOD - 1; k >= 0; k--)
      context_at[{pattern_level[(k + PERIOD - 1) % PERIOD], pattern_level[k], pattern_level[(k + 1) % PERIOD]}] = k;
    for (int c = 0; c < 64; c++) if (context_at[c] < 0) $fatal(1, "bench: context %0d missing from the pattern", c);
  end

  // every lane carries the one generator's pattern, so lane 0 stands for all
  always @(posedge tx_word_clock) begin
    sent_word = {tx_msb[7:0], tx_lsb[7:0]};
    if (tx_msb != {LANES{tx_msb[7:0]}} || tx_lsb != {LANES{tx_lsb[7:0]}}) unequal_lanes++;
    if (tx.pattern != 2'd0) tracked = OTHER_PATTERN;
    else if (tracked >= 0 && sent_word == pattern_word[(tracked + 8) % PERIOD]) tracked = (tracked + 8) % PERIOD;
    else if (sent_word != 0) tracked = pattern_start(tx_msb[7:0], tx_lsb[7:0]);
    else tracked = IDLE_LINE;
    for (int d = LATENCY - 1; d > 0; d--) sent_start[d] = sent_start[d-1];
    sent_start[0] = tracked;
    for (int d = LATENCY; d > 0; d--) sent_words[d] = sent_words[d-1];
    sent_words[0] = sent_word;
  end

  // behavioural receiver: decisions are cached for every pattern position and refreshed
  // when a lane's codes, the tap or cal change
  logic [LANES*4-1:0] cached_msb_a [PERIOD];
  logic [LANES*4-1:0] cached_lsb_a [PERIOD];
  logic [LANES*4-1:0] cached_msb_b [PERIOD];
  logic [LANES*4-1:0] cached_lsb_b [PERIOD];
  logic [LANES*4-1:0] idle_msb_a, idle_lsb_a, idle_msb_b, idle_lsb_b;
  logic dirty [LANES];
  logic [LANES*48-1:0] cached_codes;
  logic [5:0] cached_tap;
  logic [LANES-1:0] cached_cal;
  logic table_ready = 1'b0;

  // static and inline on purpose: calls and automatic variables are slow in Icarus
  int threshold_uv [6];
  int tap_in_use, low_uv, input_uv, agree, best_agree, context_entry;
  int shift_of [LANES];
  int shift_tap [LANES];
  logic [1:0] context_a [LANES][64];
  logic [1:0] context_b [LANES][64];
  logic [1:0] level_a [PERIOD];
  logic [1:0] level_b [PERIOD];
  logic [2:0] thermometer;
  logic [1:0] idle_a, idle_b;

  task refresh(input int lane);
    if (ctle_cal[lane]) refresh_calibration(lane);
    else refresh_data(lane);
  endtask

  task refresh_data(input int lane);
    tap_in_use = launch_tap < table_taps ? int'(launch_tap) : table_taps - 1;
    for (int s = 0; s < 6; s++)
      threshold_uv[s] = dac_offset_uv + $signed(slicer_code[(lane*6 + s)*8 +: 8]) * step_uv - offset_uv[lane][s];
    for (int k = 0; k < PERIOD; k++) begin
      input_uv = ctle_cal[lane] ? cal_uv[lane] : sample_uv[lane][tap_in_use][k];
      thermometer = {input_uv > threshold_uv[2], input_uv > threshold_uv[1], input_uv > threshold_uv[0]};
      level_a[k] = {thermometer[1], ^thermometer};
      thermometer = {input_uv > threshold_uv[5], input_uv > threshold_uv[4], input_uv > threshold_uv[3]};
      level_b[k] = {thermometer[1], ^thermometer};
    end
    for (int start = 0; start < PERIOD; start++)
      for (int i = 0; i < 4; i++) begin
        {cached_msb_a[start][lane*4+i], cached_lsb_a[start][lane*4+i]} = level_a[(start + 2*i) % PERIOD];
        {cached_msb_b[start][lane*4+i], cached_lsb_b[start][lane*4+i]} = level_b[(start + 2*i + 1) % PERIOD];
      end

    // The symbol that a tap's samples carry is the one whose MSB the trimmed middle threshold
    // reads best among the pattern shifted by -2 to 2 symbols; the decision for a symbol of
    // another pattern is made on the sample that carries a PRBS7 symbol of its context.
    if (shift_tap[lane] != tap_in_use) begin
      best_agree = -1;
      for (int d = -2; d <= 2; d++) begin
        agree = 0;
        for (int k = 0; k < PERIOD; k++)
          if ((sample_uv[lane][tap_in_use][k] > cal_uv[lane]) == pattern_level[(k + d + PERIOD) % PERIOD][1]) agree++;
        if (agree > best_agree) begin
          best_agree = agree;
          shift_of[lane] = d;
        end
      end
      shift_tap[lane] = tap_in_use;
    end
    for (int c = 0; c < 64; c++) begin
      context_entry = (context_at[c] - shift_of[lane] + PERIOD) % PERIOD;
      input_uv = sample_uv[lane][tap_in_use][context_entry];
      thermometer = {input_uv > threshold_uv[2], input_uv > threshold_uv[1], input_uv > threshold_uv[0]};
      context_a[lane][c] = {thermometer[1], ^thermometer};
      thermometer = {input_uv > threshold_uv[5], input_uv > threshold_uv[4], input_uv > threshold_uv[3]};
      context_b[lane][c] = {thermometer[1], ^thermometer};
    end

    // an idle line sits at level 0, taken as the lowest sample at this tap
    low_uv = sample_uv[lane][tap_in_use][0];
    for (int k = 0; k < PERIOD; k++)
      if (sample_uv[lane][tap_in_use][k] < low_uv) low_uv = sample_uv[lane][tap_in_use][k];
    if (ctle_cal[lane]) low_uv = cal_uv[lane];
    thermometer = {low_uv > threshold_uv[2], low_uv > threshold_uv[1], low_uv > threshold_uv[0]};
    idle_a = {thermometer[1], ^thermometer};
    thermometer = {low_uv > threshold_uv[5], low_uv > threshold_uv[4], low_uv > threshold_uv[3]};
    idle_b = {thermometer[1], ^thermometer};
    idle_msb_a[lane*4 +: 4] = {4{idle_a[1]}};
    idle_lsb_a[lane*4 +: 4] = {4{idle_a[0]}};
    idle_msb_b[lane*4 +: 4] = {4{idle_b[1]}};
    idle_lsb_b[lane*4 +: 4] = {4{idle_b[0]}};
    dirty[lane] = 1'b0;
    refresh_count++;
  endtask

  // with cal asserted a lane sees one input, the CTLE's own offset
  logic [LANES*4-1:0] cal_mask, cal_msb_a, cal_lsb_a, cal_msb_b, cal_lsb_b;

  task refresh_calibration(input int lane);
    for (int s = 0; s < 6; s++)
      threshold_uv[s] = dac_offset_uv + $signed(slicer_code[(lane*6 + s)*8 +: 8]) * step_uv - offset_uv[lane][s];
    input_uv = cal_uv[lane];
    thermometer = {input_uv > threshold_uv[2], input_uv > threshold_uv[1], input_uv > threshold_uv[0]};
    idle_a = {thermometer[1], ^thermometer};
    thermometer = {input_uv > threshold_uv[5], input_uv > threshold_uv[4], input_uv > threshold_uv[3]};
    idle_b = {thermometer[1], ^thermometer};
    cal_msb_a[lane*4 +: 4] = {4{idle_a[1]}};
    cal_lsb_a[lane*4 +: 4] = {4{idle_a[0]}};
    cal_msb_b[lane*4 +: 4] = {4{idle_b[1]}};
    cal_lsb_b[lane*4 +: 4] = {4{idle_b[0]}};
    dirty[lane] = 1'b0;
    refresh_count++;
  endtask

  always @(posedge rx_source_clock) if (table_ready) begin
    if (slicer_code !== cached_codes || ctle_cal !== cached_cal || launch_tap !== cached_tap) begin
      for (int l = 0; l < LANES; l++)
        if (slicer_code[l*48 +: 48] !== cached_codes[l*48 +: 48] || ctle_cal[l] !== cached_cal[l] ||
            launch_tap !== cached_tap) dirty[l] = 1'b1;
      cached_codes = slicer_code;
      cached_cal = ctle_cal;
      for (int l = 0; l < LANES; l++) cal_mask[l*4 +: 4] = {4{ctle_cal[l]}};
      cached_tap = launch_tap;
      for (int l = 0; l < LANES; l++) if (dirty[l]) refresh(l);
    end
  end

  int line_start;
  logic [LANES*4-1:0] next_msb_a, next_lsb_a, next_msb_b, next_lsb_b;

  // the words handed to the receive part at each word-clock edge, kept only while the
  // gearbox is checked because the copy is slow in Icarus
  localparam int HISTORY = 8;
  logic [LANES*16-1:0] delivered [HISTORY];
  logic recording = 1'b0;
  int word_edges = 0;
  realtime last_word_edge = 0.0;

  // sent symbols around the word on the line, from the word before it to the word after it
  logic [1:0] around [24];
  int at;

  always @(posedge rx_word_clock) if (table_ready) begin
    line_start = sent_start[LATENCY-1];
    if (line_start == OTHER_PATTERN) begin
      for (int j = 0; j < 8; j++) begin
        around[j] = {sent_words[LATENCY][8+j], sent_words[LATENCY][j]};
        around[8+j] = {sent_words[LATENCY-1][8+j], sent_words[LATENCY-1][j]};
        around[16+j] = {sent_words[LATENCY-2][8+j], sent_words[LATENCY-2][j]};
      end
      for (int l = 0; l < LANES; l++)
        for (int i = 0; i < 4; i++) begin
          at = 8 + 2*i + shift_of[l];
          {next_msb_a[l*4+i], next_lsb_a[l*4+i]} = context_a[l][{around[at-1], around[at], around[at+1]}];
          at = 9 + 2*i + shift_of[l];
          {next_msb_b[l*4+i], next_lsb_b[l*4+i]} = context_b[l][{around[at-1], around[at], around[at+1]}];
        end
      next_msb_a = (next_msb_a & ~cal_mask) | (cal_msb_a & cal_mask);
      next_lsb_a = (next_lsb_a & ~cal_mask) | (cal_lsb_a & cal_mask);
      next_msb_b = (next_msb_b & ~cal_mask) | (cal_msb_b & cal_mask);
      next_lsb_b = (next_lsb_b & ~cal_mask) | (cal_lsb_b & cal_mask);
    end else if (line_start < 0) begin
      next_msb_a = (idle_msb_a & ~cal_mask) | (cal_msb_a & cal_mask);
      next_lsb_a = (idle_lsb_a & ~cal_mask) | (cal_lsb_a & cal_mask);
      next_msb_b = (idle_msb_b & ~cal_mask) | (cal_msb_b & cal_mask);
      next_lsb_b = (idle_lsb_b & ~cal_mask) | (cal_lsb_b & cal_mask);
    end else begin
      line_start = (line_start + slip) % PERIOD;
      next_msb_a = (cached_msb_a[line_start] & ~cal_mask) | (cal_msb_a & cal_mask);
      next_lsb_a = (cached_lsb_a[line_start] & ~cal_mask) | (cal_lsb_a & cal_mask);
      next_msb_b = (cached_msb_b[line_start] & ~cal_mask) | (cal_msb_b & cal_mask);
      next_lsb_b = (cached_lsb_b[line_start] & ~cal_mask) | (cal_lsb_b & cal_mask);
    end
    rx_msb_a <= next_msb_a;
    rx_lsb_a <= next_lsb_a;
    rx_msb_b <= next_msb_b;
    rx_lsb_b <= next_lsb_b;

    // symbol k of a lane's word at bits 2k+1 (MSB) and 2k, in the order A0 B0 A1 B1 ...
    if (recording) begin
      for (int l = 0; l < LANES; l++)
        for (int i = 0; i < 4; i++) begin
          delivered[word_edges % HISTORY][l*16 + 4*i +: 2] = {next_msb_a[l*4+i], next_lsb_a[l*4+i]};
          delivered[word_edges % HISTORY][l*16 + 4*i + 2 +: 2] = {next_msb_b[l*4+i], next_lsb_b[l*4+i]};
        end
      word_edges++;
      last_word_edge = $realtime;
    end
  end

  // a runt on the forwarded clock at a tap change moves the word boundary by two symbols
  always @(launch_tap) if (table_ready && reset_n) begin
    tap_changes++;
    last_search_change_ns = int'($time);
    if (slip_at_change > 0 && tap_changes == slip_at_change) begin
      slip = 2;
      $display("bench: word slipped by two symbols at tap change %0d (tap %0d)", tap_changes, launch_tap);
    end
  end

  always @(negedge divider_reset_n) begin
    slip = 0;
    divider_reset_ns = int'($time);
  end

  // the transmit pattern that the adaptation of lane 0 saw
  logic [1:0] adapted_pattern = 2'd0;
  always @(rx.train.step) if (rx.train.step == 3'd5) adapted_pattern = tx.pattern;

  // training trace of lane 0
  int trace_file;
  always @(slicer_code[0 +: 48] or launch_tap or rx.train.step)
    if (trace_file != 0 && reset_n)
      $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, rx.train.step, launch_tap,
                $signed(slicer_code[0 +: 8]), $signed(slicer_code[8 +: 8]), $signed(slicer_code[16 +: 8]),
                $signed(slicer_code[24 +: 8]), $signed(slicer_code[32 +: 8]), $signed(slicer_code[40 +: 8]));
  always @(rx.train.step) if (trace_file != 0) $fflush(trace_file);

  // host bus
  task automatic register_write(input logic [9:0] where, input logic [15:0] value);
    @(negedge register_clock);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge register_clock);
    write = 1'b0;
  endtask

  // a transmit register takes three cycles, and one that is not answered ends in its time-out
  int read_cycles;

  task automatic read_answer(output logic [15:0] value);
    read = 1'b0;
    value = 16'hxxxx;
    for (read_cycles = 1; read_cycles <= 64; read_cycles++) begin
      if (read_valid) begin
        value = read_data;
        break;
      end
      @(negedge register_clock);
    end
  endtask

  task automatic register_read(input logic [9:0] where, output logic [15:0] value);
    @(negedge register_clock);
    address = where;
    read = 1'b1;
    @(negedge register_clock);
    read_answer(value);
  endtask

  task automatic check(input bit condition, input string name, input string detail);
    if (condition) $display("check %s pass %s", name, detail);
    else begin
      failures++;
      $display("check %s FAIL %s", name, detail);
    end
  endtask

  // training
  int cycles_used;

  task automatic train(output logic [15:0] status);
    register_write(10'h004, 16'(table_taps));
    register_write(10'h000, 16'h0001);
    wait_done(status);
  endtask

  // a PRBS15 count of PRBS7 words errs throughout, so a late answer from it cannot pass
  int measure_lane;

  task automatic wait_idle(output logic [15:0] status);
    cycles_used = 0;
    status = 16'h0001;
    while (status[0] && cycles_used < cycle_limit) begin
      register_read(10'h001, status);
      cycles_used += read_cycles + 1;
    end
  endtask

  task automatic wait_step(input logic [2:0] wanted);
    for (int c = 0; c < cycle_limit && rx.train.step != wanted; c++) @(negedge register_clock);
  endtask

  // a read of the transmit part's tap that meets the engine's own read at the start of the
  // phase search, with the transmit part's answers stopped
  task automatic unanswered_tap_read(output logic [15:0] value);
    wait_step(3'd3);
    answer_reads = 1'b0;
    address = 10'h101;
    read = 1'b1;
    @(negedge register_clock);
    read_answer(value);
  endtask

  task automatic wait_done(output logic [15:0] status);
    cycles_used = 0;
    status = 16'h0000;
    while (cycles_used < cycle_limit) begin
      repeat (200) @(posedge register_clock);
      cycles_used += 200;
      register_read(10'h001, status);
      if (status[1]) break;
    end
    $display("bench: training took %0d register cycles, status 0x%04h", cycles_used, status);
  endtask

  logic [15:0] lane_status [LANES];

  task automatic read_lanes(output logic [15:0] mask, output logic [15:0] tap);
    logic [15:0] value;
    register_read(10'h002, mask);
    register_read(10'h003, tap);
    for (int l = 0; l < LANES; l++) begin
      register_read(10'h020 + 10'(l), value);
      lane_status[l] = value;
    end
  endtask

  // position in the pattern of a lane's 32-bit word, or -1 when it is found nowhere
  function int word_position(input logic [31:0] value);
    for (int start = 0; start < PERIOD; start++) begin
      matched = 1'b1;
      for (int k = 0; k < 16 && matched; k++)
        if (pattern_level[(start + k) % PERIOD] !== value[2*k +: 2]) matched = 1'b0;
      if (matched) return start;
    end
    return -1;
  endfunction

  // received words after training, as a register on the half clock takes them. Each lane's
  // words must continue the sent sequence from where its first word lies in it, none may be
  // all zeros, and no more than 7 equal MSBs may follow each other. Each word must also be
  // the pair that the receive inputs carried two and three word-clock edges before the
  // nearest one.
  int data_errors, zero_words, long_runs, gearbox_errors, unaligned_words;

  task automatic count_errors(input logic [15:0] mask, input int words);
    int position [LANES];
    int run [LANES];
    logic last_msb [LANES];
    logic [31:0] value, expected;
    int nearest;
    data_errors = 0;
    zero_words = 0;
    long_runs = 0;
    gearbox_errors = 0;
    unaligned_words = 0;
    for (int l = 0; l < LANES; l++) begin
      position[l] = -1;
      run[l] = 0;
      last_msb[l] = 1'bx;
    end
    recording = 1'b1;
    repeat (2) @(posedge rx_half_clock);
    repeat (words) begin
      @(posedge rx_half_clock);
      nearest = ($realtime - last_word_edge > 2.0) ? word_edges : word_edges - 1;
      for (int l = 0; l < LANES; l++) if (mask[l]) begin
        value = rx_data[l*32 +: 32];

        expected = {delivered[(nearest - 2) % HISTORY][l*16 +: 16], delivered[(nearest - 3) % HISTORY][l*16 +: 16]};
        if (value !== expected) gearbox_errors++;

        if (value == '0) zero_words++;
        for (int k = 0; k < 16; k++) begin
          if (value[2*k+1] === last_msb[l]) run[l]++;
          else run[l] = 1;
          last_msb[l] = value[2*k+1];
          if (run[l] > 7) long_runs++;
        end

        if (position[l] < 0) begin
          position[l] = word_position(value);
          if (position[l] < 0) begin
            unaligned_words++;
            data_errors += 32;
          end
        end else
          for (int k = 0; k < 16; k++)
            for (int b = 0; b < 2; b++)
              if (value[2*k + b] !== pattern_level[(position[l] + k) % PERIOD][b]) data_errors++;
        if (position[l] >= 0) position[l] = (position[l] + 16) % PERIOD;
      end
    end
    recording = 1'b0;
  endtask

  // whether a lane's middle slicer, at its trimmed zero (the CTLE offset), reads the pattern's
  // MSB at a tap, with at least the given margin; a tap may sample a neighbouring symbol
  // of the pattern, so shifts of up to two symbols pass
  function bit lane_reads(input int l, input int t, input int margin_uv);
    int margin;
    bit pass;
    for (int shift = -2; shift <= 2; shift++) begin
      pass = 1'b1;
      for (int k = 0; k < PERIOD; k++) begin
        margin = sample_uv[l][t][k] - cal_uv[l];
        if ((margin > 0) != pattern_level[(k + shift + PERIOD) % PERIOD][1] || (margin > -margin_uv && margin < margin_uv))
          pass = 1'b0;
      end
      if (pass) return 1'b1;
    end
    return 1'b0;
  endfunction

  // expected tap: the centre of the earliest run of at least three taps that every lane of
  // the mask reads without error with the given margin, the search's own rule
  function int reference_tap(input logic [15:0] mask, input int margin_uv);
    int start, length;
    bit all;
    start = -1;
    length = 0;
    for (int t = 0; t <= table_taps; t++) begin
      all = t < table_taps;
      for (int l = 0; l < LANES; l++) if (mask[l] && t < table_taps && !lane_reads(l, t, margin_uv)) all = 1'b0;
      if (all) begin
        if (length == 0) start = t;
        length++;
      end else begin
        if (length >= 3) return start + (length - 1) / 2;
        length = 0;
      end
    end
    return -1;
  endfunction

  // the lanes of the mask that read the pattern at a tap with two DAC steps of margin
  function int lanes_without_margin(input logic [15:0] mask, input int t);
    int count;
    count = 0;
    for (int l = 0; l < LANES; l++) if (mask[l] && !lane_reads(l, t, 2*step_uv)) count++;
    return count;
  endfunction

  // the lanes that the table lets through, and the stuck lanes that it does not
  task automatic check_trained(input logic [15:0] expected_mask, input string label);
    logic [15:0] status, mask, tap, value;
    int reference, reference_step;
    register_read(10'h001, status);
    read_lanes(mask, tap);
    check(status[1] && !status[0], {label, "_done"}, $sformatf("status 0x%04h", status));
    check(!status[2], {label, "_slice_ok"}, $sformatf("status 0x%04h", status));
    check(!status[15] && !status[13] && !status[14], {label, "_check_flags_clear"},
          $sformatf("status 0x%04h (bit 13 unlocked, 14 loss of signal, 15 gearbox realigned)", status));
    check(mask == expected_mask, {label, "_mask"}, $sformatf("mask 0x%04h expected 0x%04h", mask, expected_mask));
    $display("result tap = %0d", tap);
    // The trim leaves each middle threshold within one DAC step of the calibration level, so
    // a tap whose samples come closer than that may pass or fail in the logic. The tap must
    // match the rule on the map of taps read with any margin or on the map read with a step.
    reference = reference_tap(expected_mask, 1);
    reference_step = reference_tap(expected_mask, step_uv);
    check((reference >= 0 && (int'(tap) - reference) <= 1 && (reference - int'(tap)) <= 1) ||
          (reference_step >= 0 && (int'(tap) - reference_step) <= 1 && (reference_step - int'(tap)) <= 1),
          {label, "_tap_reference"},
          $sformatf("tap %0d reference %0d, %0d with a DAC step of margin", tap, reference, reference_step));
    check(int'(tap) < table_taps && lanes_without_margin(expected_mask, int'(tap)) == 0, {label, "_tap_margin"},
          $sformatf("tap %0d, lanes without two steps of margin %0d", tap,
                    int'(tap) < table_taps ? lanes_without_margin(expected_mask, int'(tap)) : LANES));
    if (expect_tap >= 0) check(int'(tap) == expect_tap, {label, "_tap_unchanged"}, $sformatf("tap %0d expected %0d", tap, expect_tap));
    check(launch_tap == tap[5:0], {label, "_tap_written"}, $sformatf("transmit tap %0d", launch_tap));
    for (int l = 0; l < LANES; l++)
      if (expected_mask[l]) begin
        $display("lane %0d codes %0d %0d %0d %0d %0d %0d", l,
                 $signed(slicer_code[(l*6+0)*8 +: 8]), $signed(slicer_code[(l*6+1)*8 +: 8]),
                 $signed(slicer_code[(l*6+2)*8 +: 8]), $signed(slicer_code[(l*6+3)*8 +: 8]),
                 $signed(slicer_code[(l*6+4)*8 +: 8]), $signed(slicer_code[(l*6+5)*8 +: 8]));
      end
    count_errors(mask, 2000);
    check(data_errors == 0, {label, "_data_errors"},
          $sformatf("%0d bit errors against the sent sequence in 2000 words of every good lane, %0d words found nowhere in it",
                    data_errors, unaligned_words));
    check(zero_words == 0, {label, "_data_nonzero"}, $sformatf("%0d all-zero words", zero_words));
    check(long_runs == 0, {label, "_data_runs"}, $sformatf("%0d MSBs that extend a run of 7 equal ones or zeros", long_runs));
    check(gearbox_errors == 0, {label, "_gearbox"},
          $sformatf("%0d words that are not the pair of words delivered before the half clock's edge", gearbox_errors));
    register_read(10'h013, value);
    check((value & expected_mask) == expected_mask, {label, "_check_pass"}, $sformatf("0x%04h", value));
    register_read(10'h011, value);
    check(value == 0, {label, "_bit_errors"}, $sformatf("%0d", value));
    check(divider_reset_ns > last_search_change_ns, {label, "_divider_reset_after_search"},
          $sformatf("last tap change %0d ns, divider reset %0d ns", last_search_change_ns, divider_reset_ns));
  endtask

  // MEASURE on COUNTER_LANE in a pattern, with its error counts and the status after it
  string pattern_name [3] = '{"prbs7", "prbs15", "prbs31"};

  task automatic measure(input logic [1:0] pattern, output logic [15:0] bit_errors,
                         output logic [15:0] symbol_errors, output logic [15:0] status);
    register_write(10'h000, {12'd0, pattern, 2'b10});
    wait_idle(status);
    register_read(10'h011, bit_errors);
    register_read(10'h012, symbol_errors);
  endtask

  // the transmit part stopped and restarted in a pattern, through the host bus
  task automatic transmit_pattern(input logic [1:0] pattern);
    register_write(10'h100, 16'h0000);
    register_write(10'h100, {13'd0, pattern, 1'b1});
    repeat (20) @(posedge register_clock);
  endtask

  task automatic check_failed_lane(input int lane, input logic [2:0] step, input string label);
    logic [15:0] lane_status;
    register_read(10'h020 + 10'(lane), lane_status);
    check(!lane_status[0] && lane_status[4:2] == step, {label, "_lane_flagged"},
          $sformatf("lane %0d status 0x%02h (step %0d, slicer %0d, timed out %0d)", lane, lane_status,
                    lane_status[4:2], lane_status[7:5], lane_status[1]));
  endtask

  // table
  task automatic load_table();
    int file, count, value;
    file = $fopen(table_path, "r");
    if (file == 0) $fatal(1, "bench: cannot open table %s", table_path);
    count = $fscanf(file, "%d %d %d %d %d", table_lanes, table_taps, table_symbols, step_uv, dac_offset_uv);
    if (count != 5 || table_lanes != LANES || table_symbols != PERIOD || table_taps < 2 || table_taps > MAX_TAPS - 1)
      $fatal(1, "bench: table header not usable");
    for (int l = 0; l < LANES; l++)
      for (int s = 0; s < 6; s++) begin
        if ($fscanf(file, "%d", value) != 1) $fatal(1, "bench: table offsets short");
        offset_uv[l][s] = value;
      end
    for (int l = 0; l < LANES; l++) begin
      if ($fscanf(file, "%d", value) != 1) $fatal(1, "bench: table CTLE offsets short");
      cal_uv[l] = value;
    end
    for (int l = 0; l < LANES; l++)
      for (int t = 0; t < table_taps; t++)
        for (int k = 0; k < PERIOD; k++) begin
          if ($fscanf(file, "%d", value) != 1) $fatal(1, "bench: table samples short");
          sample_uv[l][t][k] = value;
        end
    if ($fscanf(file, "%d", value) == 1) $fatal(1, "bench: table longer than its header");
    $fclose(file);
  endtask

  int stop_ns;
  initial if ($value$plusargs("stop_ns=%d", stop_ns)) begin
    #(stop_ns);
    $display("bench: stopped at %0d ns, step %0d lane %0d, %0d refreshes, %0d searches", $time, rx.train.step, rx.train.lane, refresh_count, search_count);
    $finish;
  end

  // cases
  int search_cycles;

  initial begin
    logic [15:0] status, mask, value, bits, symbols, second;
    int reads, stalled, cycles;
    failures = 0;
    tap_changes = 0;
    slip = 0;
    divider_reset_ns = -1;
    last_search_change_ns = 0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bench: no case");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "bench: no table");
    if (!$value$plusargs("fault_lane=%d", fault_lane)) fault_lane = -1;
    if (!$value$plusargs("expect_tap=%d", expect_tap)) expect_tap = -1;
    if (!$value$plusargs("cycles=%d", cycle_limit)) cycle_limit = 600000;
    slip_at_change = 0;
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) trace_file = $fopen(trace_path, "w");
    load_table();
    for (int l = 0; l < LANES; l++) begin
      shift_tap[l] = -1;
      shift_of[l] = 0;
    end
    cal_mask = '0;
    {cal_msb_a, cal_lsb_a, cal_msb_b, cal_lsb_b} = '0;
    refresh_all();
    if (!$test$plusargs("noreceiver")) table_ready = 1'b1;

    repeat (10) @(posedge register_clock);
    reset_n = 1'b1;
    repeat (10) @(posedge register_clock);

    if (case_name == "good" || case_name == "half_early" || case_name == "half_late") begin
      $display("bench: half clock %0.0f ps from the word clock", half_skew_ps);
      train(status);
      check_trained(16'hFFFF, case_name);
    end else if (case_name == "unanswered_read") begin
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, 16'h0001);
      unanswered_tap_read(value);
      check(value === 16'hDEAD && read_cycles <= 34, "unanswered_read_error_value",
            $sformatf("0x%04h after %0d cycles", value, read_cycles));
      answer_reads = 1'b1;
      register_read(10'h001, status);
      check(status[12] && status[0], "unanswered_read_flagged", $sformatf("status 0x%04h", status));
      wait_done(status);
      check_trained(16'hFFFF, "unanswered_read");
    end else if (case_name == "silent_transmit") begin
      // the answers stay stopped, so the search cannot read the tap either
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, 16'h0001);
      unanswered_tap_read(value);
      check(value === 16'hDEAD && read_cycles <= 34, "silent_transmit_error_value",
            $sformatf("0x%04h after %0d cycles", value, read_cycles));
      search_cycles = read_cycles;
      while (!training_done && search_cycles < cycle_limit) begin
        @(posedge register_clock);
        search_cycles++;
      end
      wait_done(status);
      check(status[1] && status[2] && status[3], "silent_transmit_timeout", $sformatf("status 0x%04h", status));
      check(search_cycles <= 16 * 4096 + 16, "silent_transmit_within_limit",
            $sformatf("%0d register cycles in the phase search against %0d", search_cycles, 16 * 4096));
      read_lanes(mask, value);
      check(mask == 16'h0000, "silent_transmit_mask", $sformatf("0x%04h", mask));
      for (int l = 0; l < LANES; l++)
        check(lane_status[l][1] && lane_status[l][4:2] == 3'd3, $sformatf("silent_transmit_lane%0d", l),
              $sformatf("0x%02h", lane_status[l]));
    end else if (case_name == "measure_abort") begin
      // a MEASURE cut short by its time-out in the middle of its count, then a second one at once
      train(status);
      read_lanes(mask, value);
      measure_lane = 0;
      while (measure_lane < LANES - 1 && !mask[measure_lane]) measure_lane++;
      register_write(10'h010, 16'(measure_lane));
      register_write(10'h00F, 16'd2);
      register_write(10'h000, 16'h0006);
      wait_idle(status);
      register_read(10'h011, value);
      check(status[3] && value == 16'hFFFF, "measure_abort_timeout",
            $sformatf("status 0x%04h, bit errors 0x%04h after %0d cycles", status, value, cycles_used));
      register_write(10'h00F, 16'd512);
      register_write(10'h000, 16'h0002);
      wait_idle(status);
      register_read(10'h011, value);
      register_read(10'h013, mask);
      check(value == 0 && mask[measure_lane] && cycles_used >= 400, "measure_abort_fresh_count",
            $sformatf("lane %0d, %0d bit errors, pass 0x%04h, %0d cycles against at least 400 for a whole count", measure_lane, value,
                      mask, cycles_used));
    end else if (case_name == "calibration") begin
      train(status);
      check_trained(16'hFFFF & ~(16'd1 << fault_lane), "calibration");
      register_read(10'h020 + 10'(fault_lane), value);
      check(!value[0] && value[4:2] == 3'd2 && !value[1], "calibration_flagged_within_timeout",
            $sformatf("lane %0d status 0x%02h (step %0d, slicer %0d, timed out %0d)", fault_lane, value,
                      value[4:2], value[7:5], value[1]));
      if (!value[0] && value[4:2] == 3'd2 && !value[1]) $display("result calibration_flagged = 1");
      else $display("result calibration_flagged = 0");
    end else if (case_name == "stuck") begin
      train(status);
      check_trained(16'hFFFF & ~(16'd1 << fault_lane), "stuck");
      check_failed_lane(fault_lane, 3'd3, "stuck");
    end else if (case_name == "dead_clock") begin
      forwarded_alive = 1'b0;
      train(status);
      check(status[1], "dead_clock_ends", $sformatf("status 0x%04h after %0d cycles", status, cycles_used));
      check(status[2] && status[3], "dead_clock_timeout", $sformatf("status 0x%04h", status));
      read_lanes(mask, value);
      check(mask == 16'h0000, "dead_clock_mask", $sformatf("0x%04h", mask));
      for (int l = 0; l < LANES; l++)
        check(lane_status[l][1] && lane_status[l][4:2] == 3'd2, $sformatf("dead_clock_lane%0d", l),
              $sformatf("0x%02h", lane_status[l]));
    end else if (case_name == "reset") begin
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, 16'h0001);
      cycles_used = 0;
      while (rx.train.step != 3'd5 && cycles_used < cycle_limit) begin
        @(posedge register_clock);
        cycles_used++;
      end
      repeat (3000) @(posedge register_clock);
      #3 reset_n = 1'b0;
      repeat (5) @(posedge register_clock);
      #3 reset_n = 1'b1;
      repeat (10) @(posedge register_clock);
      register_read(10'h001, status);
      check(status == 16'h0000, "reset_status_cleared", $sformatf("0x%04h", status));
      check(slicer_code == '0 && ctle_cal == '0 && launch_tap == '0, "reset_outputs_cleared", "");
      register_read(10'h002, mask);
      check(mask == 16'h0000, "reset_mask_cleared", $sformatf("0x%04h", mask));
      train(status);
      check_trained(16'hFFFF, "reset");
    end else if (case_name == "slip") begin
      slip_at_change = 12;
      train(status);
      check(slip == 0 && tap_changes >= slip_at_change, "slip_happened_and_cleared",
            $sformatf("%0d tap changes", tap_changes));
      check_trained(16'hFFFF, "slip");
    end else if (case_name == "stopped_transmit") begin
      // a stopped transmitter reads as errors at full count in every pattern
      train(status);
      check_trained(16'hFFFF, case_name);
      register_write(10'h100, 16'h0000);
      repeat (20) @(posedge register_clock);
      for (int p = 0; p < 3; p++) begin
        measure(2'(p), bits, symbols, status);
        check(bits == 16'd16384 && symbols == 16'd8192 && status[13] && status[14] && !status[3],
              {"stopped_transmit_", pattern_name[p]},
              $sformatf("%0d bit and %0d symbol errors against 16384 and 8192, status 0x%04h", bits, symbols, status));
        $display("result stopped_bit_errors_%s = %0d", pattern_name[p], bits);
        $display("result stopped_symbol_errors_%s = %0d", pattern_name[p], symbols);
      end
    end else if (case_name == "clock_stop") begin
      // the word clock stops in the middle of a count, which times out; with the clock back,
      // the next MEASURE must count afresh
      train(status);
      check_trained(16'hFFFF, case_name);
      register_write(10'h00F, 16'd16);
      register_write(10'h000, 16'h0002);
      repeat (100) @(posedge register_clock);
      @(posedge rx_source_clock);
      #1 forwarded_alive = 1'b0;
      wait_idle(status);
      register_read(10'h011, value);
      check(status[3] && value == 16'hFFFF, "clock_stop_timeout",
            $sformatf("status 0x%04h, bit errors 0x%04h after %0d cycles", status, value, cycles_used));
      $display("result clock_stop_timed_out_bit_errors = %0d", value);
      @(negedge rx_source_clock);
      #1 forwarded_alive = 1'b1;
      register_write(10'h00F, 16'd512);
      measure(2'd0, bits, symbols, status);
      register_read(10'h013, mask);
      check(bits == 0 && symbols == 0 && mask[0] && !status[13] && !status[14] && cycles_used >= 400,
            "clock_stop_fresh_count",
            $sformatf("%0d bit and %0d symbol errors, pass 0x%04h, status 0x%04h, %0d cycles against at least 400 for a whole count",
                      bits, symbols, mask, status, cycles_used));
      $display("result clock_stop_fresh_bit_errors = %0d", bits);
      $display("result clock_stop_fresh_cycles = %0d", cycles_used);
    end else if (case_name == "late_answer") begin
      // a read of TX_LANES as the phase search begins is answered 34 cycles late, after its
      // time-out, and a read of TX_CONTROL follows at once
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, 16'h0001);
      wait_step(3'd3);
      hold_address[0] = 8'h02;
      hold_cycles[0] = 34;
      hold_armed[0] = 1'b1;
      hold_address[1] = 8'h00;
      hold_cycles[1] = 6;
      hold_armed[1] = 1'b1;
      register_read(10'h102, value);
      check(value === 16'hDEAD && read_cycles <= 34, "late_answer_error_value",
            $sformatf("0x%04h after %0d cycles", value, read_cycles));
      // the second read follows in the cycle of the first one's answer, and its own answer
      // takes six cycles, so that the late answer arrives while it waits
      address = 10'h100;
      read = 1'b1;
      @(negedge register_clock);
      read_answer(second);
      check(second === 16'h0001, "late_answer_second_read",
            $sformatf("TX_CONTROL read 0x%04h after %0d cycles", second, read_cycles));
      wait (late_delivered);
      check(late_met_read, "late_answer_met_a_read", "the late answer arrived while a read of the transmit part waited for its answer");
      $display("result late_answer_first_read = %0d", value);
      $display("result late_answer_second_read = %0d", second);
      wait_done(status);
      check_trained(16'hFFFF, case_name);
    end else if (case_name == "status_reads") begin
      // STATUS read on every register cycle from START to DONE
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, 16'h0001);
      @(negedge register_clock);
      address = 10'h001;
      read = 1'b1;
      reads = 0;
      stalled = 0;
      status = 16'h0001;
      for (cycles = 0; cycles < cycle_limit && !status[1]; cycles++) begin
        @(negedge register_clock);
        if (read_valid) begin
          status = read_data;
          reads++;
        end else stalled++;
      end
      read = 1'b0;
      $display("bench: training took %0d register cycles under status reads, status 0x%04h", cycles, status);
      check(status[1] && stalled == 0, "status_reads_answered",
            $sformatf("%0d reads answered, %0d cycles without an answer", reads, stalled));
      $display("result status_reads = %0d", reads);
      $display("result status_read_training_cycles = %0d", cycles);
      check_trained(16'hFFFF, case_name);
    end else if (case_name == "half_miss") begin
      // the half clock's divider stage misses one pulse after training
      train(status);
      check_trained(16'hFFFF, case_name);
      @(posedge rx_half_clock);
      skip_half_pulse = 1'b1;
      repeat (8) @(posedge rx_word_clock);
      register_read(10'h001, status);
      check(status[15], "half_miss_flagged", $sformatf("status 0x%04h", status));
      count_errors(good_lanes, 2000);
      check(gearbox_errors == 0 && data_errors == 0, "half_miss_realigned",
            $sformatf("%0d words that are not the pair of words delivered before the half clock's edge, %0d bit errors",
                      gearbox_errors, data_errors));
      $display("result half_miss_flag = %0d", status[15]);
      $display("result half_miss_mispaired_words = %0d", gearbox_errors);
    end else if (case_name == "prbs15" || case_name == "prbs31") begin
      // adaptation in the pattern, then MEASURE in it on a clean link
      value = (case_name == "prbs15") ? 16'd1 : 16'd2;
      register_write(10'h004, 16'(table_taps));
      register_write(10'h000, {12'd0, value[1:0], 2'b01});
      wait_done(status);
      check(adapted_pattern == value[1:0], {case_name, "_adapted_in_pattern"},
            $sformatf("transmit pattern %0d during adaptation", adapted_pattern));
      check_trained(16'hFFFF, case_name);
      transmit_pattern(value[1:0]);
      measure(value[1:0], bits, symbols, status);
      check(bits == 0 && symbols == 0 && !status[3] && !status[13] && !status[14], {case_name, "_check"},
            $sformatf("%0d bit and %0d symbol errors, status 0x%04h", bits, symbols, status));
      $display("result %s_bit_errors = %0d", case_name, bits);
      $display("result %s_symbol_errors = %0d", case_name, symbols);
    end else $fatal(1, "bench: unknown case %s", case_name);

    if (trace_file != 0) $fclose(trace_file);
    $display("result failures = %0d", failures);
    $finish;
  end

  task automatic refresh_all();
    for (int l = 0; l < LANES; l++) refresh(l);
  endtask
endmodule
