module elam_rx_train #(
  parameter int LANES = 16,
  parameter int TAP_BITS = 6,
  parameter int TAPS = 40
) (
  input  logic                  clock,
  input  logic                  reset_n,

  // host bus
  input  logic [9:0]            address,
  input  logic [15:0]           write_data,
  input  logic                  write,
  input  logic                  read,
  output logic [15:0]           read_data,
  output logic                  read_valid,

  // transmit part
  output logic [7:0]            remote_address,
  output logic [15:0]           remote_write_data,
  output logic                  remote_write,
  output logic                  remote_read,
  input  logic [15:0]           remote_read_data,
  input  logic                  remote_read_valid,
  input  logic [7:0]            remote_read_address,

  // analog lanes
  output logic [LANES*48-1:0]   slicer_code,
  output logic [LANES-1:0]      ctle_cal,
  output logic                  divider_reset_n,
  output logic                  training_done,
  output logic [LANES-1:0]      good_lanes,

  // receive word clock domain
  output logic [2:0]            mode,
  output logic [3:0]            lane,
  output logic                  phase,
  output logic [1:0]            slicer,
  output logic [1:0]            target,
  output logic [1:0]            pattern,
  output logic                  relock,
  output logic [15:0]           settle_words,
  output logic [15:0]           count_words,
  output logic                  request,
  output logic                  abort,
  input  logic                  acknowledge,
  input  logic [LANES-1:0]      passed,
  input  logic [15:0]           ones,
  input  logic [15:0]           total,
  input  logic                  count_unlocked,
  input  logic                  count_lost,
  input  logic                  realigned
);
  localparam logic [2:0] MODE_TRIM = 3'd0;
  localparam logic [2:0] MODE_SEARCH = 3'd1;
  localparam logic [2:0] MODE_LOCK = 3'd2;
  localparam logic [2:0] MODE_ADAPT = 3'd3;
  localparam logic [2:0] MODE_CHECK = 3'd4;

  localparam logic [2:0] STEP_NONE = 3'd0;
  localparam logic [2:0] STEP_RESET = 3'd1;
  localparam logic [2:0] STEP_TRIM = 3'd2;
  localparam logic [2:0] STEP_SEARCH = 3'd3;
  localparam logic [2:0] STEP_LOCK = 3'd4;
  localparam logic [2:0] STEP_ADAPT = 3'd5;
  localparam logic [2:0] STEP_CHECK = 3'd6;
  localparam logic [2:0] STEP_DONE = 3'd7;
  localparam logic [2:0] NO_SLICER = 3'd7;

  localparam logic [7:0] TX_CONTROL = 8'h00;
  localparam logic [7:0] TX_TAP = 8'h01;
  localparam logic [7:0] TX_LANES = 8'h02;

  localparam int STEP_WAIT = 16;
  localparam int DIVIDER_RESET_CYCLES = 16;
  localparam int DIVIDER_WAIT = 64;
  localparam int SIGN_CHANGES = 8;
  localparam int REMOTE_READ_CYCLES = 32;
  localparam logic [15:0] REMOTE_READ_ERROR = 16'hDEAD;

  typedef enum logic [5:0] {
    IDLE, TX_STOP, TX_LANES_ON, TX_RUN, RESET_WAIT,
    TRIM_BEGIN, TRIM_PARK, TRIM_SLICER, TRIM_REFERENCE, TRIM_MEASURE, TRIM_STEP, TRIM_RESTORE, TRIM_NEXT,
    SEARCH_BEGIN, SEARCH_BUS, SEARCH_READ, SEARCH_DOWN, SEARCH_MEASURE, SEARCH_RESULT,
    SEARCH_DROP, SEARCH_CHOSEN, SEARCH_MOVE, DIVIDER_RESET, DIVIDER_WAIT_STATE,
    LOCK_BEGIN, LOCK_RESULT,
    ADAPT_BEGIN, ADAPT_MEASURE, ADAPT_STEP, ADAPT_NEXT,
    CHECK_BEGIN, CHECK_RESULT,
    MEASURE_BEGIN, MEASURE_RESULT,
    FINISH, PAUSE, MEASURE_LOW, MEASURE_ACK
  } state_t;

  // registers
  logic        busy, done, slice_failed, timeout_seen, remote_read_failed, check_unlocked, check_lost;
  logic [2:0]  step;
  logic [LANES-1:0] lane_good, lane_timeout;
  logic [2:0]  lane_step [LANES];
  logic [2:0]  lane_slicer [LANES];
  logic [TAP_BITS-1:0] chosen_tap, tap_now, tap_count, run_top;
  logic [TAP_BITS:0] run_length;
  logic [TAP_BITS-1:0] min_window;
  logic [15:0] search_settle, search_words, adapt_words, check_words, wait_cycles;
  logic [15:0] timeout_trim, timeout_search, timeout_lock, timeout_adapt, timeout_check;
  logic [3:0]  counter_lane;
  logic [1:0]  host_pattern, pattern_next;
  logic [15:0] bit_error_count, symbol_error_count;
  logic [LANES-1:0] check_passed;
  logic [7:0]  code [LANES][6];
  logic [7:0]  trim_code [6];
  logic        engine_write, invert;
  logic [6:0]  engine_index;
  logic [7:0]  engine_value;
  logic [2:0]  park;

  logic host_local_write, host_remote_write, host_remote_read;
  assign host_local_write = write && address[9:8] == 2'd0;
  assign host_remote_write = write && address[9:8] == 2'd1;
  assign host_remote_read = read && address[9:8] == 2'd1;

  // engine
  state_t state, return_state;
  logic engine_bus;
  logic [19:0] timer;
  logic [15:0] pause;
  logic [5:0]  remote_timer;
  logic        second_sweep, timed_out, found, upper, last_up, direction_known;
  logic        host_read_waiting, host_read_pending, host_answer, engine_read_pending;
  logic [7:0]  host_remote_address;
  logic [3:0]  changes;
  logic [2:0]  slicer_position, current_slicer;
  logic signed [7:0] work_code, high_median;
  logic [LANES-1:0] any_pass;
  logic [LANES-1:0] result_passed;
  logic [15:0] result_ones, result_total;
  logic result_unlocked, result_lost;
  logic acknowledge_synced, realigned_synced;

  elam_sync_bit acknowledge_sync (.clock, .reset_n, .value(acknowledge), .synced(acknowledge_synced));
  elam_sync_bit realigned_sync (.clock, .reset_n, .value(realigned), .synced(realigned_synced));

  // adaptation visits the middle slicers first, so the outer ones see known middle decisions
  function automatic logic [2:0] adapt_slicer(input logic [2:0] position);
    case (position)
      3'd0: return 3'd1;
      3'd1: return 3'd4;
      3'd2: return 3'd0;
      3'd3: return 3'd3;
      3'd4: return 3'd2;
      default: return 3'd5;
    endcase
  endfunction

  logic [6:0] host_index, code_index, write_index;
  logic [7:0] code_read;
  logic host_code;
  assign host_index = {address[6:3], address[2:0]};
  assign host_code = address[9:7] == 3'b001 && address[2:0] < 3'd6;
  assign code_index = (read && host_code) ? host_index : {lane, current_slicer};
  assign code_read = code[code_index[6:3]][code_index[2:0]];
  assign write_index = engine_write ? engine_index : host_index;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int l = 0; l < LANES; l++)
        for (int s = 0; s < 6; s++) code[l][s] <= '0;
    end else if (engine_write) code[write_index[6:3]][write_index[2:0]] <= engine_value;
    else if (write && host_code && !busy) code[write_index[6:3]][write_index[2:0]] <= write_data[7:0];

  // the second sweep runs downwards, so the last window it finds is the earliest
  logic combined, ending;
  logic [TAP_BITS:0] next_length, window_length;
  logic [TAP_BITS-1:0] next_top, window_low;
  logic up_wanted, down_wanted, at_full_scale;
  logic signed [8:0] median_sum, stepped;
  logic signed [7:0] moved_code;
  logic [4:0] step_size, next_step;

  assign combined = &(result_passed | ~lane_good);
  assign next_length = combined ? run_length + 1'b1 : '0;
  assign next_top = (combined && run_length == '0) ? tap_now : run_top;
  assign ending = !combined || tap_now == '0;
  assign window_length = combined ? next_length : run_length;
  assign window_low = combined ? tap_now : tap_now + 1'b1;
  assign up_wanted = {result_ones, 1'b0} > {1'b0, result_total};
  assign down_wanted = {result_ones, 1'b0} < {1'b0, result_total};
  assign at_full_scale = (up_wanted && work_code == 8'sd127) || (!up_wanted && work_code == -8'sd128);
  assign median_sum = 9'(high_median) + 9'(work_code);

  // the step in use is the halved one when the direction has just reversed
  assign next_step = (direction_known && up_wanted != last_up && step_size != 5'd1) ? step_size >> 1 : step_size;
  assign stepped = up_wanted ? 9'(work_code) + 9'(next_step) : 9'(work_code) - 9'(next_step);
  assign moved_code = (stepped > 9'sd127) ? 8'sd127 : (stepped < -9'sd128) ? -8'sd128 : 8'(stepped);

  task automatic fail_lane(input logic [3:0] index, input logic [2:0] failed_step, input logic [2:0] failed_slicer,
                           input logic late);
    lane_good[index] <= 1'b0;
    lane_step[index] <= failed_step;
    lane_slicer[index] <= failed_slicer;
    lane_timeout[index] <= late;
    if (late) timeout_seen <= 1'b1;
  endtask

  task automatic fail_remaining(input logic [LANES-1:0] keep, input logic [2:0] failed_step, input logic late);
    for (int l = 0; l < LANES; l++)
      if (lane_good[l] && !keep[l]) fail_lane(4'(l), failed_step, NO_SLICER, late);
  endtask

  task automatic start_measure(input logic [2:0] measure_mode, input logic [15:0] settle, input logic [15:0] count,
                               input logic restart, input state_t after);
    mode <= measure_mode;
    settle_words <= settle;
    count_words <= count;
    relock <= restart;
    return_state <= after;
    state <= MEASURE_LOW;
  endtask

  task automatic write_code(input logic [2:0] index, input logic signed [7:0] value);
    engine_write <= 1'b1;
    engine_index <= {lane, index};
    engine_value <= value;
  endtask

  task automatic write_tap(input logic [TAP_BITS-1:0] value, input state_t after);
    remote_write <= 1'b1;
    remote_address <= TX_TAP;
    remote_write_data <= 16'(value);
    tap_now <= value;
    pause <= 16'(STEP_WAIT);
    return_state <= after;
    state <= PAUSE;
  endtask

  // the states that may drive the transmit bus on their next edge; SEARCH_BUS gives way to the host
  assign engine_bus = state == TX_STOP || state == TX_LANES_ON || state == TX_RUN || state == SEARCH_DOWN ||
                      state == SEARCH_RESULT || state == SEARCH_MOVE;

  // an answer from the transmit part counts only for the read that waits for its address
  assign host_answer = host_read_pending && remote_read_valid && remote_read_address == host_remote_address;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      return_state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      slice_failed <= 1'b0;
      timeout_seen <= 1'b0;
      remote_read_failed <= 1'b0;
      check_unlocked <= 1'b0;
      check_lost <= 1'b0;
      step <= STEP_NONE;
      lane_good <= '0;
      lane_timeout <= '0;
      for (int l = 0; l < LANES; l++) begin
        lane_step[l] <= STEP_NONE;
        lane_slicer[l] <= NO_SLICER;
      end
      for (int i = 0; i < 6; i++) trim_code[i] <= '0;
      engine_write <= 1'b0;
      engine_index <= '0;
      engine_value <= '0;
      invert <= 1'b0;
      park <= '0;
      chosen_tap <= '0;
      tap_now <= '0;
      tap_count <= TAP_BITS'(TAPS);
      min_window <= TAP_BITS'(3);
      search_settle <= 16'd32;
      search_words <= 16'd128;
      adapt_words <= 16'd16;
      check_words <= 16'd1024;
      wait_cycles <= 16'd1000;
      timeout_trim <= 16'd256;
      timeout_search <= 16'd4096;
      timeout_lock <= 16'd64;
      timeout_adapt <= 16'd1024;
      timeout_check <= 16'd512;
      counter_lane <= '0;
      host_pattern <= '0;
      pattern_next <= '0;
      bit_error_count <= '0;
      symbol_error_count <= '0;
      check_passed <= '0;
      mode <= MODE_TRIM;
      lane <= '0;
      phase <= 1'b0;
      slicer <= '0;
      target <= '0;
      pattern <= '0;
      relock <= 1'b0;
      settle_words <= '0;
      count_words <= '0;
      request <= 1'b0;
      abort <= 1'b0;
      remote_address <= '0;
      remote_write_data <= '0;
      remote_write <= 1'b0;
      remote_read <= 1'b0;
      read_data <= '0;
      read_valid <= 1'b0;
      host_read_waiting <= 1'b0;
      host_read_pending <= 1'b0;
      host_remote_address <= '0;
      engine_read_pending <= 1'b0;
      remote_timer <= '0;
      ctle_cal <= '0;
      divider_reset_n <= 1'b1;
      timer <= '0;
      pause <= '0;
      timed_out <= 1'b0;
      found <= 1'b0;
      upper <= 1'b0;
      last_up <= 1'b0;
      direction_known <= 1'b0;
      changes <= '0;
      step_size <= 5'd16;
      slicer_position <= '0;
      current_slicer <= '0;
      work_code <= '0;
      high_median <= '0;
      any_pass <= '0;
      result_passed <= '0;
      result_ones <= '0;
      result_total <= '0;
      result_unlocked <= 1'b0;
      result_lost <= 1'b0;
      run_top <= '0;
      run_length <= '0;
      second_sweep <= 1'b0;
    end else begin
      remote_write <= 1'b0;
      remote_read <= 1'b0;
      read_valid <= 1'b0;
      engine_write <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      // host writes
      if (host_local_write && !busy) begin
        case (address[7:0])
          8'h00: begin
            host_pattern <= write_data[3:2];
            if (write_data[0]) begin
              busy <= 1'b1;
              done <= 1'b0;
              slice_failed <= 1'b0;
              timeout_seen <= 1'b0;
              check_unlocked <= 1'b0;
              check_lost <= 1'b0;
              step <= STEP_RESET;
              pattern_next <= 2'd0;
              return_state <= TRIM_BEGIN;
              lane_good <= '1;
              lane_timeout <= '0;
              for (int l = 0; l < LANES; l++) begin
                lane_step[l] <= STEP_NONE;
                lane_slicer[l] <= NO_SLICER;
              end
              state <= TX_STOP;
            end else if (write_data[1]) begin
              busy <= 1'b1;
              state <= MEASURE_BEGIN;
            end
          end
          8'h04: tap_count <= write_data[TAP_BITS-1:0];
          8'h05: min_window <= write_data[TAP_BITS-1:0];
          8'h06: search_settle <= write_data;
          8'h07: search_words <= write_data;
          8'h08: adapt_words <= write_data;
          8'h09: check_words <= write_data;
          8'h0A: wait_cycles <= write_data;
          8'h0B: timeout_trim <= write_data;
          8'h0C: timeout_search <= write_data;
          8'h0D: timeout_lock <= write_data;
          8'h0E: timeout_adapt <= write_data;
          8'h0F: timeout_check <= write_data;
          8'h10: counter_lane <= write_data[3:0];
          default: ;
        endcase
      end

      // host access to the transmit part; training owns it while busy
      if (host_remote_write && !busy) begin
        remote_write <= 1'b1;
        remote_address <= address[7:0];
        remote_write_data <= write_data;
      end

      // A host read of the transmit part waits while the engine uses that bus, and ends in
      // 0xDEAD when no answer with its address comes within its time-out. A later answer
      // finds no read waiting for its address and is dropped.
      if (remote_timer != '0) remote_timer <= remote_timer - 1'b1;
      if (host_remote_read) begin
        host_read_waiting <= 1'b1;
        host_read_pending <= 1'b0;
        host_remote_address <= address[7:0];
        remote_read_failed <= 1'b0;
        remote_timer <= 6'(REMOTE_READ_CYCLES);
      end else if ((host_read_waiting || host_read_pending) && remote_timer == '0) begin
        host_read_waiting <= 1'b0;
        host_read_pending <= 1'b0;
        remote_read_failed <= 1'b1;
        read_data <= REMOTE_READ_ERROR;
        read_valid <= 1'b1;
      end else if (host_answer) begin
        host_read_pending <= 1'b0;
        read_data <= remote_read_data;
        read_valid <= 1'b1;
      end else if (host_read_waiting && !engine_bus && !engine_read_pending && !host_remote_write) begin
        remote_read <= 1'b1;
        remote_address <= host_remote_address;
        host_read_waiting <= 1'b0;
        host_read_pending <= 1'b1;
      end

      // host reads of local registers
      if (read && address[9:8] != 2'd1) begin
        read_valid <= 1'b1;
        read_data <= '0;
        if (address[9:8] == 2'd0)
          case (address[7:0])
            8'h00: read_data <= {12'd0, host_pattern, 2'd0};
            8'h01: read_data <= {realigned_synced, check_lost, check_unlocked, remote_read_failed, lane, 1'b0, step,
                                 timeout_seen, slice_failed, done, busy};
            8'h02: read_data <= 16'(lane_good);
            8'h03: read_data <= 16'(chosen_tap);
            8'h04: read_data <= 16'(tap_count);
            8'h05: read_data <= 16'(min_window);
            8'h06: read_data <= search_settle;
            8'h07: read_data <= search_words;
            8'h08: read_data <= adapt_words;
            8'h09: read_data <= check_words;
            8'h0A: read_data <= wait_cycles;
            8'h0B: read_data <= timeout_trim;
            8'h0C: read_data <= timeout_search;
            8'h0D: read_data <= timeout_lock;
            8'h0E: read_data <= timeout_adapt;
            8'h0F: read_data <= timeout_check;
            8'h10: read_data <= 16'(counter_lane);
            8'h11: read_data <= bit_error_count;
            8'h12: read_data <= symbol_error_count;
            8'h13: read_data <= 16'(check_passed);
            default:
              if (address[7:4] == 4'h2)
                read_data <= {8'd0, lane_slicer[address[3:0]], lane_step[address[3:0]],
                              lane_timeout[address[3:0]], lane_good[address[3:0]]};
              else if (host_code)
                read_data <= 16'(signed'(code_read));
          endcase
      end

      case (state)
        PAUSE:
          if (pause <= 16'd1) state <= return_state;
          else pause <= pause - 16'd1;

        // Measurement handshake with the word clock domain. A time-out drops the request and
        // raises abort, and the next measurement first waits for the word domain to acknowledge
        // the abort and then to drop that acknowledge, within its own time-out.
        MEASURE_LOW:
          if (timer == '0) begin
            timed_out <= 1'b1;
            abort <= 1'b1;
            state <= return_state;
          end else if (abort) begin
            if (acknowledge_synced) abort <= 1'b0;
          end else if (!acknowledge_synced) begin
            request <= 1'b1;
            state <= MEASURE_ACK;
          end
        MEASURE_ACK:
          if (timer == '0) begin
            timed_out <= 1'b1;
            request <= 1'b0;
            abort <= 1'b1;
            state <= return_state;
          end else if (acknowledge_synced) begin
            timed_out <= 1'b0;
            result_passed <= passed;
            result_ones <= invert ? total - ones : ones;
            result_total <= total;
            result_unlocked <= count_unlocked;
            result_lost <= count_lost;
            request <= 1'b0;
            state <= return_state;
          end

        IDLE: ;

        // transmit part: stopped, every lane enabled at reset, then run in pattern_next
        TX_STOP: begin
          remote_write <= 1'b1;
          remote_address <= TX_CONTROL;
          remote_write_data <= '0;
          if (step == STEP_RESET) state <= TX_LANES_ON;
          else state <= TX_RUN;
        end
        TX_LANES_ON: begin
          remote_write <= 1'b1;
          remote_address <= TX_LANES;
          remote_write_data <= 16'hFFFF;
          state <= TX_RUN;
        end
        TX_RUN: begin
          remote_write <= 1'b1;
          remote_address <= TX_CONTROL;
          remote_write_data <= {13'd0, pattern_next, 1'b1};
          pattern <= pattern_next;
          pause <= (step == STEP_RESET) ? wait_cycles : 16'(STEP_WAIT);
          lane <= '0;
          state <= PAUSE;
        end

        // offset trim
        TRIM_BEGIN: begin
          step <= STEP_TRIM;
          ctle_cal <= LANES'(1) << lane;
          park <= '0;
          slicer_position <= '0;
          state <= TRIM_PARK;
        end
        // the slicers not being trimmed sit at full scale, so they decide low
        TRIM_PARK: begin
          write_code(park, 8'sh7F);
          trim_code[park] <= '0;
          if (park == 3'd5) state <= TRIM_SLICER;
          else park <= park + 3'd1;
        end
        TRIM_SLICER: begin
          current_slicer <= adapt_slicer(slicer_position);
          phase <= adapt_slicer(slicer_position) >= 3'd3;
          slicer <= (adapt_slicer(slicer_position) >= 3'd3) ? 2'(adapt_slicer(slicer_position) - 3'd3)
                                                           : 2'(adapt_slicer(slicer_position));
          changes <= '0;
          direction_known <= 1'b0;
          invert <= 1'b0;
          timer <= {timeout_trim, 4'd0};
          if (slicer_position < 3'd2) state <= TRIM_MEASURE;
          else start_measure(MODE_TRIM, 16'd4, 16'd4, 1'b0, TRIM_REFERENCE);
        end
        // an outer slicer is read through the LSB, which a slicer stuck high inverts
        TRIM_REFERENCE:
          if (timed_out) begin
            fail_lane(lane, STEP_TRIM, current_slicer, 1'b1);
            park <= '0;
            state <= TRIM_RESTORE;
          end else begin
            invert <= up_wanted;
            state <= TRIM_MEASURE;
          end
        TRIM_MEASURE: begin
          work_code <= 8'sd0;
          write_code(current_slicer, 8'sd0);
          start_measure(MODE_TRIM, 16'd4, 16'd4, 1'b0, TRIM_STEP);
        end
        TRIM_STEP:
          if (timed_out) begin
            fail_lane(lane, STEP_TRIM, current_slicer, 1'b1);
            park <= '0;
            state <= TRIM_RESTORE;
          end else if (direction_known && up_wanted != last_up && changes == 4'(SIGN_CHANGES - 1)) begin
            trim_code[current_slicer] <= work_code;
            write_code(current_slicer, 8'sh7F);
            if (slicer_position == 3'd5) begin
              park <= '0;
              state <= TRIM_RESTORE;
            end else begin
              slicer_position <= slicer_position + 3'd1;
              state <= TRIM_SLICER;
            end
          end else if (changes == '0 && at_full_scale) begin
            fail_lane(lane, STEP_TRIM, current_slicer, 1'b0);
            park <= '0;
            state <= TRIM_RESTORE;
          end else begin
            if (direction_known && up_wanted != last_up) changes <= changes + 4'd1;
            last_up <= up_wanted;
            direction_known <= 1'b1;
            if (!at_full_scale) begin
              work_code <= up_wanted ? work_code + 8'sd1 : work_code - 8'sd1;
              write_code(current_slicer, up_wanted ? work_code + 8'sd1 : work_code - 8'sd1);
            end
            start_measure(MODE_TRIM, 16'd4, 16'd4, 1'b0, TRIM_STEP);
          end
        TRIM_RESTORE: begin
          write_code(park, trim_code[park]);
          if (park == 3'd5) state <= TRIM_NEXT;
          else park <= park + 3'd1;
        end
        TRIM_NEXT: begin
          ctle_cal <= '0;
          invert <= 1'b0;
          if (lane == 4'(LANES - 1)) state <= SEARCH_BEGIN;
          else begin
            lane <= lane + 4'd1;
            state <= TRIM_BEGIN;
          end
        end

        // phase search
        SEARCH_BEGIN: begin
          step <= STEP_SEARCH;
          lane <= '0;
          timer <= {timeout_search, 4'd0};
          if (lane_good == '0) begin
            slice_failed <= 1'b1;
            state <= FINISH;
          end else state <= SEARCH_BUS;
        end
        // a host read of the transmit part ends by its own time-out, well inside the search's
        SEARCH_BUS:
          if (timer == '0) begin
            fail_remaining('0, STEP_SEARCH, 1'b1);
            slice_failed <= 1'b1;
            state <= FINISH;
          end else if (!host_read_waiting && !host_read_pending) begin
            remote_read <= 1'b1;
            remote_address <= TX_TAP;
            engine_read_pending <= 1'b1;
            remote_timer <= 6'(REMOTE_READ_CYCLES);
            state <= SEARCH_READ;
          end
        // the engine's read has the host's time-out and is made again after it
        SEARCH_READ:
          if (remote_read_valid && engine_read_pending && remote_read_address == TX_TAP) begin
            engine_read_pending <= 1'b0;
            tap_now <= remote_read_data[TAP_BITS-1:0];
            state <= SEARCH_DOWN;
          end else if (timer == '0) begin
            engine_read_pending <= 1'b0;
            fail_remaining('0, STEP_SEARCH, 1'b1);
            slice_failed <= 1'b1;
            state <= FINISH;
          end else if (remote_timer == '0) begin
            engine_read_pending <= 1'b0;
            state <= SEARCH_BUS;
          end
        SEARCH_DOWN:
          if (tap_now != '0) write_tap(tap_now - 1'b1, SEARCH_DOWN);
          else begin
            any_pass <= '0;
            second_sweep <= 1'b0;
            start_measure(MODE_SEARCH, search_settle, search_words, 1'b0, SEARCH_RESULT);
          end
        // the first sweep, upwards, finds the lanes with a window; the second, downwards, the common window
        SEARCH_RESULT:
          if (timed_out) begin
            fail_remaining('0, STEP_SEARCH, 1'b1);
            slice_failed <= 1'b1;
            state <= FINISH;
          end else if (!second_sweep) begin
            any_pass <= any_pass | (result_passed & lane_good);
            if (tap_now == tap_count - 1'b1) state <= SEARCH_DROP;
            else write_tap(tap_now + 1'b1, SEARCH_MEASURE);
          end else begin
            if (ending && window_length != '0 && window_length >= (TAP_BITS+1)'(min_window)) begin
              found <= 1'b1;
              chosen_tap <= window_low + TAP_BITS'((window_length - 1'b1) >> 1);
            end
            run_length <= next_length;
            run_top <= next_top;
            if (tap_now == '0) state <= SEARCH_CHOSEN;
            else write_tap(tap_now - 1'b1, SEARCH_MEASURE);
          end
        SEARCH_MEASURE:
          start_measure(MODE_SEARCH, search_settle, search_words, 1'b0, SEARCH_RESULT);
        SEARCH_DROP: begin
          fail_remaining(any_pass, STEP_SEARCH, 1'b0);
          run_top <= '0;
          run_length <= '0;
          found <= 1'b0;
          second_sweep <= 1'b1;
          if ((lane_good & any_pass) == '0) begin
            slice_failed <= 1'b1;
            state <= FINISH;
          end else state <= SEARCH_MEASURE;
        end
        SEARCH_CHOSEN:
          if (!found) begin
            // the good lanes have no tap in common
            fail_remaining('0, STEP_SEARCH, 1'b0);
            slice_failed <= 1'b1;
            state <= FINISH;
          end else state <= SEARCH_MOVE;
        SEARCH_MOVE:
          if (tap_now != chosen_tap) write_tap(tap_now + 1'b1, SEARCH_MOVE);
          else begin
            divider_reset_n <= 1'b0;
            pause <= 16'(DIVIDER_RESET_CYCLES);
            return_state <= DIVIDER_RESET;
            state <= PAUSE;
          end
        DIVIDER_RESET: begin
          divider_reset_n <= 1'b1;
          pause <= 16'(DIVIDER_WAIT);
          return_state <= LOCK_BEGIN;
          state <= PAUSE;
        end

        // prbs lock
        LOCK_BEGIN: begin
          step <= STEP_LOCK;
          timer <= {timeout_lock, 4'd0};
          start_measure(MODE_LOCK, 16'd32, 16'd64, 1'b1, LOCK_RESULT);
        end
        LOCK_RESULT: begin
          if (timed_out) fail_remaining('0, STEP_LOCK, 1'b1);
          else fail_remaining(result_passed, STEP_LOCK, 1'b0);
          lane <= '0;
          slicer_position <= '0;
          if (timed_out || (lane_good & result_passed) == '0) begin
            slice_failed <= 1'b1;
            state <= FINISH;
          end else if (host_pattern != 2'd0) begin
            pattern_next <= host_pattern;
            return_state <= ADAPT_BEGIN;
            state <= TX_STOP;
          end else state <= ADAPT_BEGIN;
        end

        // threshold adaptation
        ADAPT_BEGIN:
          if (!lane_good[lane]) state <= ADAPT_NEXT;
          else begin
            step <= STEP_ADAPT;
            current_slicer <= adapt_slicer(slicer_position);
            phase <= adapt_slicer(slicer_position) >= 3'd3;
            slicer <= (adapt_slicer(slicer_position) >= 3'd3) ? 2'(adapt_slicer(slicer_position) - 3'd3)
                                                             : 2'(adapt_slicer(slicer_position));
            upper <= 1'b1;
            step_size <= 5'd16;
            changes <= '0;
            direction_known <= 1'b0;
            timer <= {timeout_adapt, 4'd0};
            state <= ADAPT_MEASURE;
          end
        // the checker locks on each lane's stream before its first slicer and then runs free;
        // a host read of a slicer code holds the code read for a cycle
        ADAPT_MEASURE:
          if (timer == '0) begin
            fail_lane(lane, STEP_ADAPT, current_slicer, 1'b1);
            state <= ADAPT_NEXT;
          end else if (!(read && host_code)) begin
            work_code <= signed'(code_read);
            target <= slicer + 2'd1;
            if (slicer_position == '0) start_measure(MODE_ADAPT, 16'd32, adapt_words, 1'b1, ADAPT_STEP);
            else start_measure(MODE_ADAPT, 16'd8, adapt_words, 1'b0, ADAPT_STEP);
          end
        // sign-sign tracking; the step halves at each reversal down to one code, then counts reversals
        ADAPT_STEP:
          if (timed_out) begin
            fail_lane(lane, STEP_ADAPT, current_slicer, 1'b1);
            state <= ADAPT_NEXT;
          end else if (result_total == '0 || !(up_wanted || down_wanted))
            start_measure(MODE_ADAPT, 16'd8, adapt_words, 1'b0, ADAPT_STEP);
          else if (direction_known && up_wanted != last_up && step_size == 5'd1 &&
                   changes == 4'(SIGN_CHANGES - 1)) begin
            if (upper) begin
              high_median <= work_code;
              upper <= 1'b0;
              target <= slicer;
              changes <= '0;
              step_size <= 5'd16;
              direction_known <= 1'b0;
              start_measure(MODE_ADAPT, 16'd8, adapt_words, 1'b0, ADAPT_STEP);
            end else begin
              work_code <= 8'(median_sum >>> 1);
              write_code(current_slicer, 8'(median_sum >>> 1));
              if (slicer_position == 3'd5) state <= ADAPT_NEXT;
              else begin
                slicer_position <= slicer_position + 3'd1;
                state <= ADAPT_BEGIN;
              end
            end
          end else if (changes == '0 && at_full_scale) begin
            fail_lane(lane, STEP_ADAPT, current_slicer, 1'b0);
            state <= ADAPT_NEXT;
          end else begin
            if (direction_known && up_wanted != last_up) begin
              if (step_size != 5'd1) step_size <= step_size >> 1;
              else changes <= changes + 4'd1;
            end
            last_up <= up_wanted;
            direction_known <= 1'b1;
            work_code <= moved_code;
            write_code(current_slicer, moved_code);
            start_measure(MODE_ADAPT, 16'd8, adapt_words, 1'b0, ADAPT_STEP);
          end
        // the check runs in PRBS7, which the lanes' own checkers follow
        ADAPT_NEXT: begin
          slicer_position <= '0;
          if (lane == 4'(LANES - 1)) begin
            if (pattern != 2'd0) begin
              pattern_next <= 2'd0;
              return_state <= CHECK_BEGIN;
              state <= TX_STOP;
            end else state <= CHECK_BEGIN;
          end else begin
            lane <= lane + 4'd1;
            state <= ADAPT_BEGIN;
          end
        end

        // check
        CHECK_BEGIN: begin
          step <= STEP_CHECK;
          lane <= counter_lane;
          timer <= {timeout_check, 4'd0};
          start_measure(MODE_CHECK, 16'd32, check_words, 1'b1, CHECK_RESULT);
        end
        CHECK_RESULT: begin
          if (timed_out) fail_remaining('0, STEP_CHECK, 1'b1);
          else fail_remaining(result_passed, STEP_CHECK, 1'b0);
          if (timed_out || (lane_good & result_passed) == '0) slice_failed <= 1'b1;
          check_passed <= timed_out ? '0 : result_passed;
          bit_error_count <= timed_out ? 16'hFFFF : result_ones;
          symbol_error_count <= timed_out ? 16'hFFFF : result_total;
          check_unlocked <= timed_out || result_unlocked;
          check_lost <= !timed_out && result_lost;
          state <= FINISH;
        end

        // error count on request
        MEASURE_BEGIN: begin
          lane <= counter_lane;
          pattern <= host_pattern;
          timer <= {timeout_check, 4'd0};
          start_measure(MODE_CHECK, 16'd32, check_words, 1'b1, MEASURE_RESULT);
        end
        MEASURE_RESULT: begin
          check_passed <= timed_out ? '0 : result_passed;
          bit_error_count <= timed_out ? 16'hFFFF : result_ones;
          symbol_error_count <= timed_out ? 16'hFFFF : result_total;
          check_unlocked <= timed_out || result_unlocked;
          check_lost <= !timed_out && result_lost;
          if (timed_out) timeout_seen <= 1'b1;
          busy <= 1'b0;
          state <= IDLE;
        end

        FINISH: begin
          step <= STEP_DONE;
          ctle_cal <= '0;
          done <= 1'b1;
          busy <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

  always_comb
    for (int l = 0; l < LANES; l++)
      for (int s = 0; s < 6; s++) slicer_code[(l*6+s)*8 +: 8] = code[l][s];

  assign training_done = done;
  assign good_lanes = lane_good;
endmodule
