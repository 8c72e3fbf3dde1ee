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
  logic half_toggle = 1'b0;
  logic forwarded_alive = 1'b1;
  logic reset_n = 1'b0;
  logic rx_word_clock, rx_half_clock;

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
  logic [7:0] remote_address;
  logic [15:0] remote_write_data, remote_read_data;
  logic remote_write, remote_read, remote_read_valid;
  logic [LANES*16-1:0] data_in = '0;
  logic [LANES*8-1:0] tx_msb, tx_lsb;
  logic [5:0] launch_tap;
  logic [LANES*4-1:0] rx_msb_a = '0, rx_lsb_a = '0, rx_msb_b = '0, rx_lsb_b = '0;
  logic [LANES*32-1:0] rx_data;
  logic [LANES*48-1:0] slicer_code;
  logic [LANES-1:0] ctle_cal, good_lanes;
  logic divider_reset_n, training_done;

  // the receive dividers stop while they are reset
  assign rx_word_clock = rx_source_clock & forwarded_alive & divider_reset_n;
  always @(posedge rx_word_clock) half_toggle <= ~half_toggle;
  assign rx_half_clock = half_toggle;

  elam_tx #(.LANES(LANES)) tx (
    .register_clock, .reset_n,
    .address(remote_address), .write_data(remote_write_data), .write(remote_write), .read(remote_read),
    .read_data(remote_read_data), .read_valid(remote_read_valid),
    .word_clock(tx_word_clock), .data_in, .tx_msb, .tx_lsb, .launch_tap);

  elam_rx #(.LANES(LANES), .TAPS(40)) rx (
    .register_clock, .reset_n,
    .address, .write_data, .write, .read, .read_data, .read_valid,
    .remote_address, .remote_write_data, .remote_write, .remote_read, .remote_read_data, .remote_read_valid,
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

  // channel: the pattern position of the transmitted word, carried for LATENCY words
  int sent_start [LATENCY];
  int tracked, slip, tap_changes, last_search_change_ns, divider_reset_ns, unequal_lanes;
  logic [15:0] pattern_word [PERIOD];
  logic [15:0] sent_word;

  initial begin
    tracked = -1;
    unequal_lanes = 0;
    for (int d = 0; d < LATENCY; d++) sent_start[d] = -1;
    #0;
    for (int start = 0; start < PERIOD; start++)
      for (int j = 0; j < 8; j++)
        {pattern_word[start][8+j], pattern_word[start][j]} = pattern_level[(start + j) % PERIOD];
  end

  // every lane carries the one generator's pattern, so lane 0 stands for all
  always @(posedge tx_word_clock) begin
    sent_word = {tx_msb[7:0], tx_lsb[7:0]};
    if (tx_msb != {LANES{tx_msb[7:0]}} || tx_lsb != {LANES{tx_lsb[7:0]}}) unequal_lanes++;
    if (tracked >= 0 && sent_word == pattern_word[(tracked + 8) % PERIOD]) tracked = (tracked + 8) % PERIOD;
    else if (sent_word != 0) tracked = pattern_start(tx_msb[7:0], tx_lsb[7:0]);
    else tracked = -1;
    for (int d = LATENCY - 1; d > 0; d--) sent_start[d] = sent_start[d-1];
    sent_start[0] = tracked;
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
  int tap_in_use, low_uv, input_uv;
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

  always @(posedge rx_word_clock) if (table_ready) begin
    line_start = sent_start[LATENCY-1];
    if (line_start < 0) begin
      rx_msb_a <= (idle_msb_a & ~cal_mask) | (cal_msb_a & cal_mask);
      rx_lsb_a <= (idle_lsb_a & ~cal_mask) | (cal_lsb_a & cal_mask);
      rx_msb_b <= (idle_msb_b & ~cal_mask) | (cal_msb_b & cal_mask);
      rx_lsb_b <= (idle_lsb_b & ~cal_mask) | (cal_lsb_b & cal_mask);
    end else begin
      line_start = (line_start + slip) % PERIOD;
      rx_msb_a <= (cached_msb_a[line_start] & ~cal_mask) | (cal_msb_a & cal_mask);
      rx_lsb_a <= (cached_lsb_a[line_start] & ~cal_mask) | (cal_lsb_a & cal_mask);
      rx_msb_b <= (cached_msb_b[line_start] & ~cal_mask) | (cal_msb_b & cal_mask);
      rx_lsb_b <= (cached_lsb_b[line_start] & ~cal_mask) | (cal_lsb_b & cal_mask);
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

  task automatic register_read(input logic [9:0] where, output logic [15:0] value);
    @(negedge register_clock);
    address = where;
    read = 1'b1;
    @(negedge register_clock);
    read = 1'b0;
    value = 16'hxxxx;
    for (int c = 0; c < 8; c++) begin
      if (read_valid) begin
        value = read_data;
        break;
      end
      @(negedge register_clock);
    end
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

  // receive data after training, checked on the 32-bit words against PRBS7 of the whole bit stream
  task automatic count_errors(input logic [15:0] mask, input int words, output int errors);
    logic history [LANES][7];
    int seen [LANES];
    logic value;
    errors = 0;
    for (int l = 0; l < LANES; l++) seen[l] = 0;
    repeat (words) begin
      @(posedge rx_half_clock);
      #1;
      for (int l = 0; l < LANES; l++) if (mask[l])
        for (int k = 0; k < 16; k++)
          for (int b = 1; b >= 0; b--) begin
            value = rx_data[l*32 + 2*k + b];
            if (seen[l] >= 7 && value !== (history[l][6] ^ history[l][5])) errors++;
            for (int h = 6; h > 0; h--) history[l][h] = history[l][h-1];
            history[l][0] = value;
            seen[l]++;
          end
    end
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
  // the mask reads without error, the search's own rule
  function int reference_tap(input logic [15:0] mask);
    int start, length;
    bit all;
    start = -1;
    length = 0;
    for (int t = 0; t <= table_taps; t++) begin
      all = t < table_taps;
      for (int l = 0; l < LANES; l++) if (mask[l] && t < table_taps && !lane_reads(l, t, 1)) all = 1'b0;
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
    int errors, reference;
    register_read(10'h001, status);
    read_lanes(mask, tap);
    check(status[1] && !status[0], {label, "_done"}, $sformatf("status 0x%04h", status));
    check(!status[2], {label, "_slice_ok"}, $sformatf("status 0x%04h", status));
    check(mask == expected_mask, {label, "_mask"}, $sformatf("mask 0x%04h expected 0x%04h", mask, expected_mask));
    $display("result tap = %0d", tap);
    reference = reference_tap(expected_mask);
    check(reference >= 0 && (int'(tap) - reference) <= 1 && (reference - int'(tap)) <= 1, {label, "_tap_reference"},
          $sformatf("tap %0d reference %0d", tap, reference));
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
    count_errors(mask, 2000, errors);
    check(errors == 0, {label, "_data_errors"}, $sformatf("%0d bit errors in 2000 words of every good lane", errors));
    register_read(10'h013, value);
    check((value & expected_mask) == expected_mask, {label, "_check_pass"}, $sformatf("0x%04h", value));
    register_read(10'h011, value);
    check(value == 0, {label, "_bit_errors"}, $sformatf("%0d", value));
    check(divider_reset_ns > last_search_change_ns, {label, "_divider_reset_after_search"},
          $sformatf("last tap change %0d ns, divider reset %0d ns", last_search_change_ns, divider_reset_ns));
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
  initial begin
    logic [15:0] status, mask, value;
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
    cal_mask = '0;
    {cal_msb_a, cal_lsb_a, cal_msb_b, cal_lsb_b} = '0;
    refresh_all();
    if (!$test$plusargs("noreceiver")) table_ready = 1'b1;

    repeat (10) @(posedge register_clock);
    reset_n = 1'b1;
    repeat (10) @(posedge register_clock);

    if (case_name == "good") begin
      train(status);
      check_trained(16'hFFFF, "good");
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
    end else $fatal(1, "bench: unknown case %s", case_name);

    if (trace_file != 0) $fclose(trace_file);
    $display("result failures = %0d", failures);
    $finish;
  end

  task automatic refresh_all();
    for (int l = 0; l < LANES; l++) refresh(l);
  endtask
endmodule
