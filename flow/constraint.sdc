# ------------------------------------------------------------------
# constraint.sdc  junrail_ctrl timing, in ps and fF
# ------------------------------------------------------------------
current_design junrail_ctrl

# ---------------------------------------------------------------- clocks
# fb_clk at its fastest: the top band at ff (6.50 GHz) divided by 12
set ref_period 4000
set fb_period  1846

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]
set_clock_uncertainty 20 [all_clocks]
set_clock_transition  25 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# The register bus comes from chip logic on the reference clock, and
# the analog controls and status leave on it, each with a fifth of the
# period outside the block.
set io_delay [expr {0.2 * $ref_period}]
set data_inputs [get_ports {reg_write reg_address* reg_write_data*}]
set_input_delay  $io_delay -clock ref_clk $data_inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# rst_n is asserted asynchronously and released through a synchroniser
# in each domain.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- crossings
# Every crossing lands on a synchroniser: the Gray feedback count and
# the Gray reference activity count as buses, closed, the release and
# the lost-reference flag as single bits. Each is held to a delay under
# one period of the faster clock, so that no Gray bit is overtaken by
# the next, and hold has no meaning between unrelated clocks.
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk]  -to [get_clocks ref_clk] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]  $fb_period
set_false_path -hold -from [get_clocks fb_clk]  -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
