# os_loop: the offset loop's RC low-pass, aux pair, DC returns and speed-up switches from the
# kit's devices (run by layout/cell_layout.sh os_loop).
#
# Drawn for the macro's floorplan, directly above lim_core (306.6 x 129.5 um; at most 360 x 140):
# its bottom edge faces the core's top edge, its left edge at the core's; dp and dn end on the
# bottom edge over the core's o1 ports (x 74, 77), sp and sn over its o4 ports (x 284.3,
# 286.7), all on Metal3; vbp, vdd, en, vbn, vss and os_fast on the left edge, on Metal3. Each
# port is a stub ending on the cell's outline, labelled there. Metal5 and TopMetal1 carry only
# the MIM row's plates, their joins and the two landings just under the row.
#
# Top, the four 75 x 75 um MIM units as one 1 x 4 row: bottom plates (fn) joined by Metal5 in
# the gaps, top plates (fp) by a TopMetal1 bar along the row, each plate brought down to Metal4
# at both ends of the row (the aux pair's gates at the left, the strings' ends and the switches
# at the right). Bottom right, the two R strings: each 0.5 x 400 um segment is two horizontal
# 0.5 x 200 um rppd bars in series, 64 bars in rows 0.7 um apart between two dummy bars in one
# guard ring. Each segment is a block of two rows, entered and left at the right and turned at
# the left by a Metal1 bridge over both heads; the blocks run p1 n1 n2 p2 p3 n3 n4 p4 .. from
# the bottom, so every four blocks share one centroid (both strings see the same gradient and
# substrate) and half the taps are Metal1 bridges over adjacent heads. The other taps are
# Metal1 columns 1.2 um beside the heads, p's over the bars' ends and n's between the heads and
# the ring, the two strings mirrored about the heads: no tap crosses the other string's wiring.
# Bottom left, the aux pair, common-centroid A BB A between dummies, with the DC
# returns under it (nearest dp and dn), Rd and the tails over it; right of the strings, the
# os_fast inverter and the speed-up switches beside ap1 and an1.
#
# Why so: the strings' own capacitance makes the loop filter a distributed RC line, which with
# the 34 pF across its far ends adds a second pole of about R C_line / 6, each fF on a tap
# weighted x(1-x) along the string (a coupling between the strings counts twice). That lag sets
# the loop's peak at 335 kHz, from which chain_bandwidth is read, 3 dB down a response that
# falls only 0.36 dB/MHz there: 0.1 dB more peak costs 0.3 MHz. So the taps are bridged or
# joined in Metal1 beside the heads (0.3 to 1.0 fF a tap, against 1.05 fF in the single-bar
# drawing and 0.5 fF more on the mid-segment joints of the first fold).

# ---- device sizes (as xschem/os_loop.sch) ----
set r_w 0.5 ; set r_l 400 ; set r_n 16     ;# R strings: r_n segments a side
set r_f 2                                   ;# each segment drawn as r_f bars in series
set r_sp 0.2                                ;# bar spacing (the kit's default 0.48): 0.7 um rows
set r_es 2.0                                ;# heads to guard ring (the kit's 0.48): room for the tap columns
set rd_l 30.8                               ;# source degeneration Rd
set c_w 75                                  ;# MIM unit, 1 x 4
set pair_w 5 ; set pair_l 1                 ;# aux pair: two 5 um fingers a side (w = 10u)
set tail_l 8                                ;# tails: three 1 x 8 um unit fingers a side
set ret_l 2                                 ;# DC returns: three 1 x 2 um fingers a side

if {[info exists env(CELL_GDS)]} {set out $env(CELL_GDS)} else {set out build/layout/os_loop_magic.gds}
drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- this cell's own helpers (um); its vias have 0.4 um pads by default ----
set via_pad 0.4
# place a device centred at (cx, cy): measured once in a scratch cell
proc put {def name cx cy {orient 0}} {
    global ndim
    if {![info exists ndim($def,$orient)]} {
        load scratch -silent
        set pr probe[incr ::nprobe]
        place $def $pr 0 0 $orient
        set b [bbox $pr]
        set ndim($def,$orient) [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
        load os_loop
    }
    lassign $ndim($def,$orient) w h
    return [place $def $name [expr {$cx - $w/2.0}] [expr {$cy - $h/2.0}] $orient]
}
# contact column c of a multi-finger device (D0 S1 D2 ..)
proc col {inst c} {return [expr {[ax $inst D0] + $c * ([ax $inst S1] - [ax $inst D0])}]}
# the guard ring's contact line on one side (the kit draws it 0.46 um inside the box)
proc ring {inst side} {
    set b [bbox $inst]
    switch $side {
        b {return [expr {[lindex $b 1] + 0.46}]}
        t {return [expr {[lindex $b 3] - 0.46}]}
        l {return [expr {[lindex $b 0] + 0.46}]}
        r {return [expr {[lindex $b 2] - 0.46}]}
    }
}
# a Metal1 tie from a ring line at y_r out to (x, y), and up to Metal n there
proc tie {x y_r y n} {
    set s [expr {$y > $y_r ? 1 : -1}]
    vw m1 $x [expr {$y_r + $s * 0.07}] $y 0.3
    if {$n > 1} {stack $x $y 1 $n}
}
# Metal1 from (x, y0) onto a ring line at y_r, ending at the strip's far edge
proc to_ring {x y0 y_r {w 0.2}} {
    set s [expr {$y_r > $y0 ? 1 : -1}]
    rect m1 [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] [expr {$y_r + $s * 0.08}]
}
# a Metal2 drop from a via strip at (x, y0) to a Metal3 track at y1
proc drop {x y0 y1} {
    vw m2 $x $y0 $y1 0.2
    via 2 $x $y1
}
# a port: a stub of metal m ending on the cell's edge, labelled where it ends
proc port_v {name m x y0} {vw m$m $x $y0 0.15 ; port_label $name m$m $x 0.15}
proc port_h {name m y x1} {hw m$m $y 0.15 $x1 ; port_label $name m$m 0.15 $y}

# ---- the kit's devices ----
set ndev 0
set nprobe 0
# guard rings 0.1 um further out than the kit's default, for pSD.i and pSD.j (0.3 um to a gate)
set mos {guard 1 viasrc 100 viadrn 100 viagate 100 diff_gate_space 0.17}
set r_nb [expr {$r_f * $r_n}]               ;# bars a string
set d_rs   [device rppd w $r_w l [expr {$r_l / $r_f}] nx [expr {2 * $r_nb + 2}] bar 0 guard 1 vias 0 res_spacing $r_sp end_spacing $r_es]
set d_rd   [device rppd w $r_w l $rd_l nx 1 bar 0 guard 1 vias 0]
# the kit's Magic procedure cuts a cap_cmim to 30 um a side unless wmax and lmax say more
set d_cap  [device cap_cmim w $c_w l $c_w nx 4 ny 1 wmax $c_w lmax $c_w]
# the aux block is drawn upside down against the single-bar drawing (returns at the bottom,
# nearest dp and dn): every MOS has its gate contacts on the other side
set d_pa   [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 1 botc 0 {*}$mos]
set d_pb   [device sg13_lv_nmos w $pair_w l $pair_l nf 2 topc 1 botc 0 {*}$mos]
set d_pdum [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 1 botc 0 {*}$mos viasrc 0 viadrn 0 viagate 0]
set d_tail [device sg13_lv_nmos w 1 l $tail_l nf 6 topc 1 botc 0 {*}$mos viasrc 0]
set d_ret  [device sg13_lv_pmos w 1 l $ret_l nf 6 topc 0 botc 1 {*}$mos viasrc 0]
set d_pd   [device sg13_lv_pmos w 0.5 l 0.5 nf 1 topc 1 botc 0 {*}$mos viasrc 0]
set d_sw   [device sg13_lv_pmos w 1 l 0.5 nf 1 topc 1 botc 0 {*}$mos]
set d_ip   [device sg13_lv_pmos w 1 l 0.5 nf 1 topc 0 botc 1 {*}$mos viasrc 0]
set d_in   [device sg13_lv_nmos w 0.5 l 0.5 nf 1 topc 0 botc 1 {*}$mos viasrc 0]

load os_loop -silent

# ================= floorplan (um, the cell's own) =================
set x_h   285.5                  ;# the strings' right heads: sp at x_h - 1.2, sn at x_h + 1.2
set y_s0  1.2                    ;# the strings' guard ring, bottom line (its box 0.46 lower)
set xc    48.0                   ;# the aux block's centre line
set y_a0  1.5                    ;# the aux block's vdd track, its lowest
set x_dp  [expr {$xc + 26}]      ;# dp and dn stubs down to the bottom edge, over o1p and o1n
set x_dn  [expr {$xc + 29}]

# ================= R strings =================
# placed once, then moved so that the right heads sit at x_h
place $d_rs rs0 0 $y_s0 90
set dx [expr {$x_h - [ax rs0 R1_0]}]
select clear
select cell rs0
delete
select clear
place $d_rs rs $dx $y_s0 90
if {abs([ax rs R1_0] - $x_h) > 0.01} {error "the strings' right heads are at [ax rs R1_0], not $x_h"}
set x_hl [ax rs R2_0]                       ;# left heads
# the channel between the strings and the MIM row (Metal3, left to right), and the row itself
set y_st [lindex [bbox rs] 3]
set y_co  [expr {$y_st + 1.0}]   ;# os_fast, from the left edge: farthest from the MIM row (fn)
set y_cp  [expr {$y_st + 1.8}]   ;# fp, fn from the strings' ends to the right column
set y_cn  [expr {$y_st + 2.6}]
set y_cv  [expr {$y_st + 3.4}]   ;# vdd, under the row
set y_m0  [expr {$y_st + 4.5}]   ;# the MIM row's box, bottom; its fp landings 2.5 um under it
set n_row [expr {2 * $r_nb + 2}]
# row r (0 and n_row - 1 the dummies) is the kit's bar n_row - 1 - r, counted from the top
proc yr {r} {return [ay rs R1_[expr {$::n_row - 1 - $r}]]}
# Segments in blocks of two rows, block b on rows 2b+1 (entered at the right) and 2b+2 (left at
# the right), in the order p1 n1 n2 p2 p3 n3 n4 p4 ..: within every four blocks the two strings
# share one centroid; where a string's next block lies just above (n1 n2, p2 p3, ..) the tap is
# a Metal1 bridge over the two adjacent heads, the other taps are columns past two blocks of
# the other string
if {$r_f != 2} {error "the rows below are for segments of two bars"}
set x_A [expr {$x_h - 1.2}]   ;# p's tap column, over the bars' ends
set x_B [expr {$x_h + 1.2}]   ;# n's tap column, between the heads and the ring
set y_v [expr {$y_s0 - 0.5}]  ;# sp, sn from Metal2 to their Metal3 stubs under the ring
# a Metal1 bridge over the heads of rows r and r + 1 at x
proc bridge {x r} {rect m1 [expr {$x - 0.08}] [expr {[yr $r] - 0.23}] [expr {$x + 0.08}] [expr {[yr [expr {$r + 1}]] + 0.23}]}
# the blocks of each string, bottom up (b mod 4: 0 and 3 p, 1 and 2 n)
set blk(p) {} ; set blk(n) {}
for {set b 0} {$b < 2 * $r_n} {incr b} {
    lappend blk([expr {$b % 4 == 0 || $b % 4 == 3 ? "p" : "n"}]) $b
    bridge $x_hl [expr {2 * $b + 1}]    ;# the turn at the left
}
set col(p) $x_A ; set col(n) $x_B
foreach s {p n} {
    set x $col($s)
    set bs $blk($s)
    for {set k 1} {$k < $r_n} {incr k} {
        set r1 [expr {2 * [lindex $bs [expr {$k - 1}]] + 2}]   ;# segment k's end
        set r2 [expr {2 * [lindex $bs $k] + 1}]                 ;# segment k+1's start
        if {$r2 == $r1 + 1} {
            bridge $x_h $r1
        } else {
            foreach r [list $r1 $r2] {hw m1 [yr $r] $x $x_h 0.2}
            vw m1 $x [yr $r1] [yr $r2] 0.2
        }
    }
    # the string's ends: its start down past the ring to a Metal3 stub (sp, sn), its end up into
    # the channel (fp, fn)
    set r_in [expr {2 * [lindex $bs 0] + 1}]
    set r_out [expr {2 * [lindex $bs end] + 2}]
    foreach {r y} [list $r_in $y_v $r_out [expr {$s eq "p" ? $y_cp : $y_cn}]] {
        hw m1 [yr $r] $x $x_h 0.2
        via 1 $x [yr $r] 0.3
        vw m2 $x [yr $r] $y
        via 2 $x $y
    }
    port_v s$s 3 $x $y_v
}
# dummy bars: both heads on the ring (vss)
foreach r [list 0 [expr {$n_row - 1}]] {
    hw m1 [yr $r] [expr {$x_h - 0.08}] [expr {[ring rs r] + 0.08}] 0.2
    hw m1 [yr $r] [expr {[ring rs l] - 0.08}] [expr {$x_hl + 0.08}] 0.2
}

# ================= MIM array =================
# the array's own box is one unit's (FIXED_BBOX): place it, then move it by its first unit's centre
place $d_cap cap0 0 $y_m0
set dx [expr {$c_w / 2.0 + 0.6 - [ax cap0 C1_0]}]
set dy [expr {$y_m0 + $c_w / 2.0 + 0.6 - [ay cap0 C1_0]}]
select clear
select cell cap0
delete
select clear
place $d_cap cap $dx [expr {$y_m0 + $dy}]
set half [expr {$c_w / 2.0 + 0.6}]     ;# a bottom plate's half width
set pitch [expr {[ax cap C1_1] - [ax cap C1_0]}]
if {abs([ax cap C1_0] - $half) > 0.01 || abs([ay cap C1_0] - $y_m0 - $half) > 0.01} {error "the MIM row is not at 0 $y_m0: its first unit at [at cap C1_0]"}
# bottom plates (fn): Metal5 across each gap, full height
for {set i 0} {$i < 3} {incr i} {
    set x [expr {[ax cap C1_$i] + $pitch / 2.0}]
    rect m5 [expr {$x - 0.5}] [expr {$y_m0 + 0.3}] [expr {$x + 0.5}] [expr {$y_m0 + 2 * $half - 0.3}]
}
# top plates (fp): a TopMetal1 bar 3 um up the row, with a tab at each end down past the
# bottom plates to a Metal5 island (TopVia1) and Metal4
set y_cf [expr {$y_m0 + 3.0}]
set y_isl [expr {$y_m0 - 2.5}]
set x_fpl 13.0      ;# left: to the aux pair's gates
set x_fpr 300.0     ;# right: to the strings' end and the switch
rect m6 [expr {$x_fpl - 0.82}] [expr {$y_cf - 0.82}] [expr {$x_fpr + 0.82}] [expr {$y_cf + 0.82}]
foreach x [list $x_fpl $x_fpr] {
    rect m6 [expr {$x - 0.82}] [expr {$y_isl - 0.85}] [expr {$x + 0.82}] $y_cf
    rect m5 [expr {$x - 0.5}] [expr {$y_isl - 0.5}] [expr {$x + 0.5}] [expr {$y_isl + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y_isl - 0.31}] [expr {$x + 0.31}] [expr {$y_isl + 0.31}]
    via 4 $x $y_isl
}
# bottom plates down to Metal4 in the plates' 0.6 um margin under the MIM
set y_fnv [expr {$y_m0 + 0.3}]
set x_fnl 10.0
set x_fnr 302.0
foreach x [list $x_fnl $x_fnr] {via 4 $x $y_fnv 0.3}

# ================= aux block: returns, pair, Rd, tails (bottom up) =================
set y_vd $y_a0                           ;# vdd track
set y_mr [expr {$y_vd + 2.2}]            ;# returns row
set y_dp [expr {$y_mr + 2.5}]            ;# dp under dn: neither stub crosses the other track
set y_dn [expr {$y_mr + 3.3}]
set y_b2 [expr {$y_mr + 4.1}]            ;# sa2, sa1 under the pair
set y_b1 [expr {$y_mr + 4.9}]
set y_pr [expr {$y_mr + 9.3}]            ;# pair row
set y_gp [expr {$y_pr + 4.0}]            ;# fp, fn: the pair's gates
set y_gn [expr {$y_pr + 4.8}]
set y_en [expr {$y_pr + 5.6}]
set y_rd [expr {$y_pr + 7.9}]            ;# Rd, across
set y_a2 [expr {$y_rd + 2.8}]            ;# sa2, sa1 over Rd
set y_a1 [expr {$y_rd + 3.6}]
set y_tl [expr {$y_rd + 5.6}]            ;# tails row
set y_t0 [expr {$y_tl + 2.2}]            ;# vss track
set x_vdr 5.0                            ;# vdd riser to the channel

# DC returns: fingers A B B A A B (columns 0 4 -> dp, 2 6 -> dn; 1 3 5 -> vdd)
put $d_ret mr $xc $y_mr
set y_g [ay mr G0]
for {set f 0} {$f < 6} {incr f} {via 2 [ax mr G$f] $y_g}
port_h vbp 3 $y_g [ax mr G5]
foreach {c y} [list 0 $y_dp 2 $y_dn 4 $y_dp 6 $y_dn] {drop [col mr $c] [ay mr D0] $y}
foreach c {1 3 5} {to_ring [col mr $c] [ay mr D0] [ring mr t]}
tie $xc [ring mr b] $y_vd 3
hw m3 $y_dp [col mr 0] $x_dp
hw m3 $y_dn [col mr 0] $x_dn
port_v dp 3 $x_dp $y_dp
port_v dn 3 $x_dn $y_dn

# pair row: dummy, A, B B, A, dummy
set units [list pdl $d_pdum pa1 $d_pa pb $d_pb pa2 $d_pa pdr $d_pdum]
set w_a 3.32 ; set w_b 4.70   ;# the kit's cells, checked below
set xs_u [list [expr {$xc - $w_b/2 - $w_a*1.5}] [expr {$xc - $w_b/2 - $w_a/2}] $xc \
              [expr {$xc + $w_b/2 + $w_a/2}] [expr {$xc + $w_b/2 + $w_a*1.5}]]
foreach {name def} $units x $xs_u {put $def $name $x $y_pr}
foreach {name w} [list pa1 $w_a pb $w_b] {
    set b [bbox $name]
    if {abs([lindex $b 2] - [lindex $b 0] - $w) > 0.01} {error "pair unit $name is not $w um wide"}
}
# drains down to dp / dn, sources down to sa1 / sa2, gates up to fp / fn
drop [ax pa1 D] [ay pa1 D] $y_dp
drop [ax pa2 D] [ay pa2 D] $y_dp
drop [ax pa1 S] [ay pa1 S] $y_b1
drop [ax pa2 S] [ay pa2 S] $y_b1
drop [col pb 1] [ay pb D0] $y_dn
drop [col pb 0] [ay pb D0] $y_b2
drop [col pb 2] [ay pb D0] $y_b2
foreach {u g y} [list pa1 G $y_gp pa2 G $y_gp pb G0 $y_gn pb G1 $y_gn] {drop [ax $u $g] [ay $u $g] $y}

# Rd across, its ends to sa1 (left) and sa2 (right); its ring on the tails' ring
put $d_rd rd $xc $y_rd 90
set x_r1d [ax rd R1] ; set x_r2d [ax rd R2]
set x_rl [expr {min($x_r1d, $x_r2d)}] ; set x_rr [expr {max($x_r1d, $x_r2d)}]
set y_rdt [ay rd R1]
foreach {x y} [list $x_rl $y_a1 $x_rr $y_a2] {
    via 1 $x $y_rdt
    vw m2 $x $y_rdt $y 0.3
    via 2 $x $y
}

# dummies: all on their ring
foreach u {pdl pdr} {
    foreach t {D S} {to_ring [ax $u $t] [ay $u $t] [ring $u b]}
    to_ring [ax $u G] [ay $u G] [ring rd b] 0.3
}
set y_prb [ring pa1 b]
rect m1 [ring pdl l] [expr {$y_prb - 0.08}] [ring pdr r] [expr {$y_prb + 0.08}]

# tails: fingers A B B A A B (columns 0 4 -> sa1, 2 6 -> sa2; 1 3 5 -> vss)
put $d_tail tl $xc $y_tl
set y_g [ay tl G0]
for {set f 0} {$f < 6} {incr f} {via 2 [ax tl G$f] $y_g}
port_h vbn 3 $y_g [ax tl G5]
foreach {c y} [list 0 $y_a1 2 $y_a2 4 $y_a1 6 $y_a2] {drop [col tl $c] [ay tl D0] $y}
foreach c {1 3 5} {to_ring [col tl $c] [ay tl D0] [ring tl b]}
foreach dx {-21 21} {tie [expr {$xc + $dx}] [ring tl t] $y_t0 3}
vw m1 $xc [ring tl b] [ring rd t] 0.3
# vss: from the left edge past the tails' ties onto the strings' ring
port_h vss 3 $y_t0 [expr {[ring rs l]}]
stack [ring rs l] $y_t0 1 3

# power-down switches beside the pair: drain down to sa, source on the ring, gate up to en
foreach {u dx y} [list pd1 -24 $y_b1 pd2 24 $y_b2] {
    put $d_pd $u [expr {$xc + $dx}] $y_pr
    drop [ax $u D] [ay $u D] $y
    to_ring [ax $u S] [ay $u S] [ring $u b]
    drop [ax $u G] [ay $u G] $y_en
    set x_t [expr {[ax $u S] + 0.46}]
    tie $x_t [ring $u b] [expr {[ring $u b] - 0.6}] 2
    vw m2 $x_t [expr {[ring $u b] - 0.6}] $y_vd 0.3
    via 2 $x_t $y_vd
}
# sa1 and sa2 joined under and over Rd at the sides
foreach {dx y0 y1} [list -20 $y_a1 $y_b1 20 $y_a2 $y_b2] {
    set x [expr {$xc + $dx}]
    via 2 $x $y0
    vw m2 $x $y0 $y1 0.3
    via 2 $x $y1
}
hw m3 $y_a1 [col tl 0] [expr {$xc - 20}]
hw m3 $y_a1 [col tl 0] [col tl 4]
hw m3 $y_a2 [col tl 2] [col tl 6]
hw m3 $y_b1 [ax pd1 D] [ax pa2 S]
hw m3 $y_b2 [col pb 0] [ax pd2 D]
port_h en 3 $y_en [ax pd2 G]
# vdd: the returns' and switches' track from the left edge; a riser up to the channel
port_h vdd 3 $y_vd [expr {[ax pd2 S] + 0.46}]
via 3 $x_vdr $y_vd
vw m4 $x_vdr $y_vd $y_cv 0.4
via 3 $x_vdr $y_cv
# fp, fn: from the MIM row's left end down to the gates
hw m3 $y_gp $x_fpl [ax pa2 G]
vw m4 $x_fpl $y_gp $y_isl 0.4
via 3 $x_fpl $y_gp
hw m3 $y_gn $x_fnl [ax pb G1]
vw m4 $x_fnl $y_gn $y_fnv 0.4
via 3 $x_fnl $y_gn

# ================= speed-up switches and the os_fast inverter =================
# right of the strings, beside ap1 and an1: min msp msn mip, upside down as the aux block is:
# the switches' sources and drains go down (fp, fn, then ap1 and an1), their gates up to osb
set y_sw 11.0
set y_ob [expr {$y_sw + 2.2}]   ;# osb
set y_sv [expr {$y_sw + 3.0}]   ;# vdd
set y_sf [expr {$y_sw - 2.0}]   ;# fp, fn to the switches' sources
set y_sn [expr {$y_sw - 2.8}]
set y_of [expr {$y_sw - 3.6}]   ;# os_fast
set x_sw [expr {[ring rs r] + 3.0}]
set x_vdv 304.0                 ;# vdd down from the channel (Metal4)
set x_osv 306.0                 ;# os_fast down from the channel (Metal3)
put $d_in min $x_sw $y_sw
put $d_sw msp [expr {$x_sw + 4}] $y_sw
put $d_sw msn [expr {$x_sw + 8}] $y_sw
put $d_ip mip [expr {$x_sw + 12}] $y_sw
# inverter: gates down to os_fast, drains up to osb, sources on the rings
foreach u {min mip} {
    drop [ax $u G] [ay $u G] $y_of
    drop [ax $u D] [ay $u D] $y_ob
    to_ring [ax $u S] [ay $u S] [ring $u t]
}
# min's ring across onto the strings' ring (vss); mip's ring to vdd
rect m1 [expr {[ring rs r] - 0.08}] [expr {$y_sw - 0.15}] [expr {[ring min l] + 0.08}] [expr {$y_sw + 0.15}]
tie [ax mip G] [ring mip t] $y_sv 3
# switches: gates up to osb, sources down to fp / fn, drains down to ap1 / an1
foreach u {msp msn} {
    drop [ax $u G] [ay $u G] $y_ob
    tie [ax $u G] [ring $u t] $y_sv 3
}
hw m3 $y_ob [ax min D] [ax mip D]
hw m3 $y_sv [ax msp G] $x_vdv
drop [ax msp S] [ay msp S] $y_sf
hw m3 $y_sf [ax msp S] $x_fpr
drop [ax msn S] [ay msn S] $y_sn
hw m3 $y_sn [ax msn S] $x_fnr
hw m3 $y_of [ax min G] $x_osv
# ap1 (row 2) and an1 (row 5, past the bridge from row 4) from their heads by Metal4 to the drains,
# 2.1 um apart
foreach {u r} {msp 2 msn 5} {
    set y [yr $r]
    stack $x_h $y 1 4
    hw m4 $y $x_h [ax $u D]
    vw m2 [ax $u D] [ay $u D] $y 0.2
    stack [ax $u D] $y 2 4
}

# ================= the channel and the right column =================
# fp, fn from the strings' ends to the right column, then Metal4 up to the MIM row and down
# to the switches; vdd and os_fast from the left
hw m3 $y_cp $x_A $x_fpr
hw m3 $y_cn $x_B $x_fnr
foreach {x y0 y1} [list $x_fpr $y_sf $y_isl $x_fnr $y_sn $y_fnv] {
    vw m4 $x $y0 $y1 0.4
    via 3 $x $y0
}
via 3 $x_fpr $y_cp
via 3 $x_fnr $y_cn
hw m3 $y_cv $x_vdr $x_vdv
vw m4 $x_vdv $y_sv $y_cv 0.4
via 3 $x_vdv $y_sv
via 3 $x_vdv $y_cv
port_h os_fast 3 $y_co $x_osv
vw m3 $x_osv $y_of $y_co

select top cell
set b [box values]
puts "os_loop: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
if {abs([lindex $b 0]) > 0.001 || abs([lindex $b 1]) > 0.001} {error "the cell's box starts at [lindex $b 0] [lindex $b 1], not 0 0"}
gds write $out
quit -noprompt
