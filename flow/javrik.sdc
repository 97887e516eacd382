current_design javrik_logic

set clk_period 2500

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# D leaves the SR latch in the high phase, once the StrongARM has decided,
# and is sampled on the falling edge.
set_input_delay -clock CLK -max 500 [get_ports D]
set_input_delay -clock CLK -min 0 [get_ports D]

# switch enables and IRQ
set_output_delay -clock CLK 500 [get_ports {PRE_G PRE_A IRQ}]

# power-down and code pins
# PD is asynchronous and CODE is static from PD rising until PRE_A falls, so
# neither has a hold check. Both keep a bound of half a period, so the reset
# release and the capture mux stay timed.
set static_inputs [get_ports {PD CODE[*]}]
set_input_delay -clock CLK 0 $static_inputs
set_max_delay -ignore_clock_latency -from $static_inputs [expr {$clk_period / 2}]
set_false_path -hold -from $static_inputs
