# The sequencer's power grid inside the macro (design review R31): Metal1 follow-pins on every
# row and one Metal4 pair, vdd and vss, run over the core to the die's top and bottom edges,
# where the macro straps them to seq_pwr's vdd_seq and to vss on their own. No ring and no
# TopMetal, so the die is its core plus a few um and the chip may route over it.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
# the cells' rails, as the platform draws them
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# one pair of 2 um straps (the logic draws about 20 uA: the straps are a return, not a current
# path), 4 um apart, left of the core's middle
add_pdn_stripe -grid {grid} -layer {Metal4} -width {2.0} -spacing {4.0} -pitch {200.0} \
  -offset {20.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
