# rssi_iv: the RSSI current-to-voltage stage from the kit's devices (run by layout/cell_layout.sh
# rssi_iv). One band of MOS as in lim_det: a PMOS row over an NMOS row with one routing channel
# between them (PMOS terminals come down on Metal1, NMOS terminals come up on Metal3, each net
# one Metal2 track), gate lines outside the rows, each tied to its channel track in a link column
# (the PMOS gate lines at the cell's left edge, the NMOS ones left of the NMOS row). Below the
# channel, left of the NMOS links, the three rppd resistors; above the band, the MIM capacitors
# in one row ending at the right edge (C_iv, C_slow's five units, C_f, C_c), their plates
# brought down into the channel on Metal4.
# Matching: the isum mirror XMs1/XMs2 as one diffusion of 96 fingers whose drains alternate
# isum, niv, isum .. isum (interdigitated, 48 fingers each), between dummies; the pedestal PMOS
# 1:6 as seven 6u/6u units D B B B A B B B D; the pedestal NMOS 1:1 as one diffusion A B B A
# (two 4 um fingers each) between dummies; R_f, R_iv and Rs each folded into equal segments
# between dummy segments; C_slow's switch (XMsn, XMsp, XMsd) in the band under the edge of
# C_slow's last unit, where its top plate comes down.

# ---- device sizes (as xschem/rssi_iv.sch) ----
# the resistors: n equal series segments of seg um each (w=0.5u); their sum is checked against
# the schematic's length below, so that a change of length is one line here
# (R_f in 10 and Rs in 2 long segments: the strings, under the long mirror row, stay about as
# low as the NMOS row's side of the band and add 0.65 um to its height)
set rf_n  10 ; set rf_seg  194.6   ;# R_f, 1946 um
set riv_n 4  ; set riv_seg 26.7    ;# R_iv, 106.8 um
set rs_n  2  ; set rs_seg  90      ;# Rs, 180 um
# C_slow as cs_n equal MIM units (MIM.g: at most 5625 um2 a device); the others one unit each
set cs_n 5 ; set cs_w 69.41 ; set cs_l 36.5   ;# as tall as C_iv: one row of plates
set ms_nf 96 ; set ms_w 4 ; set ms_l 4   ;# XMs1 + XMs2: 96 fingers of 4 um x 4 um on one diffusion

# ---- floorplan (um) ----
set pitch 0.8     ;# Metal2 track pitch (lines and channel)
set gap   0.9     ;# between devices in a row
set x_link 0.6    ;# first PMOS gate-line link (Metal3)
# PMOS gate lines (bottom to top; vdd last, on the n-well tie strip), channel tracks (bottom
# to top: the logic lines apart from the filter's nodes, and vss between niv and vfil, whose
# coupling would bypass R_f), NMOS gate lines (top to bottom; vss last, on the substrate tie strip)
set top_nets  {rf_short slow_q sqbn en fa rfbn vbp iped isum vdd}
set chan_nets {slow_q rf_short sqb sqbn rfb rfbn ped fx frs fa fbs flr cs vfil vss niv iped isum vdd}
set bot_nets  {ped vbn flr fx pd sqbn sqb rfb rfbn slow_q rf_short vss}
set top_links {isum iped vdd rfbn fa sqbn slow_q rf_short}
set bot_links {ped vss flr fx sqbn sqb rfb rfbn slow_q rf_short}

if {[info exists env(CELL_GDS)]} {set out $env(CELL_GDS)} else {set out build/layout/rssi_iv_magic.gds}
drc off
snap internal
random seed 1   ;# the kit's device cells get the same names each run

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- the schematic's sizes, read from its netlist ----
set fh [open build/xschem/rssi_iv.spice]
set netlist [read $fh]
close $fh
proc sch {dev key} {
    if {![regexp -line -nocase "^$dev \[^\\n\]* $key=(\[0-9.\]+)u" $::netlist -> v]} {error "rssi_iv: no $key of $dev in the netlist"}
    return $v
}
foreach {dev n seg} [list XRf $rf_n $rf_seg XRiv $riv_n $riv_seg XRs $rs_n $rs_seg] {
    if {abs($n * $seg - [sch $dev l]) > 1e-6} {error "rssi_iv: $dev is $n x $seg um, the schematic's l is [sch $dev l] um"}
    if {$n % 2 || abs([sch $dev w] - 0.5) > 1e-6} {error "rssi_iv: $dev needs an even count (both ends on one side) and w=0.5u"}
}
foreach dev {XMs1 XMs2} {
    if {abs($ms_nf / 2 * $ms_w - [sch $dev w]) > 1e-6 || abs($ms_l - [sch $dev l]) > 1e-6} {
        error "rssi_iv: $dev is [expr {$ms_nf / 2}] x $ms_w/$ms_l um here, not the schematic's w=[sch $dev w]u l=[sch $dev l]u"
    }
}
if {abs($cs_n * $cs_w * $cs_l / ([sch XCs w] * [sch XCs l]) - 1) > 1e-3 || $cs_w * $cs_l > 5625} {
    error "rssi_iv: C_slow's units do not make the schematic's area"
}

# ---- the kit's devices: PMOS with the gate contact on top, NMOS with it below ----
set ndev 0
proc mos {kind w l nf} {
    if {$kind eq "p"} {set t 1} else {set t 0}
    return [device sg13_lv_${kind}mos w $w l $l nf $nf topc $t botc [expr {1 - $t}] \
            viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1]
}
set d_ms  [mos p $ms_w $ms_l $ms_nf]   ;# XMs1, XMs2
set d_msx [mos p $ms_w $ms_l 1]        ;# their dummies
set d_ped [mos p 6 6 1]        ;# XMp1, XMp2's six, the dummies
set d_p12 [mos p 1 2 1]        ;# XMio
set d_pib [mos p 1 2 4]        ;# XMIb: w=4u ng=4
set d_p22 [mos p 2 2 1]        ;# XMpa, XMpb
set d_p82 [mos p 8 2 1]        ;# XMsp
set d_p45 [mos p 4 0.5 1]      ;# XMrp2
set d_p15 [mos p 1 0.5 1]      ;# XMSb
set d_p05 [mos p 0.5 0.5 1]    ;# XMPs, XMPp, XMPu
set d_pi  [mos p 1 0.13 1]     ;# the inverters' PMOS
set d_mn  [mos n 4 8 4]        ;# XMn1, XMn2: D0 D4 ped, D2 niv
set d_mnx [mos n 4 8 1]        ;# their dummies
set d_n18 [mos n 1 8 1]        ;# XMsk
set d_n21 [mos n 2 1 1]        ;# XMrp
set d_n22 [mos n 2 2 1]        ;# XMsn
set d_nsh $d_n22                ;# XMsh: the same device as XMsn (the kit's procedure draws a size once)
set d_nsd [mos n 0.5 10 1]     ;# XMsd
set d_n25 [mos n 2 0.5 1]      ;# XMrn
set d_n15 [mos n 1 0.5 1]      ;# XMNf
set d_n05 [mos n 0.5 0.5 1]    ;# XMNp
set d_n51 [mos n 0.5 1 1]      ;# XMNx
set d_ni  [mos n 0.5 0.13 1]   ;# the inverters' NMOS
# resistors with a dummy segment at each end, in one guard ring each (bar 0: no bar contacts)
set d_rf  [device rppd w 0.5 l $rf_seg  nx [expr {$rf_n + 2}]  bar 0 guard 1 vias 0]
set d_riv [device rppd w 0.5 l $riv_seg nx [expr {$riv_n + 2}] bar 0 guard 1 vias 0]
set d_rs  [device rppd w 0.5 l $rs_seg  nx [expr {$rs_n + 2}]  bar 0 guard 1 vias 0]
# MIM units (the kit's Magic procedure stops at 30 um unless wmax and lmax say more)
set d_cs  [device cap_cmim w $cs_w l $cs_l wmax 75 lmax 75]
set d_civ [device cap_cmim w [sch XCiv w] l [sch XCiv l] wmax 75 lmax 75]
set d_cf  [device cap_cmim w [sch XCf w] l [sch XCf l] wmax 75 lmax 75]
set d_cc  [device cap_cmim w [sch XCc w] l [sch XCc l] wmax 75 lmax 75]

# each device measured once in devlib: width, height, and the contact row's height above its
# bottom (rotated resistors as placed)
load devlib
set k 0
foreach def [list $d_ms $d_msx $d_ped $d_p12 $d_pib $d_p22 $d_p82 $d_p45 $d_p15 $d_p05 $d_pi \
                  $d_mn $d_mnx $d_n18 $d_n21 $d_nsh $d_n22 $d_nsd $d_n25 $d_n15 $d_n05 $d_n51 $d_ni \
                  $d_rf $d_riv $d_rs $d_cs $d_civ $d_cf $d_cc] {
    set rot [expr {$def in [list $d_rf $d_riv $d_rs] ? 90 : 0}]
    set i [place $def probe$k [expr {400 * [incr k]}] 400 $rot]
    set b [bbox $i]
    set dev_w($def) [expr {[lindex $b 2] - [lindex $b 0]}]
    set dev_h($def) [expr {[lindex $b 3] - [lindex $b 1]}]
    if {$def in [list $d_ms $d_pib $d_mn]} {set dev_c($def) [expr {[ay $i D0] - [lindex $b 1]}]} \
    elseif {[string match sg13_* $def]} {set dev_c($def) [expr {[ay $i D] - [lindex $b 1]}]}
}

# ---- drawing state ----
# every net's points on its Metal2 line (line: p top, chan, n bottom), drawn at the end
proc touch {line net x} {lappend ::pts($line,$net) $x}
# Metal3 in the channel: {x y1 y2} of every vertical, checked before a Metal4 drop lands there
set m3 {}
proc m3_use {x y1 y2} {lappend ::m3 [list $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]}
proc m3_free {x y1 y2} {
    foreach s $::m3 {
        lassign $s xs a b
        if {abs($x - $xs) < 0.8 && $y2 > $a - 0.6 && $y1 < $b + 0.6} {return 0}
    }
    return 1
}
# Metal4 drops, {x y1 y2}, kept 1.2 um apart
set m4 {}
proc m4_free {x y1 y2} {
    foreach s $::m4 {
        lassign $s xs a b
        if {abs($x - $xs) < 1.2 && $y2 > $a - 0.6 && $y1 < $b + 0.6} {return 0}
    }
    return 1
}
# a via from Metal1 to Metal3 with pads that fit a 0.51 um contact pitch: Metal2 elongated for
# its minimum area
proc nstack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# a point at (x, y) up on Metal3 to its channel track (a resistor's end, a ring)
proc rise {net x y} {
    set yt [dict get $::y_chan $net]
    stack $x $y 1 3
    vw m3 $x $y $yt
    via 2 $x $yt
    m3_use $x $y $yt
    touch chan $net $x
}
# a point at (x, y) on Metal4 down to its channel track, landing at the nearest free x (a
# short Metal4 jog at y_jog); returns the landing x
proc drop {net x y} {
    global y_chan y_jog
    set yt [dict get $y_chan $net]
    set xl ""
    for {set k 0} {$k < 60} {incr k} {
        foreach s {1 -1} {
            set xt [expr {$x + $s * $k * 0.4}]
            if {$xl eq "" && [m3_free $xt $yt $yt] && [m4_free $xt $yt $y_jog]} {set xl $xt}
        }
    }
    if {$xl eq ""} {error "rssi_iv: no landing for $net near x = $x"}
    if {![m4_free $x $y_jog $y]} {error "rssi_iv: the $net drop at x = $x crosses another"}
    foreach s $::m4 {
        lassign $s xs a b
        if {$xs > min($x, $xl) - 1.2 && $xs < max($x, $xl) + 1.2 && $y_jog > $a - 0.6 && $y_jog < $b + 0.6} {
            error "rssi_iv: the $net drop's jog at x = $x crosses another drop"
        }
    }
    vw m4 $x $y $y_jog 0.4
    hw m4 $y_jog $x $xl 0.4
    vw m4 $xl $y_jog $yt 0.4
    via 3 $xl $yt 0.4
    via 2 $xl $yt 0.4
    m3_use $xl $yt $yt
    lappend ::m4 [list $x [expr {min($y_jog,$y)}] [expr {max($y_jog,$y)}]] [list $xl $yt $y_jog]
    touch chan $net $xl
    return $xl
}

# the contact columns of a placed device, left to right
proc columns {i nf} {
    if {$nf == 1} {return [list [ax $i D] [ax $i S]]}
    set x0 [ax $i D0]
    set step [expr {[ax $i S1] - $x0}]
    set xs {}
    for {set c 0} {$c <= $nf} {incr c} {lappend xs [expr {$x0 + $c * $step}]}
    return $xs
}
# a row of devices {name def nets gate}, nets the contact columns' left to right; the contact
# row at y_c. PMOS terminals go down on Metal1 to their tracks; NMOS terminals go up on Metal1
# to a via stack (staggered on alternate columns) and on Metal3 to their tracks. Gates go to
# their gate lines on Metal1.
proc row {kind x y_c devs} {
    global dev_w dev_c y_chan y_gate gap
    foreach d $devs {
        lassign $d name def nets gn
        set i [place $def $name $x [expr {$y_c - $dev_c($def)}]]
        set c 0
        foreach xc [columns $i [expr {[llength $nets] - 1}]] net $nets {
            set yt [dict get $y_chan $net]
            if {$kind eq "p"} {
                vw m1 $xc $y_c $yt
                via 1 $xc $yt
            } else {
                set ys [expr {$y_c + ($c % 2 ? 1.7 : 0.9)}]
                vw m1 $xc $y_c $ys 0.2
                nstack $xc $ys
                vw m3 $xc $ys $yt 0.2
                via 2 $xc $yt
                m3_use $xc $ys $yt
            }
            touch chan $net $xc
            incr c
        }
        # the gate: Metal1 from the pad's centre (no further: the kit's pad is 0.21 um from
        # the contact columns) to its line
        set xg [ax $i G]
        set yg [dict get $y_gate($kind) $gn]
        rect m1 [expr {$xg - 0.15}] [ay $i G] [expr {$xg + 0.15}] [expr {$yg + ($kind eq "p" ? 0.15 : -0.15)}]
        via 1 $xg $yg
        touch $kind $gn $xg
        set x [expr {$x + $dev_w($def) + $gap}]
    }
    return [expr {$x - $gap}]
}
proc row_width {devs} {
    set w [expr {-$::gap}]
    foreach d $devs {set w [expr {$w + $::dev_w([lindex $d 1]) + $::gap}]}
    return $w
}

# ---- the rows' contents ----
set ms_nets {}
for {set c 0} {$c <= $ms_nf} {incr c} {
    if {$c % 2} {lappend ms_nets vdd} elseif {($c / 2) % 2} {lappend ms_nets niv} else {lappend ms_nets isum}
}
set B [list $d_ped {ped vdd} iped]
set p_devs [list \
    [list dms1 $d_msx {vdd vdd} vdd] [list ms $d_ms $ms_nets isum] [list dms2 $d_msx {vdd vdd} vdd] \
    [list mps $d_p05 {isum vdd} en] \
    [list dp1 $d_ped {vdd vdd} vdd] [list mp2a {*}$B] [list mp2b {*}$B] [list mp2c {*}$B] \
    [list mp1 $d_ped {iped vdd} iped] [list mp2d {*}$B] [list mp2e {*}$B] [list mp2f {*}$B] \
    [list dp2 $d_ped {vdd vdd} vdd] [list msp $d_p82 {vfil cs} sqbn] \
    [list mpp $d_p05 {iped vdd} en] [list mio $d_p12 {flr vdd} vbp] \
    [list mib $d_pib {fbs vdd fbs vdd fbs} vbp] [list msb $d_p15 {flr fbs} rfbn] \
    [list mpa $d_p22 {fa vdd} fa] [list mpb $d_p22 {fx vdd} fa] [list mpu $d_p05 {fa vdd} en] \
    [list mrp2 $d_p45 {niv vfil} rfbn] \
    [list is1p $d_pi {sqbn vdd} slow_q] [list is2p $d_pi {sqb vdd} sqbn] \
    [list ir1p $d_pi {rfbn vdd} rf_short] [list ir2p $d_pi {rfb vdd} rfbn]]
set n_devs [list \
    [list dn1 $d_mnx {vss vss} vss] [list mn $d_mn {ped vss niv vss ped} ped] [list dn2 $d_mnx {vss vss} vss] \
    [list msd $d_nsd {cs flr} sqbn] [list msn $d_n22 {vfil cs} sqb] \
    [list mnp $d_n05 {ped vss} pd] [list msk $d_n18 {fx vss} vbn] [list mrp $d_n21 {fa frs} flr] \
    [list msh $d_nsh {flr vss} fx] [list mnx $d_n51 {fx vss} pd] [list mnf $d_n15 {flr vss} pd] \
    [list mrn $d_n25 {niv vfil} rfb] \
    [list is1n $d_ni {sqbn vss} slow_q] [list is2n $d_ni {sqb vss} sqbn] \
    [list ir1n $d_ni {rfbn vss} rf_short] [list ir2n $d_ni {rfb vss} rfbn]]

load rssi_iv -silent
# ---- widths: the PMOS row from the link column; below the channel, from the right: the NMOS
#      row, the NMOS gate lines' links, R_f, then R_iv over Rs (near the NMOS row, so that
#      vfil, niv and flr stay short; the mirror's long row leaves the left under it empty) ----
set x_row [expr {$x_link + [llength $top_links] * $pitch + 0.8}]
set x_pend [expr {$x_row + [row_width $p_devs]}]
set w_rc [expr {max($dev_w($d_riv), $dev_w($d_rs))}]
set x_n0 [expr {max($x_row + $w_rc + 3.0 + $dev_w($d_rf) + 3.0 + [llength $bot_links] * $pitch + 0.4, \
                    $x_pend - [row_width $n_devs])}]
set x_l2 [expr {$x_n0 - 0.4 - [llength $bot_links] * $pitch}]
set x_rf [expr {$x_l2 - 3.0 - $dev_w($d_rf)}]
set x_rc [expr {$x_rf - 3.0 - $w_rc}]                                 ;# R_iv over Rs

# ---- heights ----
set y_vss 0.6                          ;# substrate tie strip under the NMOS row, vss line on it
set y [expr {$y_vss + $pitch}]
foreach n [lreverse [lrange $bot_nets 0 end-1]] {dict set y_gate(n) $n $y; set y [expr {$y + $pitch}]}
dict set y_gate(n) vss $y_vss
set c_max 0; set t_max 0
foreach d $n_devs {
    set def [lindex $d 1]
    set c_max [expr {max($c_max, $dev_c($def))}]
    set t_max [expr {max($t_max, $dev_h($def) - $dev_c($def))}]
}
set y_nc [expr {$y + 0.2 + $c_max}]    ;# NMOS contact row
set y_ch0 [expr {$y_nc + max($t_max, 1.95) + 0.8}]
# the channel clears the resistors; the NMOS row and its lines then move up under it
set dy [expr {max(0, 0.5 + max($dev_h($d_rf), $dev_h($d_riv) + $dev_h($d_rs) + 1.5) + 1.5 - $y_ch0)}]
set dy [expr {round($dy / 0.05) * 0.05}]
set y_ch0 [expr {$y_ch0 + $dy}]
set y_nc [expr {$y_nc + $dy}]
set y_vss [expr {$y_vss + $dy}]
foreach n $bot_nets {dict set y_gate(n) $n [expr {[dict get $y_gate(n) $n] + $dy}]}
set y $y_ch0
foreach n $chan_nets {dict set y_chan $n $y; set y [expr {$y + $pitch}]}
set c_max 0; set t_max 0
foreach d $p_devs {
    set def [lindex $d 1]
    set c_max [expr {max($c_max, $dev_c($def))}]
    set t_max [expr {max($t_max, $dev_h($def) - $dev_c($def))}]
}
set y_pc [expr {$y + 0.2 + $c_max}]    ;# PMOS contact row
set y_pb [expr {$y_pc - $c_max}]       ;# bottom of the PMOS row
set y [expr {$y_pc + $t_max + 0.5}]
foreach n $top_nets {dict set y_gate(p) $n $y; set y [expr {$y + $pitch}]}
set y_vdd [dict get $y_gate(p) vdd]    ;# the n-well tie strip, vdd line on it
set y_jog [expr {$y_pb + 1.0}]         ;# Metal4 jogs of the drops, over the PMOS row
set y_cap [expr {$y_vdd + 3.5}]        ;# bottom of the MIM plates

# ================= the band =================
row p $x_row $y_pc $p_devs
set x_nend [row n $x_n0 $y_nc $n_devs]
set width [expr {max($x_pend, $x_nend) + 0.8}]

# n-well over the PMOS row and its gate lines, a tie strip along its top (vdd line on it);
# a substrate tie strip under the NMOS row (vss line on it)
rect nwell [expr {$x_row - 0.6}] [expr {$y_pb - 0.1}] [expr {$x_pend + 0.6}] [expr {$y_vdd + 0.9}]
rect nsd [expr {$x_row - 0.2}] [expr {$y_vdd - 0.32}] [expr {$x_pend + 0.2}] [expr {$y_vdd + 0.32}]
rect nsc $x_row [expr {$y_vdd - 0.15}] $x_pend [expr {$y_vdd + 0.15}]
ptap [expr {$x_n0 - 0.2}] [expr {$y_vss - 0.15}] [expr {$x_nend + 0.2}] [expr {$y_vss + 0.15}]
foreach {x0 x1 yv} [list $x_row $x_pend $y_vdd [expr {$x_n0 - 0.2}] [expr {$x_nend + 0.2}] $y_vss] {
    hw m1 $yv $x0 $x1
    if {$yv == $y_vss} {set key n,vss} else {set key p,vdd}
    set gates $pts($key)
    for {set x [expr {$x0 + 0.5}]} {$x < $x1} {set x [expr {$x + 5.0}]} {
        # a via every 5 um, clear of the dummies' gate vias on the same line
        set clear 1
        foreach xg $gates {if {abs($xg - $x) < 0.8} {set clear 0}}
        if {$clear} {via 1 $x $yv; lappend pts($key) $x}
    }
}

# ---- links on Metal3: the PMOS gate lines at the left edge, the NMOS ones left of the NMOS row ----
set k 0
foreach n $top_links {
    set x [expr {$x_link + $k * $pitch}]
    set ys [list [dict get $y_chan $n] [dict get $y_gate(p) $n]]
    foreach yv $ys {via 2 $x $yv}
    vw m3 $x {*}$ys
    m3_use $x {*}$ys
    touch chan $n $x
    touch p $n $x
    incr k
}
set k 0
foreach n $bot_links {
    set x [expr {$x_n0 - 0.4 - $k * $pitch}]
    set ys [list [dict get $y_chan $n] [dict get $y_gate(n) $n]]
    foreach yv $ys {via 2 $x $yv}
    vw m3 $x {*}$ys
    m3_use $x {*}$ys
    touch chan $n $x
    touch n $n $x
    incr k
}

# ================= the resistors =================
# a rotated resistor string at (x, y): segments 1..n in series, joined at alternate ends on
# Metal1; the dummies 0 and n+1 with both ends on the ring. Returns its ends' points on the
# side where both lie: {x y_first x y_last}
proc rstring {def name x y n} {
    set i [place $def $name $x $y 90]
    set b [bbox $i]
    # the ends of segment k: the one on side A (left) and on side B (right)
    foreach k [list 0 [expr {$n + 1}]] {
        foreach e {R1 R2} {
            set xe [ax $i ${e}_$k]
            if {$xe < ([lindex $b 0] + [lindex $b 2]) / 2.0} {set xr [expr {[lindex $b 0] + 0.46}]} else {set xr [expr {[lindex $b 2] - 0.46}]}
            hw m1 [ay $i ${e}_$k] $xe $xr
        }
    }
    if {[ax $i R1_1] < [ax $i R2_1]} {set A R1; set B R2} else {set A R2; set B R1}
    for {set k 1} {$k < $n} {incr k} {
        if {$k % 2} {set e $A} else {set e $B}
        set j [expr {$k + 1}]
        vw m1 [ax $i ${e}_$k] [ay $i ${e}_$k] [ay $i ${e}_$j]
    }
    return [list [ax $i ${B}_1] [ay $i ${B}_1] [ax $i ${B}_$n] [ay $i ${B}_$n]]
}
# both ends of a string up to the channel: the upper straight up, the lower out jog um on
# Metal2 first (past the upper's via stack)
proc ends_up {ends n1 n2 {jog 1.2}} {
    lassign $ends x y1 - y2
    if {$y1 > $y2} {
        rise $n1 $x $y1
        set lo $y2; set nlo $n2
    } else {
        rise $n2 $x $y2
        set lo $y1; set nlo $n1
    }
    set xo [expr {$x + $jog}]
    via 1 $x $lo 0.4
    hw m2 $lo $x $xo
    rise $nlo $xo $lo
}
# a ring (vss) up to the channel from its top side, at x
proc ring_up {name x} {
    set b [bbox $name]
    rise vss $x [expr {[lindex $b 3] - 0.46}]
}
set y_r0 0.5
set e [rstring $d_rf rf $x_rf $y_r0 $rf_n]
ends_up $e niv vfil
ring_up rf [expr {$x_rf + 10}]
set e_rs [rstring $d_rs rs $x_rc $y_r0 $rs_n]
set e [rstring $d_riv riv $x_rc [expr {$y_r0 + $dev_h($d_rs) + 1.5}] $riv_n]
ends_up $e niv flr
ring_up riv [expr {$x_rc + 5}]
# Rs: the lower end onto its ring (vss); the upper (frs) out on Metal2 and up 1 um right of
# both strings (left of R_f)
lassign $e_rs x y1 - y2
if {$y1 > $y2} {set yf $y1; set yv $y2} else {set yf $y2; set yv $y1}
set xo [expr {max([lindex [bbox rs] 2], [lindex [bbox riv] 2]) + 1.0}]
if {$xo > $x_rf - 0.5} {error "rssi_iv: frs runs into R_f"}
via 1 $x $yf 0.4
hw m2 $yf $x $xo
rise frs $xo $yf
hw m1 $yv $x [expr {[lindex [bbox rs] 2] - 0.46}]
ring_up rs [expr {$x_rc + 5}]
foreach n {rf rs riv} {
    set b [bbox $n]
    if {[lindex $b 2] > $x_l2 - 1.0 || [lindex $b 3] > $y_ch0 - 1.0} {error "rssi_iv: resistor $n runs into the band"}
}

# ================= the MIM capacitors =================
# TopVia1 (the top plate's metal to Metal5), a square island
proc topvia {x y} {
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
# a unit's plates down to the channel: the top plate by a TopMetal1 tab to a Metal5 island at
# x_t, the bottom plate by a Metal5 tab at x_b (nothing for a plate given as "")
proc plates_down {name top x_t bot x_b} {
    set b [bbox $name]
    set y0 [lindex $b 1]
    set yi [expr {$y0 - 1.6}]
    if {$top ne ""} {
        rect m6 [expr {$x_t - 0.85}] $yi [expr {$x_t + 0.85}] [expr {$y0 + 3.0}]
        topvia $x_t $yi
        via 4 $x_t $yi 0.4
        drop $top $x_t $yi
    }
    if {$bot ne ""} {
        rect m5 [expr {$x_b - 0.5}] [expr {$yi - 0.5}] [expr {$x_b + 0.5}] [expr {$y0 + 0.5}]
        via 4 $x_b $yi 0.4
        drop $bot $x_b $yi
    }
}
# one row of plates, as tall as C_iv, ending at the cell's right edge: C_iv, C_slow's units,
# C_f, C_c. C_slow's last unit over its switches, C_f and C_c over the switches and the NMOS
# row, where vfil, flr and fx already run; C_iv over the mirror, on niv's track
set x_cc [expr {$width - 1.0 - $dev_w($d_cc)}]
set x_cf [expr {$x_cc - 2.0 - $dev_w($d_cf)}]
set cs_p [expr {$dev_w($d_cs) + 2.0}]
set x_cs0 [expr {$x_cf - $cs_n * $cs_p}]
set x_civ [expr {$x_cs0 - 2.0 - $dev_w($d_civ)}]
if {$x_civ < 1.0} {error "rssi_iv: the plates' row is wider than the band"}
for {set k 0} {$k < $cs_n} {incr k} {place $d_cs cs$k [expr {$x_cs0 + $k * $cs_p}] $y_cap}
foreach {name def top bot} [list civ $d_civ niv vss cf $d_cf vfil vss cc $d_cc fx flr] {
    set x0 [set x_$name]
    place $def $name $x0 $y_cap
    set xm [expr {$x0 + $dev_w($def) / 2.0}]
    plates_down $name $top [expr {$xm - 4}] $bot [expr {$xm + 4}]
}
# C_slow: bottom plates joined on Metal5 in the gaps, top plates by TopMetal1 bars across them
set ym [expr {$y_cap + $dev_h($d_cs) / 2.0}]
for {set k 1} {$k < $cs_n} {incr k} {
    set xg [expr {$x_cs0 + $k * $cs_p - 2.0}]
    rect m5 [expr {$xg - 0.2}] [expr {$y_cap + 0.2}] [expr {$xg + 2.2}] [expr {$y_cap + $dev_h($d_cs) - 0.2}]
    rect m6 [expr {$xg - 6.0}] [expr {$ym - 2.0}] [expr {$xg + 8.0}] [expr {$ym + 2.0}]
}
# C_slow's top plate down over its switches (within one unit), its bottom plates at the left
set x_sw [expr {([ax msp D] + [ax msd S]) / 2.0}]
set k_sw [expr {max(0, min($cs_n - 1, int(($x_sw - $x_cs0) / $cs_p)))}]
set x_u0 [expr {$x_cs0 + $k_sw * $cs_p}]
set x_sw [expr {max($x_u0 + 4.0, min($x_u0 + $dev_w($d_cs) - 4.0, $x_sw))}]
plates_down cs$k_sw cs $x_sw "" 0
plates_down cs0 "" 0 vss [expr {$x_cs0 + 8.0}]
set height [expr {$y_cap + max($dev_h($d_cs), $dev_h($d_civ), $dev_h($d_cf), $dev_h($d_cc))}]

# ---- ports: the PMOS gate lines' and vdd, vss, at the left edge; vbn and pd at the right
#      edge on their gate lines; vfil at the right edge on its track ----
set x_r [expr {$width - 0.3}]
foreach n {vdd isum iped vbp en slow_q rf_short} {touch p $n 0.3}
touch chan vss 0.3
touch n vbn $x_r
touch n pd $x_r
touch chan vfil $x_r

# ---- the Metal2 lines, each from its first point to its last ----
foreach key [array names pts] {
    lassign [split $key ,] line net
    if {$line eq "chan"} {set yv [dict get $y_chan $net]} else {set yv [dict get $y_gate($line) $net]}
    set xs [lsort -real $pts($key)]
    hw m2 $yv [lindex $xs 0] [lindex $xs end]
}
foreach {name line x} [list vdd p 0.3 isum p 0.3 iped p 0.3 vbp p 0.3 en p 0.3 slow_q p 0.3 \
                           rf_short p 0.3 vss chan 0.3 vbn n $x_r pd n $x_r vfil chan $x_r] {
    if {$line eq "chan"} {set yv [dict get $y_chan $name]} else {set yv [dict get $y_gate($line) $name]}
    port_label $name m2 $x $yv
}
select top cell
set b [box values]
select clear
puts "rssi_iv: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $out
quit -noprompt
