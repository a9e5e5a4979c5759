# sfbuf: the rssi pin's source follower, its sink tail and power-down switch, from the kit's
# devices (run by layout/cell_layout.sh). Follower and tail stacked in one compact block.

# ---- device sizes (as xschem/sfbuf.sch) ----
set f_w  2     ;# follower Mf: 10 fingers of 2 um x 1 um (w=20u ng=10), drains at both ends
set f_l  1
set f_nf 10
set t_w  1     ;# tail Mt: ten bias units of 1 um x 8 um, rows of two about a shared source
set t_l  8
set t_nf 10
set row_nf 2
set pd_w 0.5   ;# power-down Mpd
set pd_l 0.5
set h_w  4     ;# header Mh (PMOS, off in power-down): one finger of 4 um x 0.5 um
set h_l  0.5
if {$t_nf % $row_nf || $f_nf % 2} {error "sfbuf: finger counts do not tile"}

# ---- floorplan (um) ----
set x_sp  0.6   ;# vss spine (Metal1 on a substrate tie)
set x_dev 1.6   ;# left edge of the devices
set row_y0 1.0 ; set row_dy 2.6   ;# tail rows, as in the core's tails

drc off
snap internal
random seed 1

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- the kit's devices ----
set ndev 0
set d_row [device sg13_lv_nmos w $t_w l $t_l nf $row_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1]
set d_f   [device sg13_lv_nmos w $f_w l $f_l nf $f_nf topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1]
set d_pd  [device sg13_lv_nmos w $pd_w l $pd_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_h   [device sg13_lv_pmos w $h_w l $h_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set row_w [expr {[lindex [bbox d1] 2] - [lindex [bbox d1] 0]}]

load sfbuf -silent
# ---- tail rows: drains to the out drop, gates to the vbn drop, sources to the vss spine ----
set rows [expr {$t_nf / $row_nf}]
set x_vbn [expr {$x_dev + $row_w + 0.6}]
set x_out [expr {$x_vbn + 0.8}]
for {set r 0} {$r < $rows} {incr r} {
    set i [place $d_row t$r $x_dev [expr {$row_y0 + $r * $row_dy}]]
    set x0 [ax $i D0]
    set yc [ay $i D0]
    set yg [ay $i G]
    hw m2 $yc $x0 $x_out
    hw m2 $yg [ax $i G] $x_vbn
    via 2 $x_out $yc
    via 2 $x_vbn $yg
    via 1 [ax $i G] $yg
    row_contacts $i $yc $x_sp $row_nf
}
set y_rows_top [expr {$row_y0 + ($rows - 1) * $row_dy + 1.4}]
set yg_top $yg

# ---- follower above the rows: gates (bottom bar) to in, sources to out, drains to vd ----
set y_f [expr {$y_rows_top + 2.0}]
set f [place $d_f mf $x_dev $y_f]
set x0 [ax $f D0]
set step [expr {[ax $f S1] - $x0}]
set yc [ay $f D0]
set y_top [expr {$yc + $f_w / 2.0}]
set y_fo  [expr {$y_top + 0.6}]   ;# out line (Metal2)
set y_vd  [expr {$y_top + 1.5}]   ;# vd line (Metal2): the follower's drains, the header's drain
for {set c 0} {$c <= $f_nf} {incr c} {
    set xc [expr {$x0 + $c * $step}]
    if {$c % 2 == 0} {set to $y_vd} else {set to $y_fo}
    vw m1 $xc [expr {$yc - $f_w / 2.0 + 0.2}] $to
    via 1 $xc $to
    set x_last $xc
}
set y_in [expr {[ay $f G] - 0.7}]
set x_g [ax $f G]
vw m1 $x_g [ay $f G] $y_in
via 1 $x_g $y_in
set width [sn [expr {max($x_out, $x_last) + 1.0}]]
hw m2 $y_fo $x0 $x_out
hw m2 $y_in 0 $x_g
via 2 $x_out $y_fo
vw m3 $x_out [expr {$row_y0}] $y_fo
vw m3 $x_vbn $row_y0 $yg_top

# ---- power-down switch right of the rows: drain to out, gate to pd, source to vss ----
set x_pd [expr {$x_out + 1.0}]
set p [place $d_pd mpd $x_pd [expr {$row_y0 + $row_dy}]]
set yd [ay $p D]
via 1 [ax $p D] $yd
hw m2 $yd $x_out [ax $p D]
via 2 $x_out $yd
set y_pdg [expr {[ay $p G] - 0.6}]
vw m1 [ax $p G] [ay $p G] $y_pdg
via 1 [ax $p G] $y_pdg
set x_vssr [expr {[ax $p S] + 0.9}]
hw m1 $yd [ax $p S] $x_vssr
vw m1 $x_vssr [expr {$row_y0 - 0.6}] $yd
ptap [expr {$x_vssr - 0.15}] [expr {$yd - 0.3}] [expr {$x_vssr + 0.15}] [expr {$yd + 0.3}]
set width [sn [expr {max($width, $x_vssr + 0.8)}]]
hw m2 $y_pdg [ax $p G] $width
hw m2 $y_vd $x0 $width 0.5

# ---- header above the vd line, in its own n-well with a tie on its right: drain to vd,
#      source and well to the vdd line above it, gate down to the pd line ----
set h [place $d_h mh $x_pd [expr {$y_vd + 1.2}]]
set hb [bbox $h]
set xd [ax $h D]; set yd [ay $h D]
set xs [ax $h S]; set xg [ax $h G]; set yg [ay $h G]
set y_vdd [expr {[lindex $hb 3] + 0.8}]
set xt [expr {$xs + 1.1}]
rect nwell [lindex $hb 0] [lindex $hb 1] [expr {$xt + 0.55}] [lindex $hb 3]
rect nsd [expr {$xt - 0.22}] [expr {$yd - 0.47}] [expr {$xt + 0.22}] [expr {$yd + 0.47}]
rect nsc [expr {$xt - 0.15}] [expr {$yd - 0.4}] [expr {$xt + 0.15}] [expr {$yd + 0.4}]
hw m1 $yd $xs $xt
vw m1 $xt $yd $y_vdd
via 1 $xd $yd
vw m2 $xd $yd $y_vd
via 1 $xt $y_vdd
# the gate: Metal1 down and right to the tie's column (clear of the drain's strap), then Metal3
set y_hg [expr {$yg - 0.45}]
vw m1 $xg $yg $y_hg
hw m1 $y_hg $xg $xt
via 1 $xt $y_hg 0.4
via 2 $xt $y_hg 0.4
vw m3 $xt $y_hg $y_pdg
via 2 $xt $y_pdg
set width [sn [expr {max($width, $xt + 1.0)}]]
hw m2 $y_vdd $x0 $width 0.5
hw m2 $y_pdg [ax $p G] $width

# ---- vss: spine on a substrate tie, and a Metal1 line under the rows to the switch's tie ----
set y_vss [expr {$row_y0 - 0.6}]
vw m1 $x_sp $y_vss [expr {$y_rows_top}] 0.5
ptap [expr {$x_sp - 0.15}] [expr {$row_y0 + 0.3}] [expr {$x_sp + 0.15}] [expr {$y_rows_top - 0.6}]
hw m1 $y_vss $x_sp $x_vssr 0.5

# ---- ports ----
port_label vdd m2 [expr {$width - 0.3}] $y_vdd
port_label vss m1 $x_sp $y_vss
port_label in  m2 0.2 $y_in
port_label out m3 $x_out [expr {$y_fo - 0.2}]
port_label vbn m3 $x_vbn $row_y0
port_label pd  m2 [expr {$width - 0.3}] $y_pdg
select top cell
set b [box values]
select clear
puts "sfbuf: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $env(CELL_GDS)
quit -noprompt
