rtl/junrail_reset_sync.sv
rtl/junrail_sync.sv
rtl/junrail_fb_counter.sv
rtl/junrail_count_sampler.sv
rtl/junrail_lor_detect.sv
rtl/junrail_registers.sv
rtl/junrail_sequencer.sv
rtl/junrail_ctrl.sv
