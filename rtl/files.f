rtl/fogel_pkg.sv
rtl/fogel_logic_pkg.sv
rtl/fogel_reset_sync.sv
rtl/fogel_sync.sv
rtl/fogel_gray_counter.sv
rtl/fogel_gray_sampler.sv
rtl/fogel_watchdog.sv
rtl/fogel_search.sv
rtl/fogel_lock_detect.sv
rtl/fogel_monitor.sv
rtl/fogel_regs.sv
rtl/fogel_sequencer.sv
rtl/fogel_logic.sv
