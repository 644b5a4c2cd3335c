current_design digital

# CLOCK
create_clock -name clk -period 200 [get_ports {clk filter_clk}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk filter_clk rst_n}]

# d is the comparator's SR latch output, a nand3_1. It settles within 30 ns of
# the rising edge and is taken by bs at the falling edge. The minimum is zero
# because dclear_n can pull the latch low right after the rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand3_1 -pin Y [get_ports d]
set_input_delay -clock clk -max 30 [get_ports d]
set_input_delay -clock clk -min 0 [get_ports d]

# rst_n is false-pathed because it is asynchronous. Its release is safe: every
# register that it clears, other than the first synchroniser stage, already
# sees its reset value at D, and bs is cleared from the synchroniser output.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_load 0.1 [get_ports {intrst intrst_n}]
set_load 0.02 [get_ports bs]
set_load 0.01 [get_ports dclear_n]

# The outputs drive switches that act at once, so each budget is a limit on
# the time from the rising edge, set as the period less that limit. dclear_n
# must be high within 2 ns, ahead of p1e and p1 (least non-overlap 2.49 ns at
# fast_hot). The integrator reset is released within 10 ns, early in phase 1.
set_output_delay -clock clk -max 198 [get_ports dclear_n]
set_output_delay -clock clk -max 190 [get_ports {intrst intrst_n}]
set_output_delay -clock clk -min 0 [get_ports {intrst intrst_n dclear_n}]

# bs is launched at the falling edge and read at the next rising edge, with
# 10 ns kept for the pad buffer and the reader's setup.
set_output_delay -clock clk -max 10 [get_ports bs]
set_output_delay -clock clk -min 0 [get_ports bs]

# dout and dvalid change at a rising edge and are read at the next one, with
# 10 ns kept for the pad buffer and the reader's setup.
set_load 0.02 [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -max 10 [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] dvalid}]
