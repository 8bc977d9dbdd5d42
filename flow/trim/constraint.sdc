current_design caurb_trim

# LOAD STROBE
# ld comes from a controller at 50 MHz at most.
set period 20.0
create_clock -name ld -period $period [get_ports ld]
set_clock_uncertainty 0.1 [get_clocks ld]

# CODE AND RESET
# The controller sets t at least 5 ns ahead of the rising ld edge and holds it 2 ns after it.
# rst_n is asserted without a clock, but its release is held to the same window, so recovery
# and removal at the flip-flops are timed against ld like a data input.
set_input_delay -clock ld -max [expr {$period - 5.0}] [get_ports {t[*] rst_n}]
set_input_delay -clock ld -min 2.0 [get_ports {t[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {t[*] rst_n}]

# THERMOMETER OUTPUTS
# The trim switches in the analog top sample nothing, so the outputs only have to settle
# within half a period of the load.
set_output_delay -clock ld -max [expr {$period / 2}] [get_ports {out[*]}]
set_output_delay -clock ld -min 0.0 [get_ports {out[*]}]
set_load 0.01 [get_ports {out[*]}]
