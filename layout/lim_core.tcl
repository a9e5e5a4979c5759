# lim_core: five gain stages and six rectifiers from the kit's devices (run by layout/core_layout.sh).

# ---- device sizes (as xschem/lim_stage.sch and xschem/lim_rect.sch) ----
set pair_w   8     ;# input pair finger width (um); w=32u ng=4 a side
set pair_l   0.8
set pair_nf  4     ;# fingers a side, even: finger pairs about shared drains, A B B A
set rl_w     1     ;# R_L rppd, straight (b=0)
set rl_l     80
set tail_wf  1     ;# stage tail: tail_nf fingers of tail_wf x tail_l (the bias unit finger)
set tail_l   8
set tail_nf  36
set pd_w     0.5   ;# power-down PMOS, stage and rectifier
set pd_l     0.5
set unit_w   0.9   ;# rectifier unit NMOS
set unit_l   2
set unit_k   4     ;# K: large units a pair, even
set rtail_nf 2     ;# rectifier tails: rtail_nf fingers of tail_wf x tail_l each
set row_nf   2     ;# tail fingers a row (shared source in the middle)
if {$tail_nf % $row_nf || $rtail_nf % $row_nf || $pair_nf % 2 || $unit_k % 2} {error "lim_core: finger counts do not tile"}

# ---- floorplan (um) ----
# bottom band, M4 across every cell: vss, vdd, vbn (the stages' tails), vbr (the rectifiers'
# tails, beside vbn), en; top band: chain pair (n, p) and isum
set y_vss 0.7 ; set y_vdd 1.9 ; set y_vbn 3.0 ; set y_vbr 3.8 ; set y_en 4.6
set x_inp 0.6 ; set x_inn 1.8 ;# input drops (M3), apart: their coupling loads the chain
set x_sp  2.7                  ;# vss spine (Metal1 on a substrate tie)
set x_dev 3.6                  ;# left edge of the devices
set y_dev 5.2                  ;# bottom of the device area (PMOS, R_L)
set row_y0 9.0 ; set row_dy 2.6 ;# tail rows
set u_space 0.8                ;# rectifier units: space between neighbours

if {[info exists env(LIM_CORE_GDS)]} {set out $env(LIM_CORE_GDS)} else {set out build/layout/lim_core_magic.gds}
drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- the core's own drawing helpers (um) ----
# an upright Metal3 drop from a Metal2 track at y0 to a Metal4 track at y1
proc drop {x y0 y1} {
    vw m3 $x $y0 $y1
    via 2 $x $y0 0.4
    via 3 $x $y1 0.4
}

# ---- the kit's devices ----
set ndev 0
set d_dum  [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_row  [device sg13_lv_nmos w $tail_wf l $tail_l nf $row_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_unit [device sg13_lv_nmos w $unit_w l $unit_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set d_pd   [device sg13_lv_pmos w $pd_w l $pd_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
# R_L pair between two dummy strips, one guard ring (bar 0: no bar contacts)
set d_rl   [device rppd w $rl_w l $rl_l nx 4 bar 0 guard 1 vias 0]
set d_arr  [device sg13_lv_nmos w $pair_w l $pair_l nf [expr {2 * $pair_nf}] topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set row_w  [expr {[lindex [bbox d2] 2] - [lindex [bbox d2] 0]}]
set dum_w  [expr {[lindex [bbox d1] 2] - [lindex [bbox d1] 0]}]
set arr_w  [expr {[lindex [bbox d6] 2] - [lindex [bbox d6] 0]}]

# the chain's heights, from the R_L strip: outputs at its top end, vdd at its bottom end
load devlib
set rlb [bbox d5]
set rl_top [expr {[ay d5 R1_0] - [lindex $rlb 1]}]   ;# top terminal above the cell's bottom
set y_L1  [expr {$y_dev + $rl_top + 0.9}]            ;# pair source line (tail)
set y_L2  [expr {$y_L1 + 1.3}]                       ;# outn
set y_L3  [expr {$y_L1 + 2.6}]                       ;# outp
# the chain pair is spaced 2.1 um apart: its coupling is a differential load on every stage
set y_N   [expr {$y_L3 + 1.2}]
set y_P   [expr {$y_N + 2.5}]
set y_isum [expr {$y_P + 1.5}]
set height [expr {$y_isum + 0.7}]
set x_vbn [expr {$x_dev + $row_w + 0.6}]
set x_t3  [expr {$x_vbn + 0.8}]

# the bands every cell carries
proc track {y x1 x2 w} {rect m4 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}
proc bands {w {pn 1}} {
    global y_vss y_vdd y_vbn y_vbr y_en y_N y_P y_isum
    track $y_vss 0 $w 0.8
    track $y_vdd 0 $w 0.8
    track $y_vbn 0 $w 0.4
    track $y_vbr 0 $w 0.4
    track $y_en  0 $w 0.4
    track $y_isum 0 $w 0.4
    if {$pn} {track $y_N 0 $w 0.4; track $y_P 0 $w 0.4}
}

# tail rows: drains to x_drain (M3), gates to the gate line's drop x_g, sources to the vss spine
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

# ================= lim_stage: NMOS pair, rppd loads, tail, power-down =================
load lim_stage -silent
set rows [expr {$tail_nf / $row_nf}]
# pair and R_L block to its right, clear of the tail rows' drops
set x_arr [expr {$x_dev + $dum_w + 0.5}]
set x_pdr [expr {$x_arr + $arr_w + 0.5}]
set x_rl [expr {max($x_pdr + $dum_w + 1.2, $x_t3 + 1.0)}]
set rl [place $d_rl rl $x_rl $y_dev]
set rb [bbox $rl]
set width [sn [expr {[lindex $rb 2] + 0.4}]]
set x_outn [ax $rl R1_1]
set x_outp [ax $rl R1_2]
set ring_l [expr {[lindex $rb 0] + 0.46}]
set ring_t [expr {[lindex $rb 3] - 0.46}]
set ring_b [ay $rl B]
# loads: top ends to outn / outp, bottom ends to vdd
via 1 $x_outn [ay $rl R1_1]
vw m2 $x_outn [ay $rl R1_1] $y_L2
via 1 $x_outp [ay $rl R1_2]
vw m2 $x_outp [ay $rl R1_2] $y_L3
foreach k {1 2} {
    set x [ax $rl R2_$k]
    via 1 $x [ay $rl R2_$k]
    vw m2 $x [ay $rl R2_$k] $y_vdd
    stack $x $y_vdd 2 4
}
# dummy strips: both ends on the ring (vss)
foreach k {0 3} {
    vw m1 [ax $rl R1_$k] [ay $rl R1_$k] $ring_t
    vw m1 [ax $rl R2_$k] [ay $rl R2_$k] $ring_b
}
# ring to vss
set xr [expr {$ring_l + 0.8}]
vw m1 $xr $ring_b $y_vss
stack $xr $y_vss 1 4

# tail: rows of row_nf fingers, all drains on the tail drop
set drains {}
for {set r 0} {$r < $rows} {incr r} {lappend drains $x_t3}
tail_rows 0 $rows $drains $x_vbn
# power-down switch under the rows
pd_switch pd [expr {$x_vbn - 4.4}] $x_t3

# input pair: one diffusion of 2*pair_nf fingers in pairs about shared drains, A A B B B B A A
# (A = inp side, drain outn; B = inn side, drain outp), sources shared, a tied dummy at each end
set seq ""
for {set k 0} {$k < $pair_nf} {incr k} {append seq [string index ABBA [expr {$k % 4}]]}
set y_pb [expr {$y_L1 - 0.6 - $pair_w - 0.37}]
foreach {name x} [list pdl $x_dev pdr $x_pdr] {
    set i [place $d_dum $name $x $y_pb]
    set dt [expr {[ay $i D] + $pair_w / 2.0}]
    set db [expr {$dt - $pair_w}]
    set xg [ax $i G]; set yg [ay $i G]
    set xdr [ax $i D]; set xs [ax $i S]
    # dummy: drain, source and gate tied, to vss
    vw m1 $xdr [expr {$dt - 0.2}] [expr {$dt + 0.25}]
    vw m1 $xs  [expr {$dt - 0.2}] [expr {$dt + 0.25}]
    vw m1 $xg $yg [expr {$db - 0.75}]
    if {$name eq "pdl"} {
        hw m1 [expr {$dt + 0.25}] $xs $x_sp
        hw m1 [expr {$db - 0.75}] $xg $x_sp
    } else {
        # the right one joins the R_L guard ring along its straight side
        set xv [expr {$xs + 0.5}]
        hw m1 [expr {$dt + 0.25}] $xdr $xv
        vw m1 $xv [expr {$dt + 0.25}] [expr {$db - 0.75}]
        hw m1 [expr {$db - 0.75}] $xg [expr {$ring_l + 0.05}]
    }
}
set i [place $d_arr pa $x_arr $y_pb]
set x0 [ax $i D0]
set step [expr {[ax $i S1] - $x0}]
for {set c 0} {$c <= 2 * $pair_nf} {incr c} {
    set x [expr {$x0 + $c * $step}]
    if {$c % 2 == 0} {set to $y_L1} elseif {[string index $seq [expr {$c / 2}]] eq "A"} {set to $y_L2} else {set to $y_L3}
    vw m1 $x [expr {$dt - 0.2}] $to
    via 1 $x $to
}
for {set f 0} {$f < 2 * $pair_nf} {incr f} {
    set xg [ax $i G$f]; set yg [ay $i G$f]
    if {[string index $seq [expr {$f / 2}]] eq "A"} {set to [expr {$db - 1.0}]} else {set to [expr {$db - 2.3}]}
    vw m1 $xg $yg $to
    via 1 $xg $to
    set last_x $xg
}
set y_gi [expr {$db - 1.0}]
set y_gn [expr {$db - 2.3}]
set x_first $x0
hw m2 $y_L1 $x_first $x_t3
via 2 $x_t3 $y_L1
hw m2 $y_L2 $x_first $x_outn
hw m2 $y_L3 $x_first $x_outp
hw m2 $y_gi $x_inp $last_x
hw m2 $y_gn $x_inn $last_x
# drops: tail and vbn (M3)
vw m3 $x_t3 [ay pd D] $y_L1
vw m3 $x_vbn $y_vbn [expr {$row_y0 + ($rows - 1) * $row_dy + 1.4}]
via 3 $x_vbn $y_vbn 0.4
# inputs from the chain pair, outputs to it
drop $x_inp $y_gi $y_P
drop $x_inn $y_gn $y_N
drop $x_outn $y_L2 $y_N
drop $x_outp $y_L3 $y_P
# vss spine on a substrate tie
vw m1 $x_sp $y_vss [expr {$dt + 0.25}] 0.5
ptap [expr {$x_sp - 0.15}] [expr {$y_dev + 0.6}] [expr {$x_sp + 0.15}] [expr {$dt + 0.1}]
stack $x_sp $y_vss 1 4
# bands: the chain pair is cut between the input drops and the output drops
bands $width 0
track $y_P 0 [expr {$x_inp + 0.2}] 0.4
track $y_N 0 [expr {$x_inn + 0.2}] 0.4
track $y_N [expr {$x_outn - 0.2}] $width 0.4
track $y_P [expr {$x_outp - 0.2}] $width 0.4
set stage_w $width

# ================= lim_rect: two unbalanced pairs of unit NMOS, tails, power-down =================
# the unit as placed (turned 90: drain up, gate pad on the left), measured once
load devlib
place $d_unit uprobe 0 0 90
set ub [bbox uprobe]
set u_w [expr {[lindex $ub 2] - [lindex $ub 0]}]
set u_dy [expr {[ay uprobe D] - [lindex $ub 1]}]
set u_pitch [expr {$u_w + $u_space}]
set n_units [expr {2 * $unit_k + 4}]
load lim_rect -silent
set x_vr [expr {$x_dev + max($row_w, $n_units * $u_pitch) + 0.6}]
set x_sa [expr {$x_vr + 0.8}]
set x_sb [expr {$x_vr + 1.6}]
set x_vd [expr {$x_vr + 2.4}]
set width [sn [expr {$x_vd + 0.5}]]
# tails: row A to sa, row B to sb (rtail_nf fingers each), gates on the vbr drop x_vr
set nr [expr {$rtail_nf / $row_nf}]
tail_rows 0 $nr [lrepeat $nr $x_sa] $x_vr
tail_rows $nr $nr [lrepeat $nr $x_sb] $x_vr
set y_top_row [expr {$row_y0 + (2 * $nr - 1) * $row_dy}]
pd_switch pda [expr {$x_vr - 4.4}] $x_sa
pd_switch pdb [expr {$x_vr - 9.0}] $x_sb [expr {$row_y0 - 0.7}]
# units in one row, one orientation (drain up, gate pad on the left):
# dummy, BL AL .. AS BS .. AL BL, dummy; A: inp small, inn large; B: the other way
set order M
for {set k 0} {$k < $unit_k / 2} {incr k} {append order "LK"}
append order "ab"
for {set k 0} {$k < $unit_k / 2} {incr k} {append order "KL"}
append order M
# L = BL, K = AL, a = AS, b = BS, M = dummy
set y_ub [expr {$y_N - 0.8 - 1.3 - $u_dy}]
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
hw m2 $y_gp $x_inp $x_last
hw m2 $y_gm $x_inn $x_last
# drops
drop $x_io $y_u1 $y_isum
vw m3 $x_vd $y_vdd $y_u2
via 2 $x_vd $y_u2 0.4
via 3 $x_vd $y_vdd 0.4
vw m3 $x_sa [ay pda D] $y_sa
via 2 $x_sa $y_sa 0.4
vw m3 $x_sb [expr {$row_y0 - 0.7}] $y_sb
via 2 $x_sb $y_sb 0.4
vw m3 $x_vr $y_vbr [expr {$y_top_row + 1.4}]
via 3 $x_vr $y_vbr 0.4
drop $x_inp $y_gp $y_P
drop $x_inn $y_gm $y_N
vw m1 $x_sp $y_vss [expr {$yg + 0.15}] 0.5
ptap [expr {$x_sp - 0.15}] [expr {$y_dev + 0.6}] [expr {$x_sp + 0.15}] [expr {$yg}]
stack $x_sp $y_vss 1 4
bands $width
set rect_w $width

# ================= lim_core: r0 st1 r1 st2 ... st5 r5 =================
load lim_core -silent
set x 0
set y0 [expr {$y_vss - 0.4}]
proc put {def name x} {
    global y0
    place $def $name $x $y0
    set b [bbox $name]
    if {abs([lindex $b 0] - $x) > 0.001 || abs([lindex $b 1] - $y0) > 0.001} {error "$name placed at $b, not at $x $y0"}
}
for {set k 0} {$k <= 5} {incr k} {
    put lim_rect r$k $x
    if {$k == 1} {set x_o1 [expr {$x + $rect_w / 2.0}]}
    if {$k == 4} {set x_o4 [expr {$x + $rect_w / 2.0}]}
    set x [expr {$x + $rect_w}]
    if {$k < 5} {
        put lim_stage st[expr {$k + 1}] $x
        set x [expr {$x + $stage_w}]
    }
}
set total $x
# ports, labelled on their Metal4 tracks
proc port_label {name x y} {
    # a piece of the track in the top cell itself carries the label
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    label $name c m4
    select area label
    port make
    select clear
}
port_label inp  0.2 $y_P
port_label inn  0.2 $y_N
port_label outp [expr {$total - 0.2}] $y_P
port_label outn [expr {$total - 0.2}] $y_N
port_label o1p  $x_o1 $y_P
port_label o1n  $x_o1 $y_N
port_label o4p  $x_o4 $y_P
port_label o4n  $x_o4 $y_N
port_label isum 0.2 $y_isum
port_label vdd  0.2 $y_vdd
port_label vss  0.2 $y_vss
port_label vbn  0.2 $y_vbn
port_label vbr  0.2 $y_vbr
port_label en   0.2 $y_en
puts "lim_core: [format %.2f $total] x [format %.2f $height] um"
select top cell
gds write $out
quit -noprompt
