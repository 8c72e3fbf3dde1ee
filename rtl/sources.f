elam_sync.sv
elam_lane_checker.sv
elam_checker.sv
elam_gearbox.sv
elam_rx_word.sv
elam_rx_train.sv
elam_rx.sv
elam_tx.sv
