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

source layout/draw.tcl        ;# the shared drawing helpers (run from the project root)
source layout/rect_draw.tcl   ;# the rectifier's drawing, shared with the replica lim_rep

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
# (layout/rect_draw.tcl): the units' row under the chain pair, its gate lines from the input
# drops (gp to inp, gm to inn), its small drains to isum
unit_probe
load lim_rect -silent
rect_tails
rect_units [expr {$y_N - 0.8 - 1.3 - $u_dy}] $x_inp $x_inn
drop $x_io $y_u1 $y_isum
drop $x_inp $y_gp $y_P
drop $x_inn $y_gm $y_N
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
