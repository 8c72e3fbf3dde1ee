`timescale 1ns/1ps

module tb_reset;
  localparam int LANES = 16;

  logic register_clock = 1'b0;
  logic word_clock = 1'b0;
  logic tx_word_clock = 1'b0;
  logic half_clock = 1'b0;
  logic reset_n = 1'b0;

  always #5 register_clock = ~register_clock;
  always #2 word_clock = ~word_clock;
  always #2.1 tx_word_clock = ~tx_word_clock;
  always @(posedge word_clock) half_clock <= ~half_clock;

  // every input driven, the buses idle
  logic [9:0] address = 10'h001;
  logic [15:0] write_data = 16'h0000;
  logic write = 1'b0, read = 1'b0;
  logic [15:0] remote_read_data = 16'h5A5A;
  logic remote_read_valid = 1'b0;
  logic [7:0] remote_read_address = 8'h01;
  logic [LANES*4-1:0] rx_msb_a = {LANES{4'b1010}}, rx_lsb_a = {LANES{4'b0110}};
  logic [LANES*4-1:0] rx_msb_b = {LANES{4'b0011}}, rx_lsb_b = {LANES{4'b1001}};
  logic [7:0] tx_address = 8'h00;
  logic [15:0] tx_write_data = 16'h0000;
  logic tx_write = 1'b0, tx_read = 1'b0;
  logic [LANES*16-1:0] data_in = {LANES{16'hC3A5}};

  // outputs of the receive part
  logic [15:0] read_data;
  logic read_valid;
  logic [7:0] remote_address;
  logic [15:0] remote_write_data;
  logic remote_write, remote_read;
  logic [LANES*32-1:0] rx_data;
  logic [LANES*48-1:0] slicer_code;
  logic [LANES-1:0] ctle_cal, good_lanes;
  logic divider_reset_n, training_done;

  // outputs of the transmit part
  logic [15:0] tx_read_data;
  logic tx_read_valid;
  logic [7:0] tx_read_address;
  logic [LANES*8-1:0] tx_msb, tx_lsb;
  logic [5:0] launch_tap;

  elam_rx #(.LANES(LANES)) rx (
    .register_clock, .reset_n,
    .address, .write_data, .write, .read, .read_data, .read_valid,
    .remote_address, .remote_write_data, .remote_write, .remote_read, .remote_read_data, .remote_read_valid,
    .remote_read_address, .word_clock, .half_clock, .rx_msb_a, .rx_lsb_a, .rx_msb_b, .rx_lsb_b, .rx_data,
    .slicer_code, .ctle_cal, .divider_reset_n, .training_done, .good_lanes);

  elam_tx #(.LANES(LANES)) tx (
    .register_clock, .reset_n,
    .address(tx_address), .write_data(tx_write_data), .write(tx_write), .read(tx_read),
    .read_data(tx_read_data), .read_valid(tx_read_valid), .read_address(tx_read_address),
    .word_clock(tx_word_clock), .data_in, .tx_msb, .tx_lsb, .launch_tap);

  int unknown;

  task automatic look(input string name, input bit known);
    if (!known) begin
      unknown++;
      $display("unknown output %s", name);
    end
  endtask

  initial begin
    unknown = 0;
    repeat (4) @(posedge register_clock);
    #1 reset_n = 1'b1;
    repeat (4) @(posedge register_clock);

    look("elam_rx.read_data", !$isunknown(read_data));
    look("elam_rx.read_valid", !$isunknown(read_valid));
    look("elam_rx.remote_address", !$isunknown(remote_address));
    look("elam_rx.remote_write_data", !$isunknown(remote_write_data));
    look("elam_rx.remote_write", !$isunknown(remote_write));
    look("elam_rx.remote_read", !$isunknown(remote_read));
    look("elam_rx.rx_data", !$isunknown(rx_data));
    look("elam_rx.slicer_code", !$isunknown(slicer_code));
    look("elam_rx.ctle_cal", !$isunknown(ctle_cal));
    look("elam_rx.divider_reset_n", !$isunknown(divider_reset_n));
    look("elam_rx.training_done", !$isunknown(training_done));
    look("elam_rx.good_lanes", !$isunknown(good_lanes));
    look("elam_tx.read_data", !$isunknown(tx_read_data));
    look("elam_tx.read_valid", !$isunknown(tx_read_valid));
    look("elam_tx.read_address", !$isunknown(tx_read_address));
    look("elam_tx.tx_msb", !$isunknown(tx_msb));
    look("elam_tx.tx_lsb", !$isunknown(tx_lsb));
    look("elam_tx.launch_tap", !$isunknown(launch_tap));

    $display("outputs_checked = 18");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
