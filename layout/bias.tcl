# bias: the gate lines vbn, vbp and vbr, the vcm replica and the power-down switches from the
# kit's devices (run by layout/cell_layout.sh bias).
#
# Bottom: the NMOS bias units in one array, rows of two 1 x 8 um fingers about a shared source:
# the reference diode Md in the middle rows, its copies Mpn (vbp) and Mcm (vcm) about it
# point-symmetric, a dummy row at each end; beside it the pnp (eight single-emitter devices,
# 2 x 4), then Rbe folded into equal strips between two dummy strips. Above them the vbr row with
# its gates up: the vbr diode Mdr (two bias units about their source, as the rectifiers' tails),
# Mx beside it as a rectifier's units are drawn (unit devices turned 90, drain up, between two
# dummies), the follower Mf, its sink Mfs (a half unit of 1 x 16 um, as Mot and Mps) and the
# clamps; its sources on a Metal1 vss line to the spine, xx on Metal2. Over it the gate lines,
# shared with the row of the small NMOS above them, gates down (the switches, the OTA's tail and
# the PTAT sink as one row of two about their source, the OTA pair common-centroid A B B A), a
# routing channel with every net on Metal2, and a row of the small PMOS with its gate lines above
# (the vbp diode, the OTA's loads side by side about their source, the clamps, the follower's
# header). Then Mg and Mgc interdigitated in a 3 x 7 common-centroid grid of single fingers, the
# Miller MIM beside it, and on top the six vcm loads between two dummy strips in one guard ring,
# as lim_core draws R_L. The PMOS rows' terminals and the array's vss spine reach the channel on
# Metal1, all others on Metal3 uprights, which the script checks for clashes, as it checks the
# two NMOS rows' Metal1 gate drops where they pass each other.

# ---- device sizes (as xschem/bias.sch) ----
set u_w 1 ; set u_l 8          ;# NMOS bias unit: Md 10, Mpn 10, Mcm 3 and Mdr 2 fingers of 1 x 8 um
# the unit array, bottom row first, each row's left and right finger: D the reference diode Md
# (vbn), P its vbp copy Mpn, C its vcm copy Mcm, X a dummy (every terminal at vss)
set arr {{X X} {C C} {P P} {P P} {D P} {D D} {D D} {D D} {D D} {P D} {P P} {P P} {X C} {X X}}
set g_w 2 ; set g_l 8          ;# Mg and Mgc: single fingers of 2 x 8 um, 7 and 12
# the Mg/Mgc grid, bottom row first: G Mg, K Mgc, X a dummy (every terminal at vdd); both
# centroids at the middle finger
set grid {{K G K G K G K} {X K K G K K X} {K G K G K G K}}
set x_w 0.9 ; set x_l 2 ; set x_n 3   ;# Mx: x_n unit devices of 0.9 x 2 um, a rectifier's input units
set f_w 1 ; set f_l 4                ;# Mf: the follower that closes the vbr diode, one finger (L 4u for its V_GS)
set fs_w 1 ; set fs_l 16             ;# Mfs: its sink, a half unit of 1 x 16 um (as Mot and Mps)
set fh_w 2 ; set fh_l 1              ;# Mfh: its header (PMOS), one finger
set rbe_w 0.5 ; set rbe_n 50 ; set rbe_seg 40   ;# Rbe: rbe_n strips of rbe_seg um in series
set rcm_w 1 ; set rcm_l 80 ; set rcm_n 6        ;# Rcm1..6, one strip each
set q_n 8                                       ;# the pnp: q_n devices of one 2 x 5 um emitter
set c_w 20                                      ;# Cgc, square

# the schematic's sizes, from its netlist: a change there that the drawing does not follow stops it
set f [open build/xschem/bias.spice] ; set sch [read $f] ; close $f
proc sch_value {name key} {
    if {![regexp -line "^X$name \[^\\n\]* $key=(\[0-9.\]+)" $::sch - v]} {error "bias: no $key for $name in the schematic"}
    return $v
}
if {abs($rbe_n * $rbe_seg - [sch_value Rbe l]) > 0.001 || [sch_value Rbe w] != $rbe_w} {
    error "bias: Rbe is $rbe_n x $rbe_seg um of w=$rbe_w, the schematic's l=[sch_value Rbe l] w=[sch_value Rbe w]"
}
set count [dict create]
foreach r [concat $arr $grid] {foreach u $r {dict incr count $u}}
foreach {name u w} [list Md D $u_w Mpn P $u_w Mcm C $u_w Mg G $g_w Mgc K $g_w] {
    if {[dict get $count $u] * $w != [sch_value $name w]} {error "bias: $name is not [sch_value $name w] um wide as drawn"}
}
foreach {name l} [list Md $u_l Mpn $u_l Mcm $u_l Mg $g_l Mgc $g_l Rcm1 $rcm_l] {
    if {[sch_value $name l] != $l} {error "bias: $name is not l=[sch_value $name l] as drawn"}
}
foreach {name w l} [list Mdr [expr {2 * $u_w}] $u_l Mx [expr {$x_n * $x_w}] $x_l Mf $f_w $f_l \
                         Mfs $fs_w $fs_l Mfh $fh_w $fh_l] {
    if {abs([sch_value $name w] - $w) > 0.001 || [sch_value $name l] != $l} {
        error "bias: $name is not w=[sch_value $name w] l=[sch_value $name l] as drawn"
    }
}
if {[sch_value Mx ng] != $x_n} {error "bias: Mx is not ng=$x_n as drawn"}
if {[sch_value Q1 m] != $q_n} {error "bias: Q1 is not m=$q_n as drawn"}

drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- this cell's own helpers (um) ----
# every Metal3 upright by net, checked for clashes at the end
set m3v {}
proc up {net x y1 y2} {
    vw m3 $x $y1 $y2
    lappend ::m3v [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
# a net's points on its Metal2 line (the channel, or a gate line), drawn at the end
proc touch {line net x} {lappend ::pts($line,$net) $x}
# Metal1 from (x, y0) onto a guard ring's contact line at y_r (or x_r when across)
proc to_ring {x y0 y_r} {vw m1 $x $y0 $y_r 0.26}
proc to_ring_x {y x0 x_r} {hw m1 $y $x0 $x_r 0.26}

# ---- the kit's devices ----
set ndev 0
# gate contacts on top for PMOS and for the vbr row (top 1), at the bottom for the NMOS row
proc mos {kind w l nf {cg 1} {top ""}} {
    if {$top ne ""} {set t $top} elseif {$kind eq "p"} {set t 1} else {set t 0}
    set def [device sg13_lv_${kind}mos w $w l $l nf $nf topc $t botc [expr {1 - $t}] \
             viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates $cg]
    set ::dnf($def) $nf
    set ::dcg($def) $cg
    return $def
}
set d_u   [device sg13_lv_nmos w $u_w l $u_l nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1]
set d_u2  [device sg13_lv_nmos w $u_w l $u_l nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 0]
set d_q   [device pnpMPA w 2 l 5 nx 1]
set d_rbe [device rppd w $rbe_w l $rbe_seg nx [expr {$rbe_n + 2}] bar 0 guard 1 vias 0]
set d_rcm [device rppd w $rcm_w l $rcm_l nx [expr {$rcm_n + 2}] bar 0 guard 1 vias 0]
set d_cap [device cap_cmim w $c_w l $c_w]
# the rows' devices: w l nf, joined gates or not
set n_sw  [mos n 4 0.5 1]      ;# Msw: ibias into the diode while en
set n_sm  [mos n 1 0.5 1]      ;# Mcl, Mib0, Mrc: power-down clamps
set n_ie  [mos n 0.5 1 1]      ;# Mie: the en inverter's NMOS
set n_ot  [mos n 1 16 2]       ;# Mot (tl) and Mps (s): half units of 1 x 16 um about their source
set n_pr  [mos n 2 4 4 0]      ;# Mo1, Mo2: A B B A, fingers of 2 x 4 um, gates apart
# the vbr row's, gates up
set n_dr  $d_u                         ;# Mdr: the vbr diode, two units, the array's row cell
set dnf($d_u) 2 ; set dcg($d_u) 1
set n_rc  [mos n 1 0.5 1 1 1]          ;# Mnc, Mrc: power-down clamps of nn and vbr
set n_f   [mos n $f_w $f_l 1 1 1]      ;# Mf
set n_fs  [mos n $fs_w $fs_l 1 1 1]    ;# Mfs
# Mx's unit, as lim_core draws a rectifier's unit (placed turned 90: drain up, gate pad left)
set d_x   [device sg13_lv_nmos w $x_w l $x_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
set p_ie  [mos p 0.5 1 1]      ;# Mie2
set p_sm  [mos p 1 0.5 1]      ;# Mpc
set p_gp  [mos p 0.5 0.5 1]    ;# Mgp
set p_pd  [mos p 1 2 10]       ;# Mpd: the vbp diode, ten units of 1 x 2 um
set p_pe  [mos p 1 4 1]        ;# Mpe: the pnp's emitter current
set p_ld  [mos p 2 8 2]        ;# Mo3, Mo4: side by side about their source
set p_fh  [mos p $fh_w $fh_l 1] ;# Mfh
set d_g   [mos p $g_w $g_l 1]  ;# Mg, Mgc: one finger

# each row device measured once in devlib: width, contact row and gate heights above its bottom,
# its contact columns and gate contacts from its left edge
load devlib
set k 0
foreach def [list $n_sw $n_sm $n_ie $n_ot $n_pr $n_dr $n_rc $n_f $n_fs $p_ie $p_sm $p_gp $p_pd $p_pe $p_ld $p_fh $d_g] {
    set i [place $def probe$def [expr {200 + 40 * [incr k]}] 200]
    lassign [bbox $i] x0 y0 x1 y1
    set nf $dnf($def)
    set dw($def) [expr {$x1 - $x0}]
    set dtop($def) [expr {$y1 - $y0}]
    if {$nf == 1} {
        set cols [list [ax $i D] [ax $i S]]
        set gates [list G]
    } else {
        set step [expr {[ax $i S1] - [ax $i D0]}]
        set cols {}
        for {set c 0} {$c <= $nf} {incr c} {lappend cols [expr {[ax $i D0] + $c * $step}]}
        set gates {}
        if {!$dcg($def)} {
            for {set g 0} {$g < $nf} {incr g} {lappend gates G$g}
        } else {
            set gates [list G]
        }
    }
    set dc($def) [expr {[ay $i [expr {$nf == 1 ? "D" : "D0"}]] - $y0}]
    set dcols($def) [lmap x $cols {expr {$x - $x0}}]
    set dgates($def) {}
    foreach g $gates {lappend dgates($def) [list $g [expr {[ax $i $g] - $x0}] [expr {[ay $i $g] - $y0}]]}
}
# Mx's unit as placed (turned 90), measured once: its width and height
set i [place $d_x probe_x 200 260 90]
lassign [bbox $i] x0 y0 x1 y1
set xu_w [expr {$x1 - $x0}] ; set xu_h [expr {$y1 - $y0}]
set xu_pitch [expr {$xu_w + 0.8}]   ;# the rectifiers' spacing between units

load bias -silent
# ================= floorplan (um) =================
set x_sp  0.6                    ;# vss spine (Metal1 on a substrate tie) left of the array
array set tl {C 1.6 P 2.4 D 3.2} ;# the array's left trunks (Metal3): vcm, vbp, vbn
set x_arr 4.2                    ;# the array's left edge
set y_a   2.0                    ;# the array's bottom
set row_dy 2.6                   ;# array rows
set y_rail 0.7                   ;# vss rail (Metal1) under the bottom tier
set pitch 0.8                    ;# Metal2 track pitch: gate lines and channel
set gap   0.9                    ;# between devices in a row
# above the channel, the left band's Metal3 uprights: the PMOS gate lines' links, the vcm load's
# end, the load's vdd end and guard ring, the grid's nn (each clear of the trunks below it)
array set band {lpd 0.8 vcm 1.6 lvbp 2.4 vdd 3.2 vss 4.0 len 4.8 ld1 5.6 nn 6.4}
set x_p0  7.4                    ;# the PMOS row, the grid and the loads start here
set g_dx  9.8 ; set g_dy 5.0     ;# grid pitch
set netof [dict create D vbn P vbp C vcm]
# the channel's tracks, bottom to top: vss, the array's trunks, ..., vdd by the PMOS row
set chan_nets {vss vbn vbp vcm ibias en pd tl s e d1 og vbr fd nn vdd}
# the gate lines between the vbr row (below, gates up) and the NMOS row (above, gates down),
# bottom to top: the vbr row's own, the two rows' shared pd and vbn, the NMOS row's own
set nbot_nets {vcm fd nn vbr pd vbn e s en}
set ptop_nets {en vbp d1 pd}       ;# PMOS gate lines, over the PMOS row
# the grid's right edge and its risers (Metal3) down to the channel: og, s, vdd
set x_gr [expr {$x_p0 + 6 * $g_dx + $dw($d_g)}]
array set gr [list og [expr {$x_gr + 0.9}] s [expr {$x_gr + 1.7}] vdd [expr {$x_gr + 2.5}]]

# ================= the unit array =================
set nrow [llength $arr]
set low [dict create]           ;# each trunk's lowest point: side,letter -> y
proc low_at {key y} {
    if {![dict exists $::low $key] || $y < [dict get $::low $key]} {dict set ::low $key $y}
}
for {set r 0} {$r < $nrow} {incr r} {
    set pair [lindex $arr $r]
    set mixed [expr {"X" in $pair && $pair ne {X X}}]
    set i [place [expr {$mixed ? $d_u2 : $d_u}] a$r $x_arr [expr {$y_a + $r * $row_dy}]]
    if {$r == 0} {
        set rw [expr {[lindex [bbox $i] 2] - [lindex [bbox $i] 0]}]
        array set tr [list D [expr {$x_arr + $rw + 0.7}] P [expr {$x_arr + $rw + 1.5}] C [expr {$x_arr + $rw + 2.3}]]
    }
    set xl [ax $i D0] ; set xs [ax $i S1] ; set xr [expr {2 * $xs - $xl}]
    set yc [ay $i D0] ; set ys [expr {$yc - 1.05}]
    # the shared source down and left to the spine (on to a dummy's right drain)
    vw m1 $xs [expr {$yc - 0.3}] $ys
    set x_end $xs
    foreach side {l r} x [list $xl $xr] u $pair {
        if {$u eq "X"} {
            if {$side eq "l"} {hw m1 $yc $x_sp $xl} else {vw m1 $xr $yc $ys ; set x_end $xr}
            continue
        }
        if {$side eq "l"} {set xt $tl($u)} else {set xt $tr($u)}
        via 1 $x $yc
        hw m2 $yc $x $xt
        via 2 $xt $yc
        low_at $side,$u $yc
    }
    hw m1 $ys $x_sp $x_end
    # gates: a dummy's on Metal1 to the spine, the others' on Metal2 to the left vbn trunk
    if {$pair eq {X X}} {
        set yg [ay $i G]
        rect m1 $x_sp [expr {$yg - 0.08}] [expr {$xl + 0.3}] [expr {$yg + 0.08}]
        continue
    }
    if {$mixed} {
        set yg [ay $i G0]
        rect m1 $x_sp [expr {$yg - 0.08}] [expr {$xl + 0.4}] [expr {$yg + 0.08}]
        set xg [ax $i G1]
    } else {
        set yg [ay $i G] ; set xg [ax $i G]
    }
    via 1 $xg $yg
    hw m2 $yg $xg $tl(D)
    via 2 $tl(D) $yg
    low_at l,D $yg
}
set y_arr_top [lindex [bbox a[expr {$nrow - 1}]] 3]
ptap [expr {$x_sp - 0.15}] [expr {$y_a + 0.3}] [expr {$x_sp + 0.15}] [expr {$y_arr_top - 0.3}]

# ================= the pnp: 2 x 4 single-emitter devices =================
# base ring to collector ring on Metal1 in each device, the collector rings joined, the emitters
# on Metal2 columns joined over the block
set q_dx 6.8 ; set q_dy 9.8
set x_q0 [expr {$tr(C) + 1.4}]
set y_q0 [expr {$y_a - 0.6}]
set q_cols 2 ; set q_rows [expr {$q_n / $q_cols}]
for {set c 0} {$c < $q_cols} {incr c} {
    for {set r 0} {$r < $q_rows} {incr r} {
        set q q${c}_$r
        place $d_q $q [expr {$x_q0 + $c * $q_dx}] [expr {$y_q0 + $r * $q_dy}]
        set xe [ax $q E] ; set ye [ay $q E]
        hw m1 $ye [expr {$xe - 2.7}] [expr {$xe - 1.36}]
        if {$c < $q_cols - 1} {hw m1 $ye [expr {$xe + 1.36}] [expr {$xe + $q_dx - 2.7}]}
        if {$r < $q_rows - 1} {vw m1 [expr {$xe - 2.0}] [expr {$ye + 4.2}] [expr {$ye + $q_dy - 4.2}]}
        if {$r == 0} {vw m1 $xe $y_rail [expr {$ye - 4.2}]}
    }
}
set y_qt [expr {[ay q0_[expr {$q_rows - 1}] E] + 5.4}]
for {set c 0} {$c < $q_cols} {incr c} {vw m2 [ax q${c}_0 E] [ay q${c}_0 E] $y_qt 1.0}
hw m2 $y_qt [ax q0_0 E] [ax q[expr {$q_cols - 1}]_0 E] 0.6
set x_e [expr {([ax q0_0 E] + [ax q[expr {$q_cols - 1}]_0 E]) / 2.0}]
via 2 $x_e $y_qt
set x_q1 [lindex [bbox q[expr {$q_cols - 1}]_0] 2]

# ================= Rbe: strips in series between two dummy strips =================
place $d_rbe rbe [expr {$x_q1 + 1.2}] [expr {$y_rail + 1.2}]
set rb [bbox rbe]
set rb_b [expr {[lindex $rb 1] + 0.46}] ; set rb_t [expr {[lindex $rb 3] - 0.46}]
proc hx {k} {return [ax rbe R1_$k]}
set y_rt [ay rbe R1_0] ; set y_rbt [ay rbe R2_0]
for {set k 1} {$k < $rbe_n} {incr k} {
    set j [expr {$k + 1}]
    if {$k % 2} {hw m1 $y_rbt [hx $k] [hx $j]} else {hw m1 $y_rt [hx $k] [hx $j]}
}
# the far end on the ring (vss), the dummies' ends too
if {$rbe_n % 2} {to_ring [hx $rbe_n] $y_rbt $rb_b} else {to_ring [hx $rbe_n] $y_rt $rb_t}
foreach k [list 0 [expr {$rbe_n + 1}]] {to_ring [hx $k] $y_rt $rb_t ; to_ring [hx $k] $y_rbt $rb_b}
vw m1 [expr {[lindex $rb 0] + 2.0}] $y_rail $rb_b
# s: strip 1's top end
set x_rs [hx 1]
stack $x_rs $y_rt 1 3
hw m1 $y_rail $x_sp [expr {[lindex $rb 0] + 2.0}] 0.5
set y_top_a [expr {max($y_arr_top, $y_qt + 0.3, [lindex $rb 3])}]

# ================= the vbr row's heights; the gate lines; the small NMOS row's =================
set y_lo2 [expr {$y_top_a + 0.6}]   ;# the vbr row's vss line (Metal1, to the spine)
set y_lo1 [expr {$y_lo2 + 0.8}]     ;# its xx line (Metal2) and the feet of its Metal3 uprights
set y_sb  [expr {$y_lo1 + 0.6}]     ;# its devices' bottom
set h_sb $xu_h
foreach def [list $n_dr $n_rc $n_f $n_fs] {set h_sb [expr {max($h_sb, $dtop($def))}]}
set y [expr {$y_sb + $h_sb + 0.6}]
foreach n $nbot_nets {dict set y_gn $n $y ; set y [expr {$y + $pitch}]}
set y_gn_top [expr {$y - $pitch}]
set depth 0
foreach def [list $n_sw $n_sm $n_ie $n_ot $n_pr] {
    set depth [expr {max($depth, $dc($def) - [lindex $dgates($def) 0 2])}]
}
set y_nc [expr {$y_gn_top + 0.6 + $depth}]   ;# the contact row: every gate contact over the lines
# the Metal3 uprights that pass the row (from below) or meet the channel near it (from above):
# no contact column within 0.75 um of them
set blocked [list $tr(D) $tr(P) $tr(C) $x_e $x_rs $gr(og) $gr(s) $gr(vdd)]
proc clear_x {x offsets} {
    while {1} {
        set ok 1
        foreach c $offsets {foreach b $::blocked {if {abs($x + $c - $b) < 0.75} {set ok 0}}}
        if {$ok} {return $x}
        set x [expr {$x + 0.2}]
    }
}
set rise {}   ;# Metal3 uprights to the channel, drawn once it is placed: net x y0
# a row of devices {name def column-nets gate-nets} or {tie}; returns the x after it
proc nrow {x devs} {
    global dw dc dtop dcols dgates y_nc y_gn gap
    foreach d $devs {
        lassign $d name def cols gates
        if {$name in {tie tie_spine}} {
            # substrate tie: up to the channel's vss, or (the first) across to the spine on Metal1
            set xt [expr {$x + 0.3}]
            if {$name eq "tie"} {set xt [clear_x $xt {0}]}
            rect psd [expr {$xt - 0.22}] [expr {$y_nc - 0.6}] [expr {$xt + 0.22}] [expr {$y_nc + 0.6}]
            rect psc [expr {$xt - 0.15}] [expr {$y_nc - 0.5}] [expr {$xt + 0.15}] [expr {$y_nc + 0.5}]
            vw m1 $xt [expr {$y_nc - 0.5}] [expr {$y_nc + 0.5}]
            if {$name eq "tie"} {
                vw m1 $xt $y_nc [expr {$y_nc + 1.2}]
                stack $xt [expr {$y_nc + 1.2}] 1 3
                lappend ::rise [list vss $xt [expr {$y_nc + 1.2}]]
            } else {
                hw m1 $y_nc $::x_sp $xt
            }
            set x [expr {$xt + 0.3 + $gap}]
            continue
        }
        set x [clear_x $x $dcols($def)]
        set y0 [expr {$y_nc - $dc($def)}]
        place $def $name $x $y0
        set ys [expr {$y0 + $dtop($def) + 0.35}]
        foreach c $dcols($def) net $cols {
            set xc [expr {$x + $c}]
            vw m1 $xc $y_nc $ys
            stack $xc $ys 1 3
            lappend ::rise [list $net $xc $ys]
        }
        foreach g $dgates($def) net $gates {
            lassign $g gname gx gy
            set xg [expr {$x + $gx}]
            set yl [dict get $y_gn $net]
            vw m1 $xg [expr {$y0 + $gy}] $yl
            via 1 $xg $yl
            touch n $net $xg
            lappend ::drops [list n $xg $yl [expr {$y0 + $gy}]]
        }
        set x [expr {$x + $dw($def) + $gap}]
    }
    return $x
}
set drops {}   ;# the two NMOS rows' Metal1 gate drops onto the gate lines: row x y1 y2
set x_nend [nrow $x_arr [list {tie_spine} \
    [list Msw  $n_sw {ibias vbn} {en}] \
    [list Mcl  $n_sm {vbn vss}   {pd}] \
    [list Mib0 $n_sm {ibias vss} {pd}] \
    [list Mie  $n_ie {pd vss}    {en}] \
    [list Mot  $n_ot {tl vss s}  {vbn}] \
    [list Mo12 $n_pr {d1 tl og tl d1} {s e e s}] \
    {tie}]]

# ================= the vbr row, under the gate lines, gates up =================
# gates on Metal1 up to their gate lines; sources at vss down to its Metal1 line, xx down onto
# its Metal2 line; every other column down to a Metal3 upright to its own gate line
set xx_x {}
proc srow {x devs} {
    global dw dc dcols dgates y_sb y_gn y_lo1 y_lo2 gap
    foreach d $devs {
        lassign $d name def cols gates
        if {$name eq "tie"} {
            # substrate tie, down to the vss line
            set xt [expr {$x + 0.3}]
            set yt [expr {$y_sb + 0.6}]
            rect psd [expr {$xt - 0.22}] [expr {$yt - 0.6}] [expr {$xt + 0.22}] [expr {$yt + 0.6}]
            rect psc [expr {$xt - 0.15}] [expr {$yt - 0.5}] [expr {$xt + 0.15}] [expr {$yt + 0.5}]
            vw m1 $xt $y_lo2 [expr {$yt + 0.5}]
            set x [expr {$xt + 0.3 + $gap}]
            continue
        }
        if {$def eq "units"} {
            set x [units $name $x]
            continue
        }
        set x [clear_x $x $dcols($def)]
        place $def $name $x $y_sb
        set yc [expr {$y_sb + $dc($def)}]
        foreach c $dcols($def) net $cols {
            set xc [expr {$x + $c}]
            if {$net eq "vss"} {
                vw m1 $xc $yc $y_lo2
            } elseif {$net eq "xx"} {
                vw m1 $xc $yc $y_lo1
                via 1 $xc $y_lo1
                lappend ::xx_x $xc
            } else {
                vw m1 $xc $yc $y_lo1
                stack $xc $y_lo1 1 3
                set yl [dict get $y_gn $net]
                up $net $xc $y_lo1 $yl
                via 2 $xc $yl
                touch n $net $xc
            }
        }
        foreach g $dgates($def) net $gates {
            lassign $g gname gx gy
            set xg [expr {$x + $gx}]
            set yl [dict get $y_gn $net]
            vw m1 $xg [expr {$y_sb + $gy}] $yl
            via 1 $xg $yl
            touch n $net $xg
            lappend ::drops [list s $xg [expr {$y_sb + $gy}] $yl]
        }
        set x [expr {$x + $dw($def) + $gap}]
    }
    return $x
}
# Mx as a rectifier's units: dummy, x_n units, dummy in one row, turned 90, the rectifiers'
# spacing; drains up on Metal1 to nn, gate pads up on Metal1 to vcm, sources down onto xx; each
# dummy's drain, source and gate on a Metal1 line beside it, down to the vss line
proc units {name x} {
    global xu_w xu_pitch x_n x_w y_sb y_lo1 y_lo2 y_gn gap
    set n 0
    foreach t [concat M [lrepeat $x_n U] M] {
        set i [place $::d_x $name$n [expr {$x + $n * $xu_pitch}] $y_sb 90]
        set xd [ax $i D] ; set yd [ay $i D] ; set ys [ay $i S] ; set xg [ax $i G] ; set yg [ay $i G]
        if {$t eq "M"} {
            set xt [expr {$xd + $x_w / 2.0 + 0.3}]
            vw m1 $xt $y_lo2 $yd 0.2
            hw m1 $yd $xd $xt 0.2
            hw m1 $ys $xd $xt 0.2
            hw m1 $yg [expr {$xg - 0.08}] $xt 0.2
        } else {
            vw m1 $xd $ys $y_lo1 0.2
            via 1 $xd $y_lo1
            lappend ::xx_x $xd
            set yl [dict get $y_gn nn]
            vw m1 $xd $yd $yl 0.2
            via 1 $xd $yl
            touch n nn $xd
            lappend ::drops [list s $xd $yd $yl]
            set yl [dict get $y_gn vcm]
            vw m1 $xg $yg $yl 0.16
            via 1 $xg $yl
            touch n vcm $xg
            lappend ::drops [list s $xg $yg $yl]
        }
        incr n
    }
    return [expr {$x + ($n - 1) * $xu_pitch + $xu_w + $gap}]
}
set x_send [srow $x_arr [list {tie} \
    [list Mfs  $n_fs {vbr vss}     {vbn}] \
    [list Mrc  $n_rc {vbr vss}     {pd}] \
    [list Mf   $n_f  {fd vbr}      {nn}] \
    [list Mdr  $n_dr {xx vss xx}   {vbr}] \
    [list Mx   units] \
    [list Mnc  $n_rc {nn vss}      {pd}] \
    {tie}]]
hw m2 $y_lo1 [tcl::mathfunc::min {*}$xx_x] [tcl::mathfunc::max {*}$xx_x]
hw m1 $y_lo2 $x_sp [expr {$x_send - $gap - 0.3}]

# links from the gate lines up to the channel, right of both rows
set x [expr {max($x_nend, $x_send)}]
foreach n {en pd vbr nn fd vcm} {
    set x [clear_x $x {0}]
    via 2 $x [dict get $y_gn $n]
    touch n $n $x
    lappend rise [list $n $x [dict get $y_gn $n]]
    set x [expr {$x + $pitch}]
}
set x_nend $x

# ================= the channel =================
set y [expr {[tcl::mathfunc::max {*}[lmap r $rise {lindex $r 2}]] + 0.9}]
foreach n $chan_nets {dict set y_ch $n $y ; set y [expr {$y + $pitch}]}
set y_ch_top [expr {$y - $pitch}]
foreach r $rise {
    lassign $r net x y0
    up $net $x $y0 [dict get $y_ch $net]
    via 2 $x [dict get $y_ch $net]
    touch chan $net $x
}
# the bottom tier's uprights: the array's trunks, the emitters, Rbe's s end; the vss spine
proc riser {net x y0 {gate 0}} {
    up $net $x $y0 [dict get $::y_ch $net]
    via 2 $x [dict get $::y_ch $net]
    touch chan $net $x
    if {$gate} {
        via 2 $x [dict get $::y_gn $net]
        touch n $net $x
    }
}
dict for {key y0} $low {
    lassign [split $key ,] side u
    if {$side eq "l"} {set x $tl($u)} else {set x $tr($u)}
    riser [dict get $netof $u] $x $y0 [expr {$side eq "r" && $u eq "D"}]
}
riser e $x_e $y_qt 1
riser s $x_rs $y_rt 1
vw m1 $x_sp $y_rail [dict get $y_ch vss] 0.5
via 1 $x_sp [dict get $y_ch vss]
touch chan vss $x_sp

# ================= the small PMOS row, its gate lines above =================
set depth 0 ; set hgate 0
foreach def [list $p_ie $p_sm $p_gp $p_pd $p_pe $p_ld $p_fh] {
    set depth [expr {max($depth, $dc($def))}]
    set hgate [expr {max($hgate, [lindex $dgates($def) 0 2] - $dc($def))}]
}
set y_pc [expr {$y_ch_top + 0.7 + $depth}]
set y [expr {$y_pc + $hgate + 0.6}]
foreach n $ptop_nets {dict set y_gp $n $y ; set y [expr {$y + $pitch}]}
set y_gp_top [expr {$y - $pitch}]
set y_pbot [expr {$y_pc - $depth}]
proc prow {x devs} {
    global dw dc dcols dgates y_pc y_gp y_ch gap
    foreach d $devs {
        lassign $d name def cols gates
        if {$name eq "tie"} {
            # n-well tie to vdd, down on Metal1
            set xt [expr {$x + 0.3}]
            rect nsd [expr {$xt - 0.22}] [expr {$y_pc - 0.6}] [expr {$xt + 0.22}] [expr {$y_pc + 0.6}]
            rect nsc [expr {$xt - 0.15}] [expr {$y_pc - 0.5}] [expr {$xt + 0.15}] [expr {$y_pc + 0.5}]
            vw m1 $xt [expr {$y_pc + 0.5}] [dict get $y_ch vdd]
            via 1 $xt [dict get $y_ch vdd]
            touch chan vdd $xt
            set x [expr {$xt + 0.3 + $gap}]
            continue
        }
        set y0 [expr {$y_pc - $dc($def)}]
        place $def $name $x $y0
        foreach c $dcols($def) net $cols {
            set xc [expr {$x + $c}]
            vw m1 $xc $y_pc [dict get $y_ch $net]
            via 1 $xc [dict get $y_ch $net]
            touch chan $net $xc
        }
        foreach g $dgates($def) net $gates {
            lassign $g gname gx gy
            set xg [expr {$x + $gx}]
            set yl [dict get $y_gp $net]
            vw m1 $xg [expr {$y0 + $gy}] $yl
            via 1 $xg $yl
            touch p $net $xg
        }
        set x [expr {$x + $dw($def) + $gap}]
    }
    return $x
}
set x_pend [prow $x_p0 [list {tie} \
    [list Mie2 $p_ie {pd vdd}  {en}] \
    [list Mpc  $p_sm {vbp vdd} {en}] \
    {tie} \
    [list Mpd  $p_pd {vbp vdd vbp vdd vbp vdd vbp vdd vbp vdd vbp} {vbp}] \
    {tie} \
    [list Mpe  $p_pe {e vdd}   {vbp}] \
    [list Mo34 $p_ld {d1 vdd og} {d1}] \
    {tie} \
    [list Mgp  $p_gp {og vdd}  {en}] \
    {tie} \
    [list Mfh  $p_fh {fd vdd}  {pd}] \
    {tie}]]
# links from the PMOS gate lines down to the channel, in the left band
foreach {n x} [list en $band(len) vbp $band(lvbp) d1 $band(ld1) pd $band(lpd)] {
    up $n $x [dict get $y_ch $n] [dict get $y_gp $n]
    via 2 $x [dict get $y_ch $n]
    via 2 $x [dict get $y_gp $n]
    touch chan $n $x
    touch p $n $x
}

# ================= Mg and Mgc: the 3 x 7 grid =================
# each grid row: the gates on an og line (Metal2) over it; under it the tracks vdd (sources,
# dummies' drains), s (Mg's drains) and nn (Mgc's drains), reached on Metal1
set y_g0 [expr {$y_gp_top + 0.6 + 3.1}]
set g_rows [llength $grid]
for {set k 0} {$k < $g_rows} {incr k} {
    set yk [expr {$y_g0 + $k * $g_dy}]
    array set yt [list vdd [expr {$yk - 1.55}] s [expr {$yk - 2.25}] nn [expr {$yk - 2.95}]]
    array unset at_x
    set j 0
    foreach u [lindex $grid $k] {
        set i [place $d_g g${k}_$j [expr {$x_p0 + $j * $g_dx}] [expr {$yk - $dc($d_g)}]]
        set xd [ax $i D] ; set xs [ax $i S] ; set xg [ax $i G] ; set yg [ay $i G]
        set dn [dict get {G s K nn X vdd} $u]
        foreach x [list $xs $xd] net [list vdd $dn] {
            vw m1 $x $yk $yt($net)
            via 1 $x $yt($net)
            lappend at_x($net) $x
        }
        if {$u eq "X"} {
            # a dummy's gate on Metal1 to its source
            rect m1 [expr {$xs - 0.4}] [expr {$yg - 0.08}] [expr {$xs + 0.13}] [expr {$yg + 0.08}]
            rect m1 [expr {$xs - 0.13}] [expr {$yk + 0.8}] [expr {$xs + 0.13}] [expr {$yg + 0.08}]
        } else {
            via 1 $xg $yg
            lappend at_x(og) $xg
        }
        incr j
    }
    # an n-well tie at the row's right end, on its vdd track
    set xt [expr {$x_gr + 0.45}]
    rect nsd [expr {$xt - 0.22}] [expr {$yk - 0.6}] [expr {$xt + 0.22}] [expr {$yk + 0.6}]
    rect nsc [expr {$xt - 0.15}] [expr {$yk - 0.5}] [expr {$xt + 0.15}] [expr {$yk + 0.5}]
    vw m1 $xt [expr {$yk + 0.5}] $yt(vdd)
    via 1 $xt $yt(vdd)
    # og, s and vdd out to the right risers, nn to the left band
    set yt(og) $yg
    foreach net {og s vdd} {
        hw m2 $yt($net) [tcl::mathfunc::min {*}$at_x($net)] $gr($net)
        via 2 $gr($net) $yt($net)
        lappend ys_gr($net) $yt($net)
    }
    hw m2 $yt(nn) $band(nn) [tcl::mathfunc::max {*}$at_x(nn)]
    via 2 $band(nn) $yt(nn)
    set y_nn_top $yt(nn)
}
set y_gtop [expr {$yk - $dc($d_g) + $dtop($d_g)}]
# an n-well tie strip over the grid, to the top row's tie (every P+ within 20 um of a tie, LU.a)
set y_ts [expr {$y_gtop + 0.5}]
rect nsd [expr {$x_p0 - 0.2}] [expr {$y_ts - 0.22}] [expr {$x_gr + 0.67}] [expr {$y_ts + 0.22}]
rect nsc $x_p0 [expr {$y_ts - 0.15}] [expr {$x_gr + 0.45}] [expr {$y_ts + 0.15}]
hw m1 $y_ts $x_p0 [expr {$x_gr + 0.45}]
vw m1 [expr {$x_gr + 0.45}] $yk $y_ts
set y_gtop [expr {$y_ts + 0.4}]

# ================= Cgc beside the grid =================
# top plate (og): TopMetal1 down past the cap's bottom edge, to Metal4 and across to the og
# riser; bottom plate (s): Metal5 down past it, to Metal4 and across to the s riser
set x_m0 [expr {$gr(vdd) + 1.5}]
place $d_cap cgc $x_m0 [expr {$y_gtop - $c_w - 1.2}]
set cb [bbox cgc]
set x_c [ax cgc C1] ; set y_c [ay cgc C1]
set y_cb [lindex $cb 1]
set x_cf [expr {$x_c - 4.0}] ; set y_cf [expr {$y_cb - 2.0}]
set x_cn [expr {$x_c + 4.0}] ; set y_cn [expr {$y_cb - 3.5}]
rect m6 [expr {$x_cf - 0.85}] [expr {$y_cf - 0.85}] [expr {$x_cf + 0.85}] $y_c
rect m5 [expr {$x_cf - 0.5}] [expr {$y_cf - 0.5}] [expr {$x_cf + 0.5}] [expr {$y_cf + 0.5}]
rect via5 [expr {$x_cf - 0.31}] [expr {$y_cf - 0.31}] [expr {$x_cf + 0.31}] [expr {$y_cf + 0.31}]
via 4 $x_cf $y_cf 0.4
hw m4 $y_cf $gr(og) $x_cf 0.4
via 3 $gr(og) $y_cf 0.4
rect m5 [expr {$x_cn - 0.5}] [expr {$y_cn - 0.5}] [expr {$x_cn + 0.5}] [expr {$y_cb + 1.0}]
via 4 $x_cn $y_cn 0.4
hw m4 $y_cn $gr(s) $x_cn 0.4
via 3 $gr(s) $y_cn 0.4
lappend ys_gr(og) $y_cf
lappend ys_gr(s) $y_cn
# the grid's risers down to the channel
foreach net {og s vdd} {
    lappend ys_gr($net) [dict get $y_ch $net]
    up $net $gr($net) [tcl::mathfunc::min {*}$ys_gr($net)] [tcl::mathfunc::max {*}$ys_gr($net)]
    via 2 $gr($net) [dict get $y_ch $net]
    touch chan $net $gr($net)
}
up nn $band(nn) [dict get $y_ch nn] $y_nn_top
via 2 $band(nn) [dict get $y_ch nn]
touch chan nn $band(nn)

# the n-well: the PMOS row and the grid
set x_nw1 [expr {max($x_pend, $x_gr + 1.0)}]
rect nwell [expr {$x_p0 - 0.6}] [expr {$y_pbot}] $x_nw1 [expr {$y_gtop + 0.6}]

# ================= Rcm1..6 on top, between two dummy strips =================
set y_f [expr {max($y_gtop, [lindex $cb 3]) + 2.5}]
place $d_rcm rcm $x_p0 $y_f 90
set fb [bbox rcm]
set x_fl [expr {[lindex $fb 0] + 0.46}] ; set x_fr [expr {[lindex $fb 2] - 0.46}]
# each strip's left and right ends (the kit's R1 and R2, whichever lies left)
for {set k 0} {$k < $rcm_n + 2} {incr k} {
    set a [at rcm R1_$k] ; set b [at rcm R2_$k]
    if {[lindex $a 0] > [lindex $b 0]} {lassign [list $a $b] b a}
    set fl($k) $a ; set fr($k) $b
}
# vdd at strip 1's left end, joined in turn at the right and left ends, vcm at strip 6's left end
for {set k 1} {$k < $rcm_n} {incr k} {
    if {$k % 2} {set e1 $fr($k) ; set e2 $fr([expr {$k + 1}])} else {set e1 $fl($k) ; set e2 $fl([expr {$k + 1}])}
    vw m1 [lindex $e1 0] [lindex $e1 1] [lindex $e2 1]
}
foreach k [list 0 [expr {$rcm_n + 1}]] {
    to_ring_x [lindex $fl($k) 1] [lindex $fl($k) 0] $x_fl
    to_ring_x [lindex $fr($k) 1] [lindex $fr($k) 0] $x_fr
}
set y_ring [expr {[lindex $fb 1] + 0.46}]
foreach {net pt} [list vdd $fl(1) vcm $fl($rcm_n) vss [list $x_fl $y_ring]] {
    lassign $pt x y
    via 1 $x $y
    hw m2 $y $band($net) $x
    via 2 $band($net) $y
    up $net $band($net) [dict get $y_ch $net] $y
    via 2 $band($net) [dict get $y_ch $net]
    touch chan $net $band($net)
}

# ================= Metal2 lines: each from its first point to its last =================
foreach n {vdd vss ibias en vbn vbp vbr vcm pd} {touch chan $n 0.3}
foreach key [array names pts] {
    lassign [split $key ,] line net
    switch $line {chan {set yv [dict get $y_ch $net]} n {set yv [dict get $y_gn $net]} p {set yv [dict get $y_gp $net]}}
    set xs [lsort -real $pts($key)]
    hw m2 $yv [lindex $xs 0] [lindex $xs end]
}

# ---- no two Metal3 uprights may meet, unless on one net and one line ----
foreach a $m3v {
    foreach b $m3v {
        lassign $a na xa a1 a2
        lassign $b nb xb b1 b2
        set dx [expr {abs($xa - $xb)}]
        if {($na ne $nb || $dx > 0.01) && $dx < 0.65 && $a1 < $b2 + 0.4 && $b1 < $a2 + 0.4} {
            error "bias: Metal3 uprights $na at $xa ($a1 to $a2) and $nb at $xb ($b1 to $b2) meet"
        }
    }
}

# ---- no gate drop of one NMOS row may pass one of the other's (Metal1, between the rows) ----
foreach a $drops {
    foreach b $drops {
        lassign $a ra xa a1 a2
        lassign $b rb xb b1 b2
        if {$ra eq "n" && $rb eq "s" && abs($xa - $xb) < 0.6 && min($a1,$a2) < max($b1,$b2) + 0.4 && min($b1,$b2) < max($a1,$a2) + 0.4} {
            error "bias: gate drops at $xa (NMOS row, $a1 to $a2) and $xb (vbr row, $b1 to $b2) meet"
        }
    }
}

# ---- ports, on the channel's Metal2 lines at the left edge ----
foreach n {vdd vss ibias en vbn vbp vbr vcm pd} {port_label $n m2 0.3 [dict get $y_ch $n]}
select top cell
set b [box values]
select clear
puts "bias: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $env(CELL_GDS)
quit -noprompt
