# Timing of the ready logic at 16 MHz
current_design seq

set clk_period 62.5
set output_delay 12.5
set ready_delay 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# interface
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en fast ok}]
set_output_delay -max $output_delay -clock clk [get_ports {mode ready}]
set_output_delay -min 0 -clock clk [get_ports {mode ready}]
set_load 0.02 [get_ports {mode ready}]

# en, ok and fast are asynchronous, so they get no input delay and their paths into the registers are
# false. fast reaches only the first stage of its synchroniser. en and ok reach only the asynchronous
# clears, and at their release every register but the two first stages loads its own cleared value, so
# recovery there is harmless.
set_false_path -from [get_ports {en fast ok}] -to [all_registers]

# ready follows the fast, en and ok pins combinationally within ready_delay. OpenSTA subtracts ready's
# output delay from a max delay, so we add it back to keep the bound pin to pin.
set_max_delay [expr {$ready_delay + $output_delay}] -from [get_ports {en fast ok}] -to [get_ports ready]

# 5% on-chip variation for the flow's own timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05
