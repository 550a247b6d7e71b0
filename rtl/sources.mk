# the whole logic in compile order, for every build that takes it whole
LOGIC_FILES := bit_sync.sv reset_sync.sv handshake_sync.sv apb_registers.sv sequencer.sv code_search.sv \
	div_counter.sv lock_detector.sv ref_watchdog.sv tracker.sv dac_decode.sv ring_multiplier_logic.sv
