# os_loop: the offset loop's RC low-pass, aux pair, DC returns and speed-up switches from the
# kit's devices (run by layout/cell_layout.sh os_loop).
#
# Left, the two R strings, folded: each 0.5 x 400 um segment is two straight 0.5 x 200 um rppd
# bars in series (the same length and width, so the same resistance), 64 bars interleaved bar
# by bar p1a n1a p1b n1b p2a n2a .. p16b n16b between two dummy bars, in one guard ring, so
# both strings see the same gradient and substrate. sp and sn enter at the top; links
# alternate ends, so every segment boundary (ap1 an1 .. ap15 an15; the speed-up switches tap
# ap1 and an1) is a top link, fp and fn leave at the top too, and the joints inside a segment
# are bottom links; p on Metal2 and n on Metal3 at the top, the other way round at the
# bottom, so both strings carry the same wiring. Right, the four 75 x 75 um MIM units as one
# 2x2 array, top plates (fp) joined by a TopMetal1 bar and bottom plates (fn) by Metal5 at the
# array's centre, both leaving at its left edge 3 um either side of the centre line. Between
# them, four Metal4 risers (fp fn vss vdd). Above the array the aux pair, common-centroid A BB A
# between dummies, with its tails (fingers A B B A A B) below and the DC returns (the same
# pattern) above; above the returns, beside the strings' top, the os_fast inverter and the
# speed-up switches, whose drains reach ap1 and an1 by Metal4 straps over the strings' top;
# sp, sn and os_fast at the top edge.
# Bars of half the length halve the cell's height: the strings now stand about as tall as the
# array with the rows and switches above it (197 x 417 um drawn with 400 um bars).

# ---- device sizes (as xschem/os_loop.sch) ----
set r_w 0.5 ; set r_l 400 ; set r_n 16     ;# R strings: r_n segments a side
set r_f 2                                   ;# each segment drawn as r_f bars in series
set rd_l 30.8                               ;# source degeneration Rd
set c_w 75                                  ;# MIM unit, 2 x 2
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

# ---- the kit's devices ----
set ndev 0
set nprobe 0
# guard rings 0.1 um further out than the kit's default, for pSD.i and pSD.j (0.3 um to a gate)
set mos {guard 1 viasrc 100 viadrn 100 viagate 100 diff_gate_space 0.17}
set r_nb [expr {$r_f * $r_n}]               ;# bars a string
set d_rs   [device rppd w $r_w l [expr {$r_l / $r_f}] nx [expr {2 * $r_nb + 2}] bar 0 guard 1 vias 0]
set d_rd   [device rppd w $r_w l $rd_l nx 1 bar 0 guard 1 vias 0]
# the kit's Magic procedure cuts a cap_cmim to 30 um a side unless wmax and lmax say more
set d_cap  [device cap_cmim w $c_w l $c_w nx 2 ny 2 wmax $c_w lmax $c_w]
set d_pa   [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 0 botc 1 {*}$mos]
set d_pb   [device sg13_lv_nmos w $pair_w l $pair_l nf 2 topc 0 botc 1 {*}$mos]
set d_pdum [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 0 botc 1 {*}$mos viasrc 0 viadrn 0 viagate 0]
set d_tail [device sg13_lv_nmos w 1 l $tail_l nf 6 topc 0 botc 1 {*}$mos viasrc 0]
set d_ret  [device sg13_lv_pmos w 1 l $ret_l nf 6 topc 1 botc 0 {*}$mos viasrc 0]
set d_pd   [device sg13_lv_pmos w 0.5 l 0.5 nf 1 topc 0 botc 1 {*}$mos viasrc 0]
set d_sw   [device sg13_lv_pmos w 1 l 0.5 nf 1 topc 0 botc 1 {*}$mos]
set d_ip   [device sg13_lv_pmos w 1 l 0.5 nf 1 topc 1 botc 0 {*}$mos viasrc 0]
set d_in   [device sg13_lv_nmos w 0.5 l 0.5 nf 1 topc 1 botc 0 {*}$mos viasrc 0]

load os_loop -silent

# ================= R strings =================
set y_r0 5.0
set rs [place $d_rs rs 0 $y_r0]
set rb [bbox rs]
set x_r1 [lindex $rb 2]
set y_rt [lindex $rb 3]
set yt [ay rs R1_1] ;# top terminals
set yb [ay rs R2_1] ;# bottom terminals
proc xs {i} {return [ax rs R1_$i]}
# bar i: 0 and 2 r_nb + 1 dummies; a string's bar j (1 .. r_nb): p at 2j-1, n at 2j.
# Bar j enters at the top when j is odd; link j joins bars j and j+1, at the bottom for odd j
# and at the top for even j, so segment k is bars 2k-1 and 2k and its end (ap_k, an_k; fp,
# fn for k = r_n) is top link 2k
if {$r_f != 2} {error "the links below are for segments of two bars"}
set y_lt [expr {$y_rt + 1.0}]  ;# top links
set y_lb [expr {$y_r0 - 1.0}]  ;# bottom links
# a link on Metal m from the terminals of bars i and j at y_term to a track at y_link
proc rlink {i j y_term y_link m} {
    foreach k [list $i $j] {
        stack [xs $k] $y_term 1 $m
        vw m$m [xs $k] $y_term $y_link
    }
    hw m$m $y_link [xs $i] [xs $j]
}
for {set j 1} {$j < $r_nb} {incr j} {
    set p [expr {2 * $j - 1}]
    set n [expr {2 * $j}]
    if {$j % 2} {
        rlink $p [expr {$p + 2}] $yb $y_lb 3
        rlink $n [expr {$n + 2}] $yb $y_lb 2
    } else {
        rlink $p [expr {$p + 2}] $yt $y_lt 2
        rlink $n [expr {$n + 2}] $yt $y_lt 3
    }
}
# dummy bars: both ends on the ring (vss)
foreach i [list 0 [expr {2 * $r_nb + 1}]] {
    to_ring [xs $i] $yt [ring rs t]
    to_ring [xs $i] $yb [ring rs b]
}
# sp, sn: Metal2 up to the cell's top edge, under the ap1 / an1 straps
set y_an [expr {$y_rt + 4.0}]   ;# an1, ap1 straps (Metal4)
set y_ap [expr {$y_rt + 5.0}]
set y_port [expr {$y_rt + 5.5}]
foreach {i name} {1 sp 2 sn} {
    via 1 [xs $i] $yt
    vw m2 [xs $i] $yt $y_port
    port_label $name m2 [xs $i] $y_port
}
# fp, fn ends: out over the top links to the risers
set i_fp [expr {2 * $r_nb - 1}]
set i_fn [expr {2 * $r_nb}]
set x_fp [expr {$x_r1 + 1.5}]
set x_fn [expr {$x_r1 + 2.5}]
set x_vss [expr {$x_r1 + 3.5}]
set x_vdd [expr {$x_r1 + 4.5}]
set y_e1 [expr {$y_rt + 2.0}]
set y_e2 [expr {$y_rt + 3.0}]
stack [xs $i_fp] $yt 1 3
vw m3 [xs $i_fp] $yt $y_e1
hw m3 $y_e1 [xs $i_fp] $x_fp
via 3 $x_fp $y_e1
via 1 [xs $i_fn] $yt
vw m2 [xs $i_fn] $yt $y_e2
via 2 [xs $i_fn] $y_e2
hw m3 $y_e2 [xs $i_fn] $x_fn
via 3 $x_fn $y_e2
# ring to the vss riser
set y_rtie [expr {$y_r0 + 100}]
hw m1 $y_rtie [ring rs r] $x_vss
stack $x_vss $y_rtie 1 4

# ================= MIM array =================
set x_m0 [expr {$x_r1 + 9.5}]
# the array's own box is one unit's (FIXED_BBOX): place it, then move it by its first unit's centre
place $d_cap cap0 $x_m0 $y_r0
set dx [expr {$x_m0 + $c_w / 2.0 + 0.6 - [ax cap0 C1_0]}]
set dy [expr {$y_r0 + $c_w / 2.0 + 0.6 - [ay cap0 C1_0]}]
select clear
select cell cap0
delete
select clear
place $d_cap cap [expr {$x_m0 + $dx}] [expr {$y_r0 + $dy}]
set x_mc [expr {([ax cap C1_0] + [ax cap C1_1]) / 2.0}]
set y_mc [expr {[ay cap C1_0] + ([ax cap C1_1] - [ax cap C1_0]) / 2.0}]
set half [expr {$c_w / 2.0 + 0.6}]     ;# a bottom plate's half width
set pitch [expr {[ax cap C1_1] - [ax cap C1_0]}]
set xl [expr {$x_mc - $pitch / 2.0 - $half}] ;# left edge of the bottom plates
# bottom plates (fn): Metal5 across the middle gap, full height
rect m5 [expr {$x_mc - 0.5}] [expr {$y_mc - $pitch / 2.0 - $half + 0.3}] [expr {$x_mc + 0.5}] [expr {$y_mc + $pitch / 2.0 + $half - 0.3}]
# top plates (fp): a TopMetal1 bar 3 um under the centre line, out past the left edge
set y_cf [expr {$y_mc - 3.0}]
set y_cn [expr {$y_mc + 3.0}]
set x_cx [expr {$xl - 2.5}]
rect m6 [expr {$x_cx - 0.85}] [expr {$y_cf - 0.82}] [expr {$x_mc + $pitch / 2.0}] [expr {$y_cf + 0.82}]
rect m5 [expr {$x_cx - 0.5}] [expr {$y_cf - 0.5}] [expr {$x_cx + 0.5}] [expr {$y_cf + 0.5}]
rect via5 [expr {$x_cx - 0.31}] [expr {$y_cf - 0.31}] [expr {$x_cx + 0.31}] [expr {$y_cf + 0.31}]
# bottom plate out 3 um over the centre line
rect m5 [expr {$x_cx - 0.5}] [expr {$y_cn - 0.5}] [expr {$xl + 1.0}] [expr {$y_cn + 0.5}]
foreach {y x} [list $y_cf $x_fp $y_cn $x_fn] {
    stack $x_cx $y 3 5
    hw m3 $y $x_cx $x
    via 3 $x $y
}

# ================= aux pair, tails, returns, power-down =================
set xc $x_mc
set y_tl [expr {$y_mc + $pitch / 2.0 + $half + 4.5}]  ;# tails row
set y_t0 [expr {$y_tl - 2.2}]            ;# vss track
set y_a1 [expr {$y_tl + 2.0}]            ;# sa1, sa2 under Rd
set y_a2 [expr {$y_tl + 2.8}]
set y_rd [expr {$y_tl + 5.6}]            ;# Rd, across
set y_en [expr {$y_rd + 2.3}]
set y_gn [expr {$y_rd + 3.1}]            ;# fn, fp: the pair's gates
set y_gp [expr {$y_rd + 3.9}]
set y_pr [expr {$y_rd + 7.9}]            ;# pair row
set y_b1 [expr {$y_pr + 4.4}]            ;# sa1, sa2 over the pair
set y_b2 [expr {$y_pr + 5.2}]
set y_dp [expr {$y_pr + 6.0}]
set y_dn [expr {$y_pr + 6.8}]
set y_mr [expr {$y_pr + 9.3}]            ;# returns row
set y_vd [expr {$y_mr + 2.2}]            ;# vdd track
set x_pt [expr {$xc + 30}]               ;# port labels on the right

# tails: fingers A B B A A B (columns 0 4 -> sa1, 2 6 -> sa2; 1 3 5 -> vss)
put $d_tail tl $xc $y_tl
set y_g [ay tl G0]
for {set f 0} {$f < 6} {incr f} {via 2 [ax tl G$f] $y_g}
hw m3 $y_g [ax tl G0] $x_pt
port_label vbn m3 $x_pt $y_g
foreach {c y} [list 0 $y_a1 2 $y_a2 4 $y_a1 6 $y_a2] {drop [col tl $c] [ay tl D0] $y}
foreach c {1 3 5} {to_ring [col tl $c] [ay tl D0] [ring tl t]}
foreach dx {-21 21} {tie [expr {$xc + $dx}] [ring tl b] $y_t0 3}
hw m3 $y_t0 $x_vss [expr {$xc + 21}]
via 3 $x_vss $y_t0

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
vw m1 $xc [ring tl t] [ring rd b] 0.3

# pair row: dummy, A, B B, A, dummy
set units [list pdl $d_pdum pa1 $d_pa pb $d_pb pa2 $d_pa pdr $d_pdum]
set w_a 3.32 ; set w_b 4.70   ;# the kit's cells, checked below
set xs_u [list [expr {$xc - $w_b/2 - $w_a*1.5}] [expr {$xc - $w_b/2 - $w_a/2}] $xc \
              [expr {$xc + $w_b/2 + $w_a/2}] [expr {$xc + $w_b/2 + $w_a*1.5}]]
foreach {name def} $units x $xs_u {put $def $name $x $y_pr}
# check the widths assumed above
foreach {name w} [list pa1 $w_a pb $w_b] {
    set b [bbox $name]
    if {abs([lindex $b 2] - [lindex $b 0] - $w) > 0.01} {error "pair unit $name is not $w um wide"}
}
# drains up to dp / dn, sources up to sa1 / sa2, gates down to fp / fn
drop [ax pa1 D] [ay pa1 D] $y_dp
drop [ax pa2 D] [ay pa2 D] $y_dp
drop [ax pa1 S] [ay pa1 S] $y_b1
drop [ax pa2 S] [ay pa2 S] $y_b1
drop [col pb 1] [ay pb D0] $y_dn
drop [col pb 0] [ay pb D0] $y_b2
drop [col pb 2] [ay pb D0] $y_b2
foreach {u g y} [list pa1 G $y_gp pa2 G $y_gp pb G0 $y_gn pb G1 $y_gn] {drop [ax $u $g] [ay $u $g] $y}
# dummies: all on their ring
foreach u {pdl pdr} {
    foreach t {D S} {to_ring [ax $u $t] [ay $u $t] [ring $u t]}
    to_ring [ax $u G] [ay $u G] [ring rd t] 0.3
}
# the rings joined along their tops, and down onto Rd's ring under the dummies
set y_prt [ring pa1 t]
rect m1 [ring pdl l] [expr {$y_prt - 0.08}] [ring pdr r] [expr {$y_prt + 0.08}]

# power-down switches beside the pair: drain up to sa, source on the ring, gate down to en
foreach {u dx y} [list pd1 -24 $y_b1 pd2 24 $y_b2] {
    put $d_pd $u [expr {$xc + $dx}] $y_pr
    drop [ax $u D] [ay $u D] $y
    to_ring [ax $u S] [ay $u S] [ring $u t]
    drop [ax $u G] [ay $u G] $y_en
    set x_t [expr {[ax $u S] + 0.46}]
    tie $x_t [ring $u t] [expr {[ring $u t] + 0.6}] 2
    vw m2 $x_t [expr {[ring $u t] + 0.6}] $y_vd 0.3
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
hw m3 $y_en [ax pd1 G] $x_pt
port_label en m3 $x_pt $y_en
# fp, fn from the risers to the gates
hw m3 $y_gp $x_fp [ax pa2 G]
via 3 $x_fp $y_gp
hw m3 $y_gn $x_fn [ax pb G1]
via 3 $x_fn $y_gn

# DC returns: fingers A B B A A B (columns 0 4 -> dp, 2 6 -> dn; 1 3 5 -> vdd)
put $d_ret mr $xc $y_mr
set y_g [ay mr G0]
for {set f 0} {$f < 6} {incr f} {via 2 [ax mr G$f] $y_g}
hw m3 $y_g [ax mr G0] $x_pt
port_label vbp m3 $x_pt $y_g
foreach {c y} [list 0 $y_dp 2 $y_dn 4 $y_dp 6 $y_dn] {drop [col mr $c] [ay mr D0] $y}
foreach c {1 3 5} {to_ring [col mr $c] [ay mr D0] [ring mr b]}
tie $xc [ring mr t] $y_vd 3
hw m3 $y_dp [col mr 0] $x_pt
hw m3 $y_dn [col mr 0] $x_pt
port_label dp m3 $x_pt $y_dp
port_label dn m3 $x_pt $y_dn
hw m3 $y_vd $x_vdd [expr {[ax pd2 S] + 0.46}]
via 3 $x_vdd $y_vd

# ================= speed-up switches and the os_fast inverter =================
# above the returns' vdd track, right of the risers: min mip msp msn
set y_sw [expr {$y_vd + 5.0}]
set y_ob [expr {$y_sw - 2.2}]   ;# osb
set y_sv [expr {$y_sw - 3.0}]   ;# vdd
set y_sf [expr {$y_sw + 2.0}]   ;# fp, fn to the switches' sources
set y_sn [expr {$y_sw + 2.8}]
set y_of [expr {$y_sw + 3.6}]   ;# os_fast
set x_sw [expr {$x_vdd + 5.0}]
put $d_in min $x_sw $y_sw
put $d_ip mip [expr {$x_sw + 4}] $y_sw
put $d_sw msp [expr {$x_sw + 9}] $y_sw
put $d_sw msn [expr {$x_sw + 13}] $y_sw
# inverter: gates up to os_fast, drains down to osb, sources on the rings
foreach u {min mip} {
    drop [ax $u G] [ay $u G] $y_of
    drop [ax $u D] [ay $u D] $y_ob
    to_ring [ax $u S] [ay $u S] [ring $u b]
}
# os_fast: Metal3 past the switches, then up to the cell's top edge
set x_of [expr {[ax msn D] + 2.0}]
hw m3 $y_of [ax min G] $x_of
vw m3 $x_of $y_of $y_port
port_label os_fast m3 $x_of $y_port
# min's ring across onto the strings' ring (vss), under the risers; mip's ring to vdd
rect m1 [expr {[ring rs r] - 0.08}] [expr {$y_sw - 0.15}] [expr {[ring min l] + 0.08}] [expr {$y_sw + 0.15}]
tie [ax mip G] [ring mip b] $y_sv 3
# switches: gates down to osb, sources up to fp / fn, drains up to ap1 / an1
foreach u {msp msn} {
    drop [ax $u G] [ay $u G] $y_ob
    tie [ax $u G] [ring $u b] $y_sv 3
}
hw m3 $y_ob [ax min D] [ax msn G]
hw m3 $y_sv $x_vdd [ax msn G]
via 3 $x_vdd $y_sv
drop [ax msp S] [ay msp S] $y_sf
hw m3 $y_sf [ax msp S] $x_fp
via 3 $x_fp $y_sf
drop [ax msn S] [ay msn S] $y_sn
hw m3 $y_sn [ax msn S] $x_fn
via 3 $x_fn $y_sn
# ap1 at the free end of p's first top link (bar i = 3, Metal2), an1 at n's (i = 6, Metal3);
# Metal4 straps over the strings' top and the risers' ends, then Metal2 down to the drains
set i_ap 3 ; set i_an 6
stack [xs $i_ap] $y_lt 2 4
vw m4 [xs $i_ap] $y_lt $y_ap
hw m4 $y_ap [xs $i_ap] [ax msp D]
vw m2 [ax msp D] [ay msp D] $y_ap 0.2
stack [ax msp D] $y_ap 2 4
via 3 [xs $i_an] $y_lt
vw m4 [xs $i_an] $y_lt $y_an
hw m4 $y_an [xs $i_an] [ax msn D]
vw m2 [ax msn D] [ay msn D] $y_an 0.2
stack [ax msn D] $y_an 2 4

# ================= risers (Metal4) =================
vw m4 $x_fp $y_cf $y_e1 0.4
vw m4 $x_fn $y_cn $y_e2 0.4
vw m4 $x_vss $y_rtie $y_t0 0.4
vw m4 $x_vdd $y_vd $y_sv 0.4
port_label vss m4 $x_vss $y_rtie
port_label vdd m4 $x_vdd [expr {$y_sv - 1.0}]

select top cell
set b [box values]
puts "os_loop: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $out
quit -noprompt
