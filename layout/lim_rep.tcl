# lim_rep: the zero-input replica rectifier from the kit's devices (run by layout/cell_layout.sh).
# Drawn as the core's rectifiers are (layout/lim_core.tcl), so that its pedestal tracks their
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

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# an upright Metal3 drop from a Metal2 track at y0 to a Metal4 track at y1
proc drop {x y0 y1} {
    vw m3 $x $y0 $y1
    via 2 $x $y0 0.4
    via 3 $x $y1 0.4
}
proc track {y x1 x2 w} {rect m4 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}

# ---- the kit's devices ----
set ndev 0
set d_row  [device sg13_lv_nmos w $tail_wf l $tail_l nf $row_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_unit [device sg13_lv_nmos w $unit_w l $unit_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_pd   [device sg13_lv_pmos w $pd_w l $pd_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set row_w  [expr {[lindex [bbox d1] 2] - [lindex [bbox d1] 0]}]
# the unit as placed (turned 90: drain up, gate pad on the left), measured once
place $d_unit uprobe 0 0 90
set ub [bbox uprobe]
set u_w [expr {[lindex $ub 2] - [lindex $ub 0]}]
set u_sy [expr {[ay uprobe S] - [lindex $ub 1]}]
set u_gy [expr {[ay uprobe G] - [lindex $ub 1]}]
set u_pitch [expr {$u_w + $u_space}]
set n_units [expr {2 * $unit_k + 4}]

# tail rows, as the core's: drains to x_drain (M3), gates to the vbr drop, sources to the spine
proc tail_rows {first n x_drain x_g} {
    global d_row x_dev row_y0 row_dy x_sp row_nf
    for {set r $first} {$r < $first + $n} {incr r} {
        set i [place $d_row t$r $x_dev [expr {$row_y0 + $r * $row_dy}]]
        set yc [ay $i D0]
        set yg [ay $i G0]
        hw m2 $yc [ax $i D0] $x_drain
        hw m2 $yg [ax $i G0] $x_g
        via 2 $x_drain $yc
        via 2 $x_g $yg
        for {set f 0} {$f < $row_nf} {incr f} {via 1 [ax $i G$f] $yg}
        row_contacts $i $yc $x_sp $row_nf
    }
}
# power-down PMOS with its own n-well tie on the right, as the core's: drain strap at y_strap to
# x_drain, gate to en, source and well to vdd
proc pd_switch {name x x_drain {y_strap ""}} {
    global d_pd y_dev y_vdd y_en
    set i [place $d_pd $name $x $y_dev]
    set xd [ax $i D]; set yd [ay $i D]
    set xs [ax $i S]; set xg [ax $i G]; set yg [ay $i G]
    set xt [expr {$xs + 1.1}]
    rect nwell $x [expr {$y_dev - 0.2}] [expr {$xt + 0.55}] [expr {$y_dev + 1.4}]
    rect nsd [expr {$xt - 0.22}] [expr {$yd - 0.47}] [expr {$xt + 0.22}] [expr {$yd + 0.47}]
    rect nsc [expr {$xt - 0.15}] [expr {$yd - 0.4}] [expr {$xt + 0.15}] [expr {$yd + 0.4}]
    hw m1 $yd $xs $xt
    vw m1 $xt $yd $y_vdd
    stack $xt $y_vdd 1 4
    if {$y_strap eq ""} {set y_strap $yd} else {vw m2 $xd $yd $y_strap}
    via 1 $xd $yd
    hw m2 $y_strap $xd $x_drain
    via 2 $x_drain $y_strap
    vw m1 $xg $yg $y_en
    stack $xg $y_en 1 4
    return $i
}

load lim_rep -silent
set x_vr [expr {$x_dev + max($row_w, $n_units * $u_pitch) + 0.6}]
set x_sa [expr {$x_vr + 0.8}]
set x_sb [expr {$x_vr + 1.6}]
set x_vd [expr {$x_vr + 2.4}]
set width [sn [expr {$x_vd + 0.5}]]
# tails: row A to sa, row B to sb, gates on the vbr drop x_vr
set nr [expr {$rtail_nf / $row_nf}]
tail_rows 0 $nr $x_sa $x_vr
tail_rows $nr $nr $x_sb $x_vr
set y_top_row [expr {$row_y0 + (2 * $nr - 1) * $row_dy}]
pd_switch pda [expr {$x_vr - 4.4}] $x_sa
pd_switch pdb [expr {$x_vr - 9.0}] $x_sb [expr {$row_y0 - 0.7}]

# units over the rows, the core's order: L = BL, K = AL, a = AS, b = BS, M = dummy
set order M
for {set k 0} {$k < $unit_k / 2} {incr k} {append order "LK"}
append order "ab"
for {set k 0} {$k < $unit_k / 2} {incr k} {append order "KL"}
append order M
# the lowest unit line (sb, 1.3 um under the sources, or the lower gate line) 1.2 um over the rows
set y_ub [expr {$y_top_row + 1.4 + 1.2 + max(1.3 - $u_sy, 0.75 - $u_gy)}]
set n 0
set xs_first ""
foreach t [split $order ""] {
    set i [place $d_unit u$n [expr {$x_dev + $n * $u_pitch}] $y_ub 90]
    set xd [ax $i D]; set yd [ay $i D]
    set ys [ay $i S]; set xg [ax $i G]; set yg [ay $i G]
    set y_u1 [expr {$yd + 0.7}]; set y_u2 [expr {$yd + 1.3}]
    set y_sa [expr {$ys - 0.7}]; set y_sb [expr {$ys - 1.3}]
    set y_gp [expr {$yg + 0.75}]; set y_gm [expr {$yg - 0.75}]
    if {$t eq "M"} {
        # dummy: drain, source and gate tied on a Metal1 line beside it
        set xt [expr {$xd + $unit_w / 2.0 + 0.3}]
        vw m1 $xt $ys $yd 0.2
        hw m1 $yd $xd $xt 0.2
        hw m1 $ys $xd $xt 0.2
        hw m1 $yg [expr {$xg - 0.08}] $xt 0.2
        if {$n == 0} {
            hw m1 $yg $x_sp $xg 0.3
        } else {
            hw m1 $yg $xt [expr {$xt + 0.6}] 0.3
            ptap [expr {$xt + 0.45}] [expr {$yg - 0.8}] [expr {$xt + 0.75}] [expr {$yg + 0.8}]
        }
    } else {
        # small drains (a, b) to iped on y_u1, large to vdd on y_u2; sources to sa or sb; the
        # two gate lines as in the core (there inp and inn, here both vcm)
        switch $t {
            L {set to_d $y_u2; set to_s $y_sb; set to_g $y_gp}
            K {set to_d $y_u2; set to_s $y_sa; set to_g $y_gm}
            a {set to_d $y_u1; set to_s $y_sa; set to_g $y_gp}
            b {set to_d $y_u1; set to_s $y_sb; set to_g $y_gm}
        }
        vw m1 $xd $yd $to_d 0.2
        via 1 $xd $to_d
        vw m1 $xd $ys $to_s 0.2
        via 1 $xd $to_s
        via 1 $xg $to_g
        if {$xs_first eq ""} {set xs_first $xd}
        set x_last $xd
        if {$t eq "a"} {set x_a $xd}
        if {$t eq "b"} {set x_b $xd}
    }
    incr n
}
set y_vcm  [expr {$y_u2 + 1.2}]
set y_iped [expr {$y_vcm + 0.8}]
set height [expr {$y_iped + 0.7}]
set x_io [expr {($x_a + $x_b) / 2.0}]
hw m2 $y_u1 $x_a $x_b
hw m2 $y_u2 $xs_first $x_vd
hw m2 $y_sa $xs_first $x_sa
hw m2 $y_sb $xs_first $x_sb
hw m2 $y_gp $x_vcm $x_last
hw m2 $y_gm $x_vcm $x_last
# drops: iped up from the small drains, vcm from both gate lines, vdd, the tails, vbr
drop $x_io $y_u1 $y_iped
drop $x_vcm $y_gm $y_vcm
via 2 $x_vcm $y_gp 0.4
vw m3 $x_vd $y_vdd $y_u2
via 2 $x_vd $y_u2 0.4
via 3 $x_vd $y_vdd 0.4
vw m3 $x_sa [ay pda D] $y_sa
via 2 $x_sa $y_sa 0.4
vw m3 $x_sb [expr {$row_y0 - 0.7}] $y_sb
via 2 $x_sb $y_sb 0.4
vw m3 $x_vr $y_vbr [expr {$y_top_row + 1.4}]
via 3 $x_vr $y_vbr 0.4
vw m1 $x_sp $y_vss [expr {$yg + 0.15}] 0.5
ptap [expr {$x_sp - 0.15}] [expr {$y_dev + 0.6}] [expr {$x_sp + 0.15}] $yg
stack $x_sp $y_vss 1 4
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
