# seq_pwr: the sequencer's switched rail from the kit's devices (run by layout/cell_layout.sh).
# One strip of inverter columns (NMOS below, PMOS above, gates facing the channel between):
# thick-oxide part  en -> [inv i] -> enb -> [header] [rail pull-down] [delay inv, Cx over it] -> x -> [b1] -> [b2] -> xd
# thin-oxide part   xd, en -> [NAND] -> enq -> [four clamps] [en_seq driver]
# The header sits at the top of the strip under vdd_seq's wide strap, where the logic's rail
# joins; the 70x70 decoupling pair above it, thick-oxide MOS decoupling under the pair. Every
# device is drawn S G D from left to right.

if {[info exists env(CELL_GDS)]} {set out $env(CELL_GDS)} else {set out build/layout/seq_pwr_magic.gds}
drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- this cell's own helpers (um) ----
# TopVia1 from Metal5 to TopMetal1 (the MIM plates' metals), a square of s um
# (TopMetal1 encloses the cuts by 0.42, TV1.d)
proc topvia {x y {s 2.4}} {
    set h [expr {$s / 2.0}]
    set c [expr {$h - 0.45}]
    rect m5 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect m6 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect via5 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
# width and height of a device as placed (mirrored, h: source left, drain right)
proc dsize {def} {
    load devlib
    place $def probe 0 0 h
    set b [bbox probe]
    select cell probe
    delete
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}
# a tap strip: diffusion (psd, nsd, or the thick-oxide hvpsd, hvnsd) with its contact row
proc tap {sd sc x1 x2 y} {
    rect $sd [expr {$x1-0.07}] [expr {$y-0.22}] [expr {$x2+0.07}] [expr {$y+0.22}]
    rect $sc $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# ---- the kit's devices (sizes as the schematic) ----
set ndev 0
set mos {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0}
proc nmos {kind w l} {return [device $kind w $w l $l nf 1 {*}$::mos topc 1]}
proc pmos {kind w l} {return [device $kind w $w l $l nf 1 {*}$::mos botc 1]}
set d_hn1  [nmos sg13_hv_nmos 1 0.45]     ;# Mni, Mnd
set d_hp2  [pmos sg13_hv_pmos 2 0.45]     ;# Mpi
set d_hpd  [pmos sg13_hv_pmos 0.3 3]      ;# Mpd: the delay's weak pull-up
set d_hn05 [nmos sg13_hv_nmos 0.5 0.45]   ;# Mnb1, Mnb2, Mpdn
set d_hp1  [pmos sg13_hv_pmos 1 0.45]     ;# Mpb1, Mpb2
set d_n2   [nmos sg13_lv_nmos 2 0.13]     ;# Mna, Mnb, Mno
set d_p1   [pmos sg13_lv_pmos 1 0.13]     ;# Mpa, Mpb
set d_p05  [pmos sg13_lv_pmos 0.5 0.13]   ;# Mpo
set d_n05  [nmos sg13_lv_nmos 0.5 0.13]   ;# the four clamps
# header: w=10u m=4 as four 10 um fingers on one diffusion, gates joined below, drains
# (three columns) to vdd_seq above, sources (two columns) to vdd
set d_hdr  [device sg13_hv_pmos w 10 l 0.45 nf 4 {*}$mos botc 1]
# MIM: the procedure stops at 30 um; the kit's rule is 5625 um2 a device (MIM.g), 70x70 is 4900
set d_cd   [device cap_cmim w 70 l 70 wmax 75 lmax 75]
set d_cx   [device cap_cmim w 10 l 10]
# MOS decoupling under the MIM pair (Cdm): n_crow rows of n_ccol devices, each cdm_nf fingers of
# 10 x 8 um (thick oxide: no gate leakage while the rail is up)
set n_crow 5 ; set n_ccol 3 ; set cdm_nf 5
set d_cdm  [device sg13_hv_nmos w 10 l 8 nf $cdm_nf {*}$mos topc 1 conn_gates 1]

# ---- floorplan (um) ----
set y_vss 0.6                 ;# vss rail (Metal1 on a substrate tap)
set y_nt  4.4                 ;# NMOS tops (gate pads)
set y_t1  5.0                 ;# channel: stage-to-stage track (Metal2)
set y_t2  5.6                 ;# channel: the NAND's drain junction (Metal2)
set y_en  6.2                 ;# en along the strip (Metal3)
set y_pb  6.9                 ;# PMOS bottoms (gate pads)

load seq_pwr -silent
set y_p_top $y_pb
# an inverter column (or a lone NMOS, dp ""), gate at x, the gate strap (Metal1) across the
# channel; nsrc 0 leaves the NMOS source off the rail; join 0 leaves the drains apart.
# Drains leave on Metal2 through a jog to x_j, clear of the gate's vias; returns x_j.
proc column {name dn dp x {nsrc 1} {join 1}} {
    global y_nt y_pb y_vss y_p_top
    foreach {def pre} [list $dn n $dp p] {
        if {$def eq ""} continue
        lassign [dsize $def] w h
        load seq_pwr
        if {$pre eq "n"} {set y [expr {$y_nt - $h}]} else {set y $y_pb}
        set i [place $def $pre$name [expr {$x - $w/2.0}] $y h]
        set xd($pre) [ax $i D]
        set yg($pre) [ay $i G]
        set yd($pre) [ay $i D]
        set xs [ax $i S]
        if {$pre eq "n"} {
            if {$nsrc} {vw m1 $xs $yd(n) $y_vss 0.2}
        } else {
            set y_p_top [expr {max($y_p_top, $y + $h)}]
            lappend ::p_sources $xs $yd(p)
        }
    }
    set xj [expr {$xd(n) + 0.6}]
    if {$dp ne ""} {vw m1 $x $yg(n) $yg(p) 0.2} else {vw m1 $x $yg(n) $::y_t1 0.2}
    if {$join} {
        foreach pre [array names yd] {
            set yv($pre) [dvia $xd($pre) $yd($pre) $pre]
            hw m2 $yv($pre) $xd($pre) $xj 0.3
        }
        if {$dp ne ""} {vw m2 $xj $yv(n) $yv(p) 0.3}
    }
    return $xj
}
# a drain's via, 0.25 um from the diffusion's centre away from the gate pad; returns its y
proc dvia {x y pre} {
    if {$pre eq "n"} {set yv [expr {$y - 0.25}]} else {set yv [expr {$y + 0.25}]}
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yv
    via 1 $x $yv 0.32
    return $yv
}
# a gate's input: via onto the gate strap at track y
proc gate_in {x y} {via 1 $x $y 0.32}

# ================= thick-oxide part =================
set p_sources {}
set x 1.5
set x_vssv 0.4                                      ;# vss riser to the MIM plates (Metal3)
set x_g1 [expr {$x + 2.0}]
set xd1 [column i $d_hn1 $d_hp2 $x_g1]              ;# en -> enb
via 1 $x_g1 $y_en 0.32
via 2 $x_g1 $y_en 0.4
set x_en0 $x_g1
# header: gate pads joined on Metal1 below it, enb from the channel
set x_h [expr {$xd1 + 2.0}]
load seq_pwr
set h [place $d_hdr hdr $x_h $y_pb h]
set x_hg0 [ax $h G0]; set x_hg3 [ax $h G3]; set y_hg [ay $h G0]
hw m1 $y_hg $x_hg0 $x_hg3 0.16
vw m1 [ax $h G1] $y_hg $y_t1 0.2
gate_in [ax $h G1] $y_t1
# contact columns: D0 S1 D2 S3 D4, left to right after the mirror (S and D exchange)
set cols {}
foreach l {D0 S1 D2 S3} {lappend cols [ax $h $l]}
set step [expr {([lindex $cols 3] - [lindex $cols 0]) / 3.0}]
lappend cols [expr {[lindex $cols 3] + $step}]
set hb [bbox $h]
set y_hlo [expr {[ay $h D0] - 3.5}]                  ;# sources: vdd bar
set y_hhi [expr {[ay $h D0] + 3.5}]                  ;# drains: vdd_seq bar
set i 0
foreach c $cols {
    if {$i % 2 == 0} {set y_c $y_hhi} else {set y_c $y_hlo}
    for {set k -1} {$k <= 1} {incr k} {via 1 $c [expr {$y_c + 1.0 * $k}] 0.32}
    vw m2 $c [expr {$y_c - 1.0}] [expr {$y_c + 1.0}] 0.32
    incr i
}
hw m2 $y_hhi [lindex $cols 0] [lindex $cols 4] 2.4
hw m2 $y_hlo [lindex $cols 1] [lindex $cols 3] 0.6
set x_hr [lindex $hb 2]
set x_hl [lindex $hb 0]
# rail pull-down (Mpdn): a lone NMOS on enb, its drain up on Metal4 to the vdd_seq strap; it holds
# the rail at vss while en is low
set x_gP [expr {$x_hr + 2.0}]
column pdn $d_hn05 "" $x_gP 1 0
gate_in $x_gP $y_t1
set xdP [ax npdn D]
set ydP [dvia $xdP [ay npdn D] n]
via 2 $xdP $ydP 0.4
via 3 $xdP $ydP 0.4
# delay inverter (Cx over it), then the two buffers
set x_g3 [expr {$xdP + 2.5}]
set xd3 [column d $d_hn1 $d_hpd $x_g3]              ;# enb -> x
gate_in $x_g3 $y_t1
hw m2 $y_t1 $xd1 $x_g3 0.3                          ;# enb
set x_xisl [expr {$x_g3 + 8.0}]                      ;# x's landing from Cx's top plate
set x_g4 [expr {$x_xisl + 2.5}]
set xd4 [column b1 $d_hn05 $d_hp1 $x_g4]            ;# x -> xb
gate_in $x_g4 $y_t1
hw m2 $y_t1 $xd3 $x_g4 0.3                          ;# x
set x_g5 [expr {$xd4 + 1.6}]
set xd5 [column b2 $d_hn05 $d_hp1 $x_g5]            ;# xb -> xd
gate_in $x_g5 $y_t1
hw m2 $y_t1 $xd4 $x_g5 0.3                          ;# xb
set x_hv_end [expr {$xd5 + 1.0}]

# ================= thin-oxide part, clear of the thick-oxide marker =================
set x_lv0 [expr {$x_hv_end + 2.0}]
set x_gB [expr {$x_lv0 + 1.0}]
set xjB [column nb $d_n2 $d_p1 $x_gB 1 0]           ;# xd: the NMOS at vss, its drain sa
gate_in $x_gB $y_t1
hw m2 $y_t1 $xd5 $x_gB 0.3                          ;# xd
set x_gA [expr {$xjB + 0.9}]
set xdA [column na $d_n2 $d_p1 $x_gA 0 1]           ;# en: the NMOS from sa to enq
# series node sa: nb's drain to na's source, Metal1 in the NMOS row
hw m1 [ay nnb D] [ax nnb D] [ax nna S] 0.2
# enq: nb's PMOS drain joins na's drains in the channel
set xdpB [ax pnb D]; set ydpB [ay pnb D]
set ydpB [dvia $xdpB $ydpB p]
hw m2 $ydpB $xdpB $xjB 0.3
vw m2 $xjB $ydpB $y_t2 0.3
hw m2 $y_t2 $xjB $xdA 0.3
# en from the thick-oxide part
via 1 $x_gA $y_en 0.32
via 2 $x_gA $y_en 0.4
hw m3 $y_en $x_en0 $x_gA 0.3
# four clamps, their drains down to the bottom edge
set x_c [expr {$xdA + 1.3}]
set outs {os_fast rf_short slow_q rssi_valid}
set clamp_x {}
foreach o $outs {
    set xdc [column $o $d_n05 "" $x_c 1 0]
    gate_in $x_c $y_t1
    set xdn [ax n$o D]; set ydn [ay n$o D]
    set ydn [dvia $xdn $ydn n]
    vw m2 $xdn $ydn 0 0.3
    lappend clamp_x $xdn
    set x_c [expr {$xdc + 1.3}]
}
set x_go $x_c
set xdo [column o $d_n2 $d_p05 $x_go]               ;# enq -> en_seq
gate_in $x_go $y_t1
hw m2 $y_t1 $xdA $x_go 0.3                          ;# enq
vw m2 $xdo [ay no D] 0 0.3
set x_end [expr {$xdo + 1.5}]

# ---- rails, wells and taps ----
set y_vdd [expr {$y_p_top + 0.5}]
# PMOS sources up to vdd
foreach {xs ys} $p_sources {vw m1 $xs $ys $y_vdd 0.2}
# vss rail; vdd rail in two pieces around the header, joined on Metal2 across it
hw m1 $y_vss 0 $x_end 0.6
hw m1 $y_vdd 0 [expr {$x_hl - 0.4}] 0.6
hw m1 $y_vdd [expr {$x_hr + 0.4}] $x_end 0.6
via 1 [expr {$x_hl - 0.6}] $y_vdd 0.3
via 1 [expr {$x_hr + 0.6}] $y_vdd 0.3
hw m2 $y_vdd [expr {$x_hl - 0.6}] [expr {$x_hr + 0.6}] 0.4
vw m2 [lindex $cols 1] $y_hlo $y_vdd 0.3
vw m2 [lindex $cols 3] $y_hlo $y_vdd 0.3
tap hvpsd hvpsc 0.3 $x_hv_end $y_vss
tap psd psc $x_lv0 [expr {$x_end - 0.3}] $y_vss
# one n-well for every PMOS (all at vdd), enclosing the thick-oxide ties by 0.62 (NW.e1)
rect nwell 0 [expr {$y_pb - 0.4}] $x_end [expr {$y_vdd + 1.0}]
tap hvnsd hvnsc 1.0 [expr {$x_hl - 1.0}] $y_vdd
tap hvnsd hvnsc [expr {$x_hr + 1.0}] $x_hv_end $y_vdd
tap nsd nsc $x_lv0 [expr {$x_end - 1.0}] $y_vdd

# ---- vdd_seq: the header's drains up to a wide strap (Metal3 and Metal4) ----
set y_seq [expr {max($y_hhi, $y_vdd + 2.5)}]
set w_seq 3.0
set x_seq0 [expr {$x_vssv + 0.8}]   ;# clear of the vss riser
set x_seq1 [expr {2 * [lindex [dsize $d_cd] 0] + 1.0}]
load seq_pwr
rect m3 $x_seq0 [expr {$y_seq - $w_seq/2}] $x_seq1 [expr {$y_seq + $w_seq/2}]
rect m4 $x_seq0 [expr {$y_seq - $w_seq/2}] $x_seq1 [expr {$y_seq + $w_seq/2}]
foreach c [list [lindex $cols 0] [lindex $cols 2] [lindex $cols 4]] {
    foreach dy {-0.6 0.6} {via 2 $c [expr {$y_hhi + $dy}] 0.4; via 3 $c [expr {$y_hhi + $dy}] 0.4}
}
vw m4 $xdP $ydP $y_seq 0.4                          ;# the pull-down's drain

# ---- Cx (x to vss) over the delay column; its top plate to x through a Metal5 landing ----
set cxs [dsize $d_cx]
load seq_pwr
set x_cx [expr {$x_xisl - 2.2 - [lindex $cxs 0]}]
set cx [place $d_cx cx $x_cx 0]
set cxb [bbox $cx]
rect m6 [expr {[lindex $cxb 2] - 2.0}] [expr {$y_t1 - 1.2}] [expr {$x_xisl + 1.2}] [expr {$y_t1 + 1.2}]
topvia $x_xisl $y_t1
stack $x_xisl $y_t1 2 5
foreach dx {2.0 6.0} {stack [expr {$x_cx + $dx}] $y_vss 1 5}

# ---- decoupling pair above the strap: top plates vdd_seq, bottom plates vss ----
set cds [dsize $d_cd]
load seq_pwr
set y_cd [expr {$y_seq + $w_seq/2 + 0.8}]
set cd1 [place $d_cd cd1 0 $y_cd]
set cd2 [place $d_cd cd2 [expr {[lindex $cds 0] + 1.0}] $y_cd]
rect m5 [expr {[lindex $cds 0] - 0.2}] [expr {$y_cd + 10}] [expr {[lindex $cds 0] + 1.2}] [expr {$y_cd + 60}]
foreach c [list $cd1 $cd2] {
    set b [bbox $c]
    set xc [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    foreach dx {-20 0 20} {
        set xl [expr {$xc + $dx}]
        rect m6 [expr {$xl - 1.2}] [expr {$y_seq}] [expr {$xl + 1.2}] [expr {$y_cd + 4.0}]
        topvia $xl $y_seq
        via 4 $xl $y_seq 0.6
    }
}
# vss riser at the left edge: the rail up to the plates
vw m3 $x_vssv $y_vss [expr {$y_cd + 3.0}] 0.5
stack $x_vssv $y_vss 1 3
foreach dy {2.0 3.0} {stack $x_vssv [expr {$y_cd + $dy}] 3 5}

# ---- MOS decoupling under the plates: thick-oxide NMOS, gates vdd_seq, sources, drains and
# substrate vss; rows of three devices between substrate-tap strips. Each gate strap (Metal1,
# top) climbs to Metal3 spines down to the vdd_seq strap; each row's contact columns join on a
# Metal2 bar, and the bars and tap strips reach the vss riser at the left edge.
set x_a0 1.2                                        ;# the array's left end (the riser at 0.4)
set y_a0 [expr {$y_cd + 1.2}]                       ;# the first tap strip, 0.62 um clear of the n-well (NW.f1)
set g_a 0.6                                         ;# tap strip to device
load seq_pwr
lassign [dsize $d_cdm] w_m h_m
load seq_pwr
set x_a1 [expr {$x_a0 + $n_ccol * ($w_m + 1.0) - 1.0}]
set pitch_a [expr {0.44 + 2 * $g_a + $h_m}]
set spines {}
for {set r 0} {$r < $n_crow} {incr r} {
    set y_t [expr {$y_a0 + $r * $pitch_a}]
    tap hvpsd hvpsc $x_a0 $x_a1 $y_t
    hw m1 $y_t $x_vssv $x_a0 0.3
    stack $x_vssv $y_t 1 3
    for {set c 0} {$c < $n_ccol} {incr c} {
        set i [place $d_cdm cm${r}_$c [expr {$x_a0 + $c * ($w_m + 1.0)}] [expr {$y_t + 0.22 + $g_a}] h]
        set yg [ay $i G]
        set y_b [ay $i D0]
        # contact columns D0 S1 D2 ... onto the row's Metal2 bar
        set x0 [ax $i D0]
        set st [expr {[ax $i S1] - $x0}]
        for {set k 0} {$k <= $cdm_nf} {incr k} {via 1 [expr {$x0 + $k * $st}] $y_b 0.32}
        # the gate strap to the spines: over the first and last fingers
        foreach k [list 0 [expr {$cdm_nf - 1}]] {
            set xs [expr {$x0 + ($k + 0.5) * $st}]
            via 1 $xs $yg 0.3
            via 2 $xs $yg 0.4
            if {$r == 0} {lappend spines $xs}
        }
    }
    hw m2 $y_b $x_vssv $x_a1 0.6
    via 2 $x_vssv $y_b 0.5
}
set y_tl [expr {$y_a0 + $n_crow * $pitch_a}]
tap hvpsd hvpsc $x_a0 $x_a1 $y_tl
hw m1 $y_tl $x_vssv $x_a0 0.3
stack $x_vssv $y_tl 1 3
foreach xs $spines {vw m3 $xs $y_seq $yg 0.4}
vw m3 $x_vssv $y_vss $y_tl 0.5
puts "seq_pwr: MOS decoupling [expr {$n_crow * $n_ccol * $cdm_nf}] fingers, array top [format %.2f $y_tl] um"

set width [sn [expr {max($x_end, 2 * [lindex $cds 0] + 1.0)}]]
set height [sn [expr {$y_cd + [lindex $cds 1]}]]

# ---- ports, on metal in the top cell ----
proc port_label {name layer x y} {
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    label $name c $layer
    select area label
    port make
    select clear
}
port_label vss m1 0.3 $y_vss
port_label vdd m1 0.3 $y_vdd
port_label en m3 [expr {$x_en0 + 0.5}] $y_en
port_label vdd_seq m4 [expr {$x_seq0 + 0.5}] $y_seq
port_label en_seq m2 $xdo 0.2
foreach o $outs xc $clamp_x {port_label $o m2 $xc 0.2}
puts "seq_pwr: [format %.2f $width] x [format %.2f $height] um"
select top cell
gds write $out
quit -noprompt
