# sar_cal at 20 MHz

current_design sar_cal

set period 50.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]

# DUTY_HI comes from the comparator, which evaluates from the falling edge of
# CLK, so its delay counts from that edge. A decision takes 5.3 ns at 0.1 mV
# (ss, -40 C), well within the budget.
set_input_delay [expr {$period * $io_share}] -clock clk -clock_fall [get_ports duty_hi]

# RST_N is released at a falling CLK edge (datasheet, Using it), so its
# recovery and removal are timed from that edge.
set_input_delay [expr {$period * $io_share}] -clock clk -clock_fall [get_ports rst_n]

set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
