# lim_rep: the zero-input replica rectifier from the kit's devices (run by layout/cell_layout.sh).
# Drawn by the core's rectifier procedures (layout/rect_draw.tcl), so that its pedestal tracks their
# zero-input current: the two tails as rows of bias-unit fingers with their power-down switches
# below them, and above, one row of unit devices turned 90 (drain up), the two 1:K pairs
# interdigitated between dummies: M BL AL BL AL AS BS AL BL AL BL M. Both gate lines join the one
# vcm drop. Metal4 bands: vss, vdd, vbr, en at the bottom; vcm and iped at the top.

# ---- device sizes (as xschem/lim_rep.sch, the core's rectifier units and tails) ----
set unit_w   0.9   ;# unit NMOS
set unit_l   2
set unit_k   4     ;# K: large units a pair, even
set tail_wf  1     ;# tails: rtail_nf fingers of tail_wf x tail_l each (the bias unit finger)
set tail_l   8
set rtail_nf 2
set row_nf   2     ;# tail fingers a row (shared source in the middle)
set pd_w     0.5   ;# power-down PMOS
set pd_l     0.5
if {$rtail_nf % $row_nf || $unit_k % 2} {error "lim_rep: finger counts do not tile"}

# ---- floorplan (um), the core's rectifier with its bands ----
set y_vss 0.7 ; set y_vdd 1.9 ; set y_vbr 3.0 ; set y_en 3.8
set x_vcm 0.6                  ;# the gate lines' drop to vcm (M3)
set x_sp  1.5                  ;# vss spine (Metal1 on a substrate tie)
set x_dev 2.4                  ;# left edge of the devices
set y_dev 4.4                  ;# bottom of the power-down switches
set row_y0 8.2 ; set row_dy 2.6 ;# tail rows
set u_space 0.8                ;# units: space between neighbours

if {[info exists env(CELL_GDS)]} {set out $env(CELL_GDS)} else {set out build/layout/lim_rep_magic.gds}
drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl        ;# the shared drawing helpers (run from the project root)
source layout/rect_draw.tcl   ;# the rectifier's drawing, as the core's rectifiers

# ---- the kit's devices ----
set ndev 0
set d_row  [device sg13_lv_nmos w $tail_wf l $tail_l nf $row_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_unit [device sg13_lv_nmos w $unit_w l $unit_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_pd   [device sg13_lv_pmos w $pd_w l $pd_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set row_w  [expr {[lindex [bbox d1] 2] - [lindex [bbox d1] 0]}]
unit_probe
load lim_rep -silent
rect_tails
# the units' row 1.2 um over the tail rows (its lowest line, sb 1.3 um under the sources or the
# lower gate line, there); both gate lines from the vcm drop, the small drains to iped
rect_units [expr {$y_top_row + 1.4 + 1.2 + max(1.3 - $u_sy, 0.75 - $u_gy)}] $x_vcm $x_vcm
set y_vcm  [expr {$y_u2 + 1.2}]
set y_iped [expr {$y_vcm + 0.8}]
set height [expr {$y_iped + 0.7}]
drop $x_io $y_u1 $y_iped
drop $x_vcm $y_gm $y_vcm
via 2 $x_vcm $y_gp 0.4
# bands
foreach {y w} [list $y_vss 0.8 $y_vdd 0.8 $y_vbr 0.4 $y_en 0.4 $y_vcm 0.4 $y_iped 0.4] {track $y 0 $width $w}

# ---- ports, on their Metal4 tracks at the left edge ----
foreach {name y} [list vdd $y_vdd vss $y_vss vbr $y_vbr en $y_en vcm $y_vcm iped $y_iped] {
    port_label $name m4 0.2 $y
}
select top cell
set b [box values]
select clear
puts "lim_rep: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $out
quit -noprompt
