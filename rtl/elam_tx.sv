module elam_tx #(
  parameter int LANES = 16,
  parameter int TAP_BITS = 6
) (
  input  logic                  register_clock,
  input  logic                  reset_n,
  input  logic [7:0]            address,
  input  logic [15:0]           write_data,
  input  logic                  write,
  input  logic                  read,
  output logic [15:0]           read_data,
  output logic                  read_valid,
  output logic [7:0]            read_address,

  input  logic                  word_clock,
  input  logic [LANES*16-1:0]   data_in,
  output logic [LANES*8-1:0]    tx_msb,
  output logic [LANES*8-1:0]    tx_lsb,
  output logic [TAP_BITS-1:0]   launch_tap
);
  localparam logic [7:0] TX_CONTROL = 8'h00;
  localparam logic [7:0] TX_TAP = 8'h01;
  localparam logic [7:0] TX_LANES = 8'h02;

  logic register_reset_n, word_reset_n;
  logic run, use_data;
  logic [1:0] pattern;
  logic [LANES-1:0] lane_enable;

  elam_reset_sync register_reset (.clock(register_clock), .reset_n, .domain_reset_n(register_reset_n));
  elam_reset_sync word_reset (.clock(word_clock), .reset_n, .domain_reset_n(word_reset_n));

  // registers
  always_ff @(posedge register_clock or negedge register_reset_n)
    if (!register_reset_n) begin
      run <= 1'b0;
      pattern <= 2'd0;
      use_data <= 1'b0;
      lane_enable <= '1;
      launch_tap <= '0;
    end else if (write) begin
      case (address)
        TX_CONTROL: begin
          run <= write_data[0];
          // the pattern settings are static while the word clock domain runs them
          if (!run) begin
            pattern <= write_data[2:1];
            use_data <= write_data[3];
          end
        end
        TX_TAP: launch_tap <= write_data[TAP_BITS-1:0];
        TX_LANES: if (!run) lane_enable <= write_data[LANES-1:0];
        default: ;
      endcase
    end

  // an answer carries the address it answers
  always_ff @(posedge register_clock or negedge register_reset_n)
    if (!register_reset_n) begin
      read_data <= '0;
      read_valid <= 1'b0;
      read_address <= '0;
    end else begin
      read_valid <= read;
      if (read) read_address <= address;
      if (read)
        case (address)
          TX_CONTROL: read_data <= {12'd0, use_data, pattern, run};
          TX_TAP: read_data <= 16'(launch_tap);
          TX_LANES: read_data <= 16'(lane_enable);
          default: read_data <= '0;
        endcase
    end

  // pattern generator; the history and the generated word run newest first
  logic word_run;
  logic [30:0] history;
  logic [15:0] generated;
  logic [7:0] prbs_msb, prbs_lsb;
  logic [LANES*8-1:0] data_msb, data_lsb, enable_mask;

  elam_sync_bit run_sync (.clock(word_clock), .reset_n(word_reset_n), .value(run), .synced(word_run));

  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) begin
      history <= '1;
      generated <= '0;
    end else if (!word_run) begin
      history <= '1;
      generated <= '0;
    end else begin : step
      logic [46:0] line, taps_long, taps_short;
      logic [15:0] bits;
      bits = '0;
      for (int pass = 0; pass < 3; pass++) begin
        line = {history, bits};
        case (pattern)
          2'd1: begin taps_long = line >> 15; taps_short = line >> 14; end
          2'd2: begin taps_long = line >> 31; taps_short = line >> 28; end
          default: begin taps_long = line >> 7; taps_short = line >> 6; end
        endcase
        bits = taps_long[15:0] ^ taps_short[15:0];
      end
      history <= {history[14:0], bits};
      generated <= bits;
    end

  // lane outputs
  for (genvar k = 0; k < 8; k++) begin : symbol
    assign prbs_msb[k] = generated[15-2*k];
    assign prbs_lsb[k] = generated[14-2*k];
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    assign enable_mask[lane*8 +: 8] = {8{lane_enable[lane]}};
    for (genvar k = 0; k < 8; k++) begin : symbol
      assign data_msb[lane*8+k] = data_in[lane*16 + 2*k + 1];
      assign data_lsb[lane*8+k] = data_in[lane*16 + 2*k];
    end
  end

  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n) begin
      tx_msb <= '0;
      tx_lsb <= '0;
    end else if (!word_run) begin
      tx_msb <= '0;
      tx_lsb <= '0;
    end else begin
      tx_msb <= (use_data ? data_msb : {LANES{prbs_msb}}) & enable_mask;
      tx_lsb <= (use_data ? data_lsb : {LANES{prbs_lsb}}) & enable_mask;
    end
endmodule
