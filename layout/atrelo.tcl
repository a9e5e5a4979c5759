# atrelo: the macro. The leaves' GDS (each drawn by its own script) and the flow's routed
# sequencer are read as they are (gds readonly: EXTBlock and the standard cells' layers stay as
# drawn), placed at fixed coordinates, and joined by straps drawn from their port labels; a
# vdd/vss ring on Metal5 round the block and every port on the macro's edge on Metal4. No router.
# The floorplan is the architecture's section "The macro": signal left to right, the input at
# st1 on the left edge, os_loop over the core's o1/o4 side, rssi_iv under the core with its
# inputs at the left, the bias, the detector and the replica right of the core, the logic in
# the top right corner, farthest from the input. Run by layout/macro.sh; all sizes in um.
#
#   channels: L (left of the cells), C1 (rssi_iv to the core), C2 (core to os_loop),
#   C3 (over os_loop), V1 (right of the core and os_loop, the bias lines' columns)

if {[info exists env(MACRO_GDS)]} {set out $env(MACRO_GDS)} else {set out build/layout/atrelo_magic.gds}
if {[info exists env(FLOW_GDS)]} {set flow_gds $env(FLOW_GDS)} else {set flow_gds build/flow/results/ihp-sg13g2/wake_seq/base/6_final.gds}
drc off
snap internal
source layout/draw.tcl

gds readonly true
foreach c {lim_core os_loop bias lim_rep rssi_iv sfbuf lim_det seq_pwr} {gds read build/layout/$c.gds}
gds read $flow_gds
load atrelo

# the label's rectangle in the top cell's coordinates, and its centre
proc lb {inst label} {
    box values -1000um -1000um -1000um -1000um
    findlabel $inst/$label
    set b [box values]
    if {[lindex $b 0] == -1000} {error "no label $label in $inst"}
    return $b
}
proc lx {inst label} {set b [lb $inst $label]; return [sn [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]]}
proc ly {inst label} {set b [lb $inst $label]; return [sn [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]}
proc top_of {inst} {return [lindex [bbox $inst] 3]}
proc right_of {inst} {return [lindex [bbox $inst] 2]}
# a Manhattan path on one metal through the points given, w wide
proc path {layer w args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
    }
    set pts $args
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
        lassign [lrange $pts $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {vw $layer $x1 $y1 $y2 $w} elseif {$y1 == $y2} {hw $layer $y1 $x1 $x2 $w} else {
            error "path: ($x1, $y1) to ($x2, $y2) is not Manhattan"
        }
    }
}
# a pin: metal from (x, y) to the macro's edge, labelled over its last um at the edge
proc pin {name edge x y {w 0.4}} {
    global W H
    set h [expr {$w / 2.0}]
    switch $edge {
        left   {rect m4 0 [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
                set lab [list 0 [expr {$y - $h}] 1.0 [expr {$y + $h}]]}
        right  {rect m4 [expr {$x - $h}] [expr {$y - $h}] $W [expr {$y + $h}]
                set lab [list [expr {$W - 1.0}] [expr {$y - $h}] $W [expr {$y + $h}]]}
        top    {rect m4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] $H
                set lab [list [expr {$x - $h}] [expr {$H - 1.0}] [expr {$x + $h}] $H]}
    }
    lassign $lab a b c d
    box values [sn $a]um [sn $b]um [sn $c]um [sn $d]um
    label $name c m4
    select area label
    port make
    # the LEF's DIRECTION and USE: the IF and RSSI nets analog, the logic's signal, the supplies
    switch $name {
        vdd     {port class inout ; port use power}
        vss     {port class inout ; port use ground}
        inp - inn - ibias           {port class input ; port use analog}
        outp - outn - rssi - vcm    {port class output ; port use analog}
        rssi_valid                  {port class output ; port use signal}
        default                     {port class input ; port use signal}
    }
    select clear
}

# ---- floorplan ----
set ring_w 2.0                 ;# each ring 2 um of Metal5 (the block draws about 0.3 mA)
set vss_r 0.0 ; set vdd_r 3.5  ;# rings' outer edges from the macro's edge (the outline): vss outside, vdd inside
set band 7.0                   ;# the rings' band: the cells keep 1.5 um inside the vdd ring
set x0 15.5                    ;# the cells' left edge: channel L (under the rings and to 15.5) for the columns
set y0 $band                   ;# rssi_iv's bottom
set c1 7.0 ; set c2 5.0 ; set c3 4.0 ; set v1 10.7

place rssi_iv xiv $x0 $y0
set y_core [expr {[top_of xiv] + $c1}]
place lim_core xcore $x0 $y_core
set y_os [expr {[top_of xcore] + $c2}]
place os_loop xos $x0 $y_os
# sfbuf beside rssi_iv's right end, its input level with vfil (the wire adds to C_fast)
place sfbuf xbuf [expr {[right_of xiv] + 2.15}] 0
set dy [sn [expr {[ly xiv vfil] - [ly xbuf in]}]]
select cell xbuf
move n ${dy}um
select clear
set W [sn [expr {[right_of xbuf] + $band}]]

set x_v1 [right_of xcore]      ;# V1's left edge
set x_rb [expr {$x_v1 + $v1}]  ;# the right block's left edge
place bias xbias $x_rb $y_core
place lim_det xdet $x_rb [expr {[top_of xbias] + 6.0}]
place lim_rep xrep [expr {$x_rb + 4.0}] [expr {[top_of xdet] + 14.0}]
# the logic: seq_pwr turned (outputs on its left edge, supplies on its top), wake_seq above it
place seq_pwr xpwr [expr {$W - $band - 1.0 - 89.67}] $y_core 90
place wake_seq xseq [expr {$W - $band - 1.0 - 89.67 - 22.33}] [expr {[top_of xpwr] + 5.3}]
# the height: os_loop's top with C3 and the rings' band, or the logic's n-well guard ring
# (5.7 um over wake_seq's top, drawn below) with 0.5 um to the outline, whichever is higher
set H [sn [expr {max([top_of xos] + $c3 + $band, [top_of xseq] + 5.7 + 0.5)}]]
puts "atrelo floorplan: W $W H $H core at $y_core os_loop at $y_os"

# ---- ring ----
foreach {r net} [list $vss_r vss $vdd_r vdd] {
    set a $r ; set b [expr {$r + $ring_w}]
    rect m5 $a $a [expr {$W - $a}] $b
    rect m5 $a [expr {$H - $b}] [expr {$W - $a}] [expr {$H - $a}]
    rect m5 $a $a $b [expr {$H - $a}]
    rect m5 [expr {$W - $b}] $a [expr {$W - $a}] [expr {$H - $a}]
    set ring_$net [expr {$r + $ring_w / 2.0}]
}
set rl_vss $ring_vss ; set rl_vdd $ring_vdd                    ;# left sides' centres
set rr_vss [expr {$W - $ring_vss}] ; set rr_vdd [expr {$W - $ring_vdd}]
set rb_vss $ring_vss ; set rb_vdd $ring_vdd
set rt_vss [expr {$H - $ring_vss}] ; set rt_vdd [expr {$H - $ring_vdd}]

# ---- rssi_iv's inputs (channel L): a column each, from above, into its left-edge stubs ----
set xl_iv [lindex [bbox xiv] 0]
# the core's rails and isum at its left end
set xl_core [lindex [bbox xcore] 0]
foreach net {vss vdd vbn vbr en} {set yr_$net [ly xcore $net]}
set y_isum [ly xcore isum]
# columns (M3) in channel L, west to east
set cL_rf 7.1 ; set cL_sq 7.8 ; set cL_ip 8.5 ; set cL_vbp 9.2
set cL_en 13.4 ; set cL_vbn 14.1 ; set cL_isum 14.8
# C1's tracks (M2 westward; M4 for outp/outn eastward; M2 for pd/vbn eastward)
set yc1 [expr {[top_of xiv] + 0.8}]
set y1_rf $yc1 ; set y1_sq [expr {$yc1 + 0.8}] ; set y1_ip [expr {$yc1 + 1.6}] ; set y1_vbp [expr {$yc1 + 2.4}]
set y1_outp [expr {$yc1 + 3.0}] ; set y1_outn [expr {$yc1 + 5.0}]   ;# 1.6 um apart: their coupling loads the last stage
set y1_pd [expr {$yc1 + 3.2}] ; set y1_vbn [expr {$yc1 + 4.0}]
if {$y1_outn + 0.8 > $y_core} {error "C1 too narrow"}

# isum: the core's top track, west, down column isum
hw m4 $y_isum $cL_isum $xl_core 0.4
via 3 $cL_isum $y_isum 0.4
path m3 0.3 $cL_isum $y_isum $cL_isum [ly xiv isum]
via 2 $cL_isum [ly xiv isum]
hw m2 [ly xiv isum] $cL_isum $xl_iv
# en and vbn: the core's rails, west, into their columns (en down to rssi_iv, both up to os_loop)
foreach {net col} [list en $cL_en vbn $cL_vbn] {
    hw m4 [set yr_$net] $col $xl_core 0.4
    via 3 $col [set yr_$net] 0.4
}
path m3 0.3 $cL_en $yr_en $cL_en [ly xiv en]
via 2 $cL_en [ly xiv en]
hw m2 [ly xiv en] $cL_en $xl_iv
# C1's westward tracks down their columns into rssi_iv
foreach {net col yt} [list rf_short $cL_rf $y1_rf slow_q $cL_sq $y1_sq iped $cL_ip $y1_ip vbp $cL_vbp $y1_vbp] {
    via 2 $col $yt
    path m3 0.3 $col $yt $col [ly xiv $net]
    via 2 $col [ly xiv $net]
    hw m2 [ly xiv $net] $col $xl_iv
}
# rssi_iv's supplies to the rings
hw m2 [ly xiv vdd] $rl_vdd $xl_iv
stack $rl_vdd [ly xiv vdd] 2 5
hw m2 [ly xiv vss] $rl_vss $xl_iv
stack $rl_vss [ly xiv vss] 2 5
# the core's supplies at its left end to the rings
hw m4 $yr_vdd $rl_vdd $xl_core 0.8
via 4 $rl_vdd $yr_vdd 0.8
hw m4 $yr_vss $rl_vss $xl_core 0.8
via 4 $rl_vss $yr_vss 0.8
# the input pair to the left edge, side by side
pin inp left $xl_core [ly xcore inp]
pin inn left $xl_core [ly xcore inn]

# ---- V1: the bias lines' columns (M3), outp/outn down on M5 ----
set xr_core [right_of xcore]
set cV_outp [expr {$xr_core + 0.8}] ; set cV_outn [expr {$xr_core + 3.2}]   ;# 2 um apart, as in C1
set i 0
foreach net {vss vdd vbn vbr en vbp pd vcm ibias o4p - o4n iped} {
    ;# o4p and o4n a slot apart (their coupling loads stage 4)
    if {$net ne "-"} {set cV_$net [sn [expr {$xr_core + 1.5 + 0.7 * $i}]]}
    incr i
}
if {$cV_iped + 0.8 > $x_rb} {error "V1 too narrow"}
set xl_b [lindex [bbox xbias] 0]
# bias ports west into their columns
foreach net {vss vdd vbn vbr en vbp pd vcm ibias} {
    hw m2 [ly xbias $net] [set cV_$net] $xl_b
    via 2 [set cV_$net] [ly xbias $net]
}
# the core's rails east into their columns
foreach net {vss vdd vbn vbr en} {
    hw m4 [set yr_$net] $xr_core [set cV_$net] 0.4
    via 3 [set cV_$net] [set yr_$net] 0.4
}
# the detector's ports: sp/sn from C2, vbn and en from the columns, its supplies
set xl_d [lindex [bbox xdet] 0]
foreach {net col} [list sp $cV_o4p sn $cV_o4n vbn $cV_vbn en $cV_en] {
    hw m2 [ly xdet $net] $col $xl_d
    via 2 $col [ly xdet $net]
}
# lim_det's vdd and vss lines start inside it: carried west on Metal2 to its edge
set yd_vdd [ly xdet vdd] ; set yd_vss [expr {[lindex [lb xdet vss] 3] - 0.15}]
hw m2 $yd_vdd $cV_vdd [lx xdet vdd]
via 2 $cV_vdd $yd_vdd
hw m2 $yd_vss $cV_vss [expr {[lindex [lb xdet vss] 0] + 0.2}]
via 2 $cV_vss $yd_vss
# the replica's rails (bottom, M4 across it) and vcm/iped (top, M4 across it)
set xl_r [lindex [bbox xrep] 0]
foreach net {vss vdd vbr en vcm iped} {
    hw m4 [ly xrep $net] [set cV_$net] [expr {$xl_r + 0.5}] 0.4
    via 3 [set cV_$net] [ly xrep $net] 0.4
}
# the columns' extents
path m3 0.3 $cV_vss $yr_vss $cV_vss [ly xrep vss]
path m3 0.3 $cV_vdd $yr_vdd $cV_vdd [ly xrep vdd]
path m3 0.3 $cV_vbn $y1_vbn $cV_vbn [ly xdet vbn]
path m3 0.3 $cV_vbr $yr_vbr $cV_vbr [ly xrep vbr]
path m3 0.3 $cV_vbp $y1_vbp $cV_vbp [ly xbias vbp]
path m3 0.3 $cV_pd $y1_pd $cV_pd [ly xbias pd]
path m3 0.3 $cV_iped $y1_ip $cV_iped [ly xrep iped]
set y_top_pin [expr {$H - 1.0}]
path m3 0.3 $cV_en $yr_en $cV_en $y_top_pin
path m3 0.3 $cV_vcm [ly xbias vcm] $cV_vcm $y_top_pin
path m3 0.3 $cV_ibias [ly xbias ibias] $cV_ibias $y_top_pin
foreach net {en vcm ibias} {
    via 3 [set cV_$net] $y_top_pin 0.4
    pin $net top [set cV_$net] $y_top_pin
}
# C1: vbp and iped west, pd and vbn east, from their columns
foreach {col yt west} [list $cV_vbp $y1_vbp $cL_vbp $cV_iped $y1_ip $cL_ip] {
    via 2 $col $yt
    hw m2 $yt $west $col
}
set xr_iv [right_of xiv] ; set xl_bf [lindex [bbox xbuf] 0]
set cG_pd [expr {$xr_iv + 0.7}] ; set cG_vbn [expr {$xr_iv + 1.35}]
foreach {net col yt} [list pd $cG_pd $y1_pd vbn $cG_vbn $y1_vbn] {
    via 2 [set cV_$net] $yt
    hw m2 $yt [set cV_$net] $col
    via 2 $col $yt
}
# pd and vbn down the gap between rssi_iv and sfbuf
set y_pd_lo [expr {[lindex [bbox xbuf] 1] - 9.4}] ; set y_vbn_lo [expr {$y_pd_lo + 1.0}]
path m3 0.3 $cG_pd $y1_pd $cG_pd $y_pd_lo
path m3 0.3 $cG_vbn $y1_vbn $cG_vbn $y_vbn_lo
foreach {net col} [list pd $cG_pd vbn $cG_vbn] {
    via 2 $col [ly xiv $net]
    hw m2 [ly xiv $net] $xr_iv $col
}
# under sfbuf: vbn east to its Metal3 line's foot, pd east and up its right side
via 2 $cG_vbn $y_vbn_lo
set xb_vbn [lx xbuf vbn]
hw m2 $y_vbn_lo $cG_vbn $xb_vbn
via 2 $xb_vbn $y_vbn_lo
path m3 0.3 $xb_vbn $y_vbn_lo $xb_vbn [expr {[lindex [lb xbuf vbn] 1] + 0.3}]
via 2 $cG_pd $y_pd_lo
set cR_pd [expr {[right_of xbuf] + 0.7}]
hw m2 $y_pd_lo $cG_pd $cR_pd
via 2 $cR_pd $y_pd_lo
path m3 0.3 $cR_pd $y_pd_lo $cR_pd [ly xbuf pd]
via 2 $cR_pd [ly xbuf pd]
hw m2 [ly xbuf pd] [expr {[right_of xbuf] - 0.3}] $cR_pd
# vfil: rssi_iv's right edge straight into sfbuf's input
hw m2 [ly xiv vfil] $xr_iv [expr {$xl_bf + 0.3}]
# sfbuf's supplies: vdd (top edge) east to the ring, vss (its Metal1 plane) down to the ring
set yb_vdd [ly xbuf vdd]
hw m2 $yb_vdd [expr {[right_of xbuf] - 0.5}] $rr_vdd
stack $rr_vdd $yb_vdd 2 5
set xb_vss [expr {$xl_bf + 2.0}]
vw m1 $xb_vss $rb_vss [expr {[lindex [bbox xbuf] 1] + 0.6}] 0.6
stack $xb_vss $rb_vss 1 5
# rssi: sfbuf's output line up out of the cell, then east to the right edge
set yb_out [expr {[top_of xbuf] + 2.0}]
path m3 0.3 [lx xbuf out] [lindex [lb xbuf out] 3] [lx xbuf out] $yb_out
via 3 [lx xbuf out] $yb_out 0.4
pin rssi right [lx xbuf out] $yb_out

# outp/outn: east off the core's end, down V1 on Metal5, east along C1 on Metal4
foreach {net col yt} [list outp $cV_outp $y1_outp outn $cV_outn $y1_outn] {
    hw m4 [ly xcore $net] $xr_core $col 0.4
    via 4 $col [ly xcore $net] 0.4
    path m5 0.4 $col [ly xcore $net] $col $yt
    via 4 $col $yt 0.4
    pin $net right $col $yt
}

# ---- the logic ----
# wake_seq's bottom pins: columns (M3) down to seq_pwr's clamps on its left edge
set xl_p [lindex [bbox xpwr] 0] ; set xl_w [lindex [bbox xseq] 0]
set yb_w [lindex [bbox xseq] 1]
foreach {wp pp} {en en_seq os_fast os_fast slow_q slow_q rssi_valid rssi_valid rf_short rf_short} {
    set x [lx xseq $wp] ; set y [ly xpwr $pp]
    set cW_$wp $x
    vw m2 $x [expr {$yb_w - 0.4}] [expr {$yb_w + 0.3}] 0.3
    via 2 $x [expr {$yb_w - 0.4}]
}
foreach {wp pp} {en en_seq os_fast os_fast slow_q slow_q rssi_valid rssi_valid rf_short rf_short} {
    set x [set cW_$wp] ; set y [ly xpwr $pp]
    set ybot $y
    if {$wp eq "slow_q"} {set ybot $y1_sq}
    if {$wp eq "rf_short"} {set ybot $y1_rf}
    path m3 0.3 $x [expr {$yb_w - 0.4}] $x $ybot
    via 2 $x $y
    hw m2 $y $x [expr {$xl_p + 0.5}]
}
# rf_short and slow_q west along C1 to rssi_iv (around the chain, under it)
foreach {wp yt col} [list rf_short $y1_rf $cL_rf slow_q $y1_sq $cL_sq] {
    via 2 [set cW_$wp] $yt
    hw m2 $yt $col [set cW_$wp]
}

# os_fast and rssi_valid branch west under the die: os_fast up to C3 and round to os_loop,
# rssi_valid up to its pin; clk and slow from the die's left edge up to their pins
set yb_osf [expr {$yb_w - 1.6}] ; set yb_rv [expr {$yb_w - 2.4}]
set cX_osf [expr {$xl_w - 3.8}] ; set cX_rv [expr {$xl_w - 9.4}]
set cX_clk [expr {$xl_w - 6.6}] ; set cX_slow [expr {$xl_w - 8.0}]
foreach {wp yb col} [list os_fast $yb_osf $cX_osf rssi_valid $yb_rv $cX_rv] {
    via 2 [set cW_$wp] $yb
    hw m2 $yb $col [set cW_$wp]
    via 2 $col $yb
}
set y_c3 [expr {[top_of xos] + 2.0}]
path m3 0.3 $cX_osf $yb_osf $cX_osf $y_c3
path m3 0.3 $cX_rv $yb_rv $cX_rv $y_top_pin
via 3 $cX_rv $y_top_pin 0.4
pin rssi_valid top $cX_rv $y_top_pin
foreach {wp col} [list clk $cX_clk slow $cX_slow] {
    set y [ly xseq $wp]
    via 2 [expr {$xl_w - 0.4}] $y
    hw m3 $y [expr {$xl_w - 0.4}] [expr {$xl_w + 0.3}]
    hw m2 $y $col [expr {$xl_w - 0.4}]
    via 2 $col $y
    path m3 0.3 $col $y $col $y_top_pin
    via 3 $col $y_top_pin 0.4
    pin $wp top $col $y_top_pin
}
# os_fast west along C3 (over os_loop, away from the chain) to channel L
set cL_osf 6.4
via 2 $cX_osf $y_c3
hw m2 $y_c3 $cL_osf $cX_osf
via 2 $cL_osf $y_c3

# lim and far: up from inside lim_det on Metal4 (it has none), east to the die's left pins
set xj 2.0
foreach {net xo} {far 0.2 lim 0.2} {
    set x [sn [expr {[lindex [lb xdet $net] 0] + $xo + 0.15}]] ; set y [ly xdet $net]
    stack $x $y 2 4
    set y2 [ly xseq $net]
    path m4 0.3 $x $y $x $y2 [expr {$xl_w - $xj}] $y2
    via 3 [expr {$xl_w - $xj}] $y2 0.4
    hw m3 $y2 [expr {$xl_w - $xj}] [expr {$xl_w + 0.3}]
}

# the logic's supplies, on their own: wake_seq's vss strap up to the vss pin (the ring joins it
# there), down to seq_pwr's vss; its vdd strap (vdd_seq) down onto seq_pwr's vdd_seq bar;
# seq_pwr's vdd (the header's source) east and up to the vdd pin (the ring joins it there)
set yt_p [top_of xpwr] ; set yt_w [top_of xseq]
set x_vss [lx xseq VSS] ; set x_vdds [lx xseq VDD]
rect m4 [expr {$x_vss - 1.0}] $yt_w [expr {$x_vss + 1.0}] $H
via 4 $x_vss $rt_vss 1.6
pin vss top $x_vss [expr {$H - 1.0}] 2.0
set y_stk [expr {$yt_p + 1.55}] ; set x_pvss [lx xpwr vss]
rect m4 [expr {$x_vss - 1.0}] $y_stk [expr {$x_vss + 1.0}] $yb_w
stack $x_pvss $y_stk 1 4
hw m4 $y_stk $x_pvss $x_vss 0.4
vw m1 $x_pvss [expr {$yt_p - 0.6}] $y_stk 0.6
set x_bar [lx xpwr vdd_seq]
set y_jog [expr {$yb_w - 2.66}]
rect m4 [expr {$x_vdds - 1.0}] $y_jog [expr {$x_vdds + 1.0}] $yb_w
rect m4 [expr {$x_vdds - 1.0}] $y_jog [expr {$x_bar + 1.0}] [expr {$y_jog + 2.0}]
rect m4 [expr {$x_bar - 1.0}] [expr {$yt_p - 1.6}] [expr {$x_bar + 1.0}] [expr {$y_jog + 2.0}]
set x_pvdd [lx xpwr vdd] ; set y_pvdd [expr {$yt_p + 1.05}]
vw m1 $x_pvdd [expr {$yt_p - 0.6}] $y_pvdd 0.6
via 1 $x_pvdd $y_pvdd 0.4
set x_vddpin [expr {$W - 16.0}]
hw m2 $y_pvdd $x_pvdd $x_vddpin 0.4
stack $x_vddpin $y_pvdd 2 4
rect m4 [expr {$x_vddpin - 1.0}] $y_pvdd [expr {$x_vddpin + 1.0}] $H
via 4 $x_vddpin $rt_vdd 1.6
pin vdd top $x_vddpin [expr {$H - 1.0}] 2.0
# seq_pwr's en: from its Metal3 line's top, up and west under the die, then on Metal5 over
# lim_det to V1's en column
set x_pen [lx xpwr en] ; set y_pen [expr {$yt_p - 3.6}]
via 3 $x_pen $y_pen 0.4
set y_en2 [expr {$yt_p + 0.55}]
vw m4 $x_pen $y_pen $y_en2 0.4
stack $x_pen $y_en2 2 4
set x_en5 [expr {$xl_w + 6.0}]
hw m2 $y_en2 $x_en5 $x_pen
stack $x_en5 $y_en2 2 5
hw m5 $y_en2 $cV_en $x_en5 0.4
stack $cV_en $y_en2 3 5

# ---- the logic's guard rings: p+ to the logic's vss inside, an n-well to vdd outside ----
set gx1 [expr {$xl_w - 3.4}] ; set gx2 [expr {[right_of xpwr] + 2.0}]
set gy1 [expr {[lindex [bbox xpwr] 1] - 2.4}] ; set gy2 [expr {$yt_w + 2.2}]
proc ring_strip {sd sc x1 y1 x2 y2} {
    # four strips of diffusion with a 0.3 um contact row on the centre line of each side
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $sd [expr {$a - 0.22}] [expr {$b - 0.22}] [expr {$c + 0.22}] [expr {$d + 0.22}]
        rect $sc [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
}
ring_strip psd psc $gx1 $gy1 $gx2 $gy2
set n1 2.6
rect nwell [expr {$gx1 - $n1 - 0.9}] [expr {$gy1 - $n1 - 0.9}] [expr {$gx2 + $n1 + 0.9}] [expr {$gy2 + $n1 + 0.9}]
rect pwell [expr {$gx1 - $n1 + 0.9}] [expr {$gy1 - $n1 + 0.9}] [expr {$gx2 + $n1 - 0.9}] [expr {$gy2 + $n1 - 0.9}]
ring_strip nsd nsc [expr {$gx1 - $n1}] [expr {$gy1 - $n1}] [expr {$gx2 + $n1}] [expr {$gy2 + $n1}]
# the p+ ring to the vss strap, the n-well ring to the vdd pin's strap, where they cross
stack $x_vss $gy2 1 4
stack $x_vddpin [expr {$gy2 + $n1}] 1 4

# ---- C2: o4 up from the core into C2, east to V1 and up to lim_det; o1 up to os_loop ----
# each tap under its os_loop port, so that the pairs go straight up (the core's Metal3 is clear there)
set x_o4p [lx xos sp] ; set x_o4n [lx xos sn]
set x_o1p [lx xos dp] ; set x_o1n [lx xos dn]
set yc2_n [expr {[top_of xcore] + 1.8}] ; set yc2_p [expr {[top_of xcore] + 2.8}]
foreach {net x yc col} [list o4p $x_o4p $yc2_p $cV_o4p o4n $x_o4n $yc2_n $cV_o4n] {
    via 3 $x [ly xcore $net] 0.4
    path m3 0.3 $x [ly xcore $net] $x $yc
    via 2 $x $yc
    hw m2 $yc $x $col
    via 2 $col $yc
}
# o1 straight up into os_loop's aux pair, o4 on up into its strings
set yb_os [lindex [bbox xos] 1]
foreach {net x} [list o1p $x_o1p o1n $x_o1n] {
    via 3 $x [ly xcore $net] 0.4
    path m3 0.3 $x [ly xcore $net] $x [expr {$yb_os + 0.6}]
}
path m3 0.3 $x_o4p $yc2_p $x_o4p [expr {$yb_os + 0.6}]
path m3 0.3 $x_o4n $yc2_n $x_o4n [expr {$yb_os + 0.6}]
# os_loop's left-edge ports: on Metal2 from their ends west, into channel L's columns or the rings
set xl_os [lindex [bbox xos] 0]
foreach {net dest} [list vbp $cL_vbp en $cL_en vbn $cL_vbn os_fast $cL_osf vdd ring vss ring] {
    set y [ly xos $net] ; set xv [expr {$xl_os + 0.3}]
    via 2 $xv $y
    if {$dest eq "ring"} {
        set xr [set rl_$net]
        hw m2 $y $xr $xv
        stack $xr $y 2 5
    } else {
        hw m2 $y $dest $xv
        via 2 $dest $y
    }
}
path m3 0.3 $cL_vbp $y1_vbp $cL_vbp [ly xos vbp]
path m3 0.3 $cL_en $yr_en $cL_en [ly xos en]
path m3 0.3 $cL_vbn $yr_vbn $cL_vbn [ly xos vbn]
path m3 0.3 $cL_osf $y_c3 $cL_osf [ly xos os_fast]
path m3 0.3 $cV_o4p $yc2_p $cV_o4p [ly xdet sp]
path m3 0.3 $cV_o4n $yc2_n $cV_o4n [ly xdet sn]

select top cell
puts "atrelo: [format %.2f $W] x [format %.2f $H] um"
gds write $out
if {[info exists env(MACRO_LEF)]} {lef write $env(MACRO_LEF) -hide}
quit -noprompt
