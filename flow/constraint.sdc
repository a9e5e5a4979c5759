# wake_seq: timing constraints for the flow and for the flow bench's sign-off sessions.
# The block sits inside the chip beside atrelo's analog blocks; its clock is the chip's
# 8 MHz clock at the clk pin.
current_design wake_seq

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. The analog side drives them, asynchronously to clk: en (the block's enable, also
# the logic's asynchronous reset and the clock gate's enable), slow (the mode pin), lim and
# far (lim_det's comparators). The logic synchronises slow, lim and far in two flops and
# releases en through two flops, so these budgets only keep the paths from the pins short:
# at most a fifth of the cycle after the clock edge at the pin, from an inverter's drive.
set in_ports [get_ports {en slow lim far}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $in_ports
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $in_ports

# Outputs. os_fast, rf_short and slow_q drive the gates of the analog blocks' own inverters
# on vdd (a few fF plus the wire); rssi_valid leaves the block at its pin. A fifth of the
# cycle is left to the receiving side.
set out_ports [get_ports {os_fast rf_short slow_q rssi_valid}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk $out_ports
set_load 0.010 [get_ports {os_fast rf_short slow_q}]
set_load 0.020 [get_ports rssi_valid]
