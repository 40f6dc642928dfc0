# ==============================================================================
# constraint.sdc   Clocks and port timing of addleak_digital
# ==============================================================================

current_design addleak_digital

set period 2000.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# CLK_S follows CLK by 150 to 200 ns and falls with it. It is timed at 150 ns,
# where the comparator's setup margin is least.
create_clock -name CLK   -period $period -waveform {0 1000}   [get_ports clk]
create_clock -name CLK_S -period $period -waveform {150 1000} [get_ports clk_s]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# COMP settles 100 ns after CLK rises and holds until the next rise
set_input_delay -clock CLK -max 100.0 [get_ports comp]
set_input_delay -clock CLK -min 0.0   [get_ports comp]

# RST_N is released in the low phase of CLK, within 500 ns of the fall. It is
# timed from the falling edge, so that its recovery is checked at the next
# rise of CLK and of CLK_S.
set_input_delay -clock CLK -clock_fall -max 500.0 [get_ports rst_n]
set_input_delay -clock CLK -clock_fall -min 0.0   [get_ports rst_n]

# RANGE is static and passes the decimator's synchroniser (range_pin), so it
# keeps a setup bound of half a period and no hold check.
set_input_delay -clock CLK -max 1000.0 [get_ports range]
set_input_delay -clock CLK -min 0.0    [get_ports range]
set_false_path -hold -from [get_ports range]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The share reads RECHARGE 59 ns after CLK_S at the earliest, so RECHARGE must
# settle within 50 ns of the edge that launches it.
set_output_delay -clock CLK_S -max [expr {$period - 50.0}] [get_ports recharge]
set_output_delay -clock CLK_S -min 0.0                     [get_ports recharge]

# RANGE_Q sets the packet of the next share, at least 200 ns after CLK
set_output_delay -clock CLK -max [expr {$period - 200.0}] [get_ports range_q]
set_output_delay -clock CLK -min 0.0                      [get_ports range_q]

# CODE, VALID and COUNT are read on the next CLK rise
set_output_delay -clock CLK -max 1000.0 [get_ports {code[*] count[*] valid}]
set_output_delay -clock CLK -min 0.0    [get_ports {code[*] count[*] valid}]
