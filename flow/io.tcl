# The sequencer's pins inside the macro: the macro places seq_pwr below the die, so the outputs
# and the switched enable (en, driven by seq_pwr's en_seq) sit on the bottom edge near its left
# corner, over seq_pwr's clamps; the inputs (clk and slow from the macro's pins, lim and far
# from lim_det) on the left edge, which faces lim_det and the pins. The straps of the power
# grid (flow/pdn.tcl) reach the top and bottom edges.
set_io_pin_constraint -pin_names {os_fast rf_short slow_q rssi_valid en} -region bottom:3-20
set_io_pin_constraint -pin_names {clk slow lim far} -region left:30-60
