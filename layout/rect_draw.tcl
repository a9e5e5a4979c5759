# The rectifier's drawing (um), shared by layout/lim_core.tcl (its six rectifiers) and
# layout/lim_rep.tcl (the zero-input replica), so that the replica is drawn as the rectifiers
# are and its zero-input current tracks theirs. Sourced after layout/draw.tcl by a script that
# has set the sizes (unit_w, unit_k, rtail_nf, row_nf), the floorplan (x_dev, x_sp, y_dev,
# row_y0, row_dy, u_space, y_vss, y_vdd, y_vbr, y_en) and made the devices d_row, d_unit, d_pd.

# an upright Metal3 drop from a Metal2 track at y0 to a Metal4 track at y1
proc drop {x y0 y1} {
    vw m3 $x $y0 $y1
    via 2 $x $y0 0.4
    via 3 $x $y1 0.4
}
proc track {y x1 x2 w} {rect m4 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}

# tail rows: drains to x_drains (M3, one a row), gates to the gate line's drop x_g, sources to
# the vss spine
proc tail_rows {first n x_drains x_g} {
    global d_row x_dev row_y0 row_dy x_sp row_nf
    for {set r 0} {$r < $n} {incr r} {
        set i [place $d_row t[expr {$first + $r}] $x_dev [expr {$row_y0 + ($first + $r) * $row_dy}]]
        set xd [lindex $x_drains $r]
        set yc [ay $i D0]
        set yg [ay $i G0]
        hw m2 $yc [ax $i D0] $xd
        hw m2 $yg [ax $i G0] $x_g
        via 2 $xd $yc
        via 2 $x_g $yg
        for {set f 0} {$f < $row_nf} {incr f} {via 1 [ax $i G$f] $yg}
        row_contacts $i $yc $x_sp $row_nf
    }
}

# power-down PMOS with its own n-well tie on the right: drain strap at y_strap to x_drain,
# gate to en, source and well to vdd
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

# the unit as placed (turned 90: drain up, gate pad on the left), measured once in devlib:
# its width and pitch, and its drain, source and gate heights over its bottom edge
proc unit_probe {} {
    global d_unit u_space unit_k u_w u_pitch u_dy u_sy u_gy n_units
    load devlib
    place $d_unit uprobe 0 0 90
    set ub [bbox uprobe]
    set u_w [expr {[lindex $ub 2] - [lindex $ub 0]}]
    set u_dy [expr {[ay uprobe D] - [lindex $ub 1]}]
    set u_sy [expr {[ay uprobe S] - [lindex $ub 1]}]
    set u_gy [expr {[ay uprobe G] - [lindex $ub 1]}]
    set u_pitch [expr {$u_w + $u_space}]
    set n_units [expr {2 * $unit_k + 4}]
}

# in the loaded cell: the vertical lines right of the devices (the vbr drop x_vr, the tails sa
# and sb, the vdd drop x_vd) and the cell's width; the two tails, row A to sa and row B to sb
# (rtail_nf fingers each, gates on the vbr drop), with their power-down switches under them
proc rect_tails {} {
    global x_dev row_w n_units u_pitch x_vr x_sa x_sb x_vd width rtail_nf row_nf row_y0 row_dy y_top_row
    set x_vr [expr {$x_dev + max($row_w, $n_units * $u_pitch) + 0.6}]
    set x_sa [expr {$x_vr + 0.8}]
    set x_sb [expr {$x_vr + 1.6}]
    set x_vd [expr {$x_vr + 2.4}]
    set width [sn [expr {$x_vd + 0.5}]]
    set nr [expr {$rtail_nf / $row_nf}]
    tail_rows 0 $nr [lrepeat $nr $x_sa] $x_vr
    tail_rows $nr $nr [lrepeat $nr $x_sb] $x_vr
    set y_top_row [expr {$row_y0 + (2 * $nr - 1) * $row_dy}]
    pd_switch pda [expr {$x_vr - 4.4}] $x_sa
    pd_switch pdb [expr {$x_vr - 9.0}] $x_sb [expr {$row_y0 - 0.7}]
}

# the units in one row at y_ub, one orientation (drain up, gate pad on the left):
# dummy, BL AL .. AS BS .. AL BL, dummy (A: the gate line gp small, gm large; B: the other way),
# with their Metal2 lines: small drains on y_u1 (the output, dropped at x_io by the caller),
# large drains on y_u2 to the vdd drop, sources on y_sa and y_sb to the tails, and the two gate
# lines y_gp and y_gm from x_gp and x_gm; then the drops of vdd, the tails and vbr, and the vss
# spine on its substrate tie
proc rect_units {y_ub x_gp x_gm} {
    global unit_k unit_w u_pitch x_dev x_sp d_unit y_dev y_vss y_vdd y_vbr row_y0 y_top_row
    global x_vr x_sa x_sb x_vd x_io y_u1 y_u2 y_gp y_gm
    set order M
    for {set k 0} {$k < $unit_k / 2} {incr k} {append order "LK"}
    append order "ab"
    for {set k 0} {$k < $unit_k / 2} {incr k} {append order "KL"}
    append order M
    # L = BL, K = AL, a = AS, b = BS, M = dummy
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
    set x_io [expr {($x_a + $x_b) / 2.0}]
    hw m2 $y_u1 $x_a $x_b
    hw m2 $y_u2 $xs_first $x_vd
    hw m2 $y_sa $xs_first $x_sa
    hw m2 $y_sb $xs_first $x_sb
    hw m2 $y_gp $x_gp $x_last
    hw m2 $y_gm $x_gm $x_last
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
}
