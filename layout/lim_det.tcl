# lim_det: st4's polarity and window detector from the kit's devices (run by layout/cell_layout.sh).
# A PMOS row over an NMOS row with one routing channel between them (PMOS terminals come down on
# Metal1, NMOS terminals come up on Metal3, nets run along it on Metal2), gate lines outside the
# rows, and the source resistor folded into a serpentine on the right.
# Matching: the pair Ma Mb side by side between their tails MTa MTb; the diodes MPa MPb side by
# side between their window mirrors MPw1 MPw2, the polarity mirror MPm beside MPw2.

# ---- device sizes (as xschem/lim_det.sch) ----
set rs_w 0.5   ;# Rs1 + Rs2: 2 x 365 um of rppd, folded into strips of rs_l, in series
set rs_l 36.5
set rs_n 20    ;# strips: the first half Rs1 (sa to sm), the second Rs2 (sm to sb)
if {$rs_n % 4 || abs($rs_n * $rs_l - 730.0) > 0.01} {error "lim_det: the strips do not make 2 x 365 um"}

# ---- floorplan (um) ----
set pitch 0.8                     ;# Metal2 track pitch
set x_link 0.6                    ;# Metal3 links between the gate lines and the channel
set x_row  [expr {$x_link + 4 * $pitch + 0.8}]   ;# left edge of the rows (the ties)
set gap 0.9                       ;# between devices in a row
# bottom gate lines (NMOS gates), channel tracks bottom to top, top gate lines (PMOS gates)
set bot_nets {lm fw sn sp vbn}
set chan_nets {vss sa sb lim far lm fw db da sm wm vdd}
set top_nets {da db en fw lm}

drc off
snap internal
random seed 1

source layout/draw.tcl   ;# the shared drawing helpers (run from the project root)

# ---- the kit's devices: PMOS with the gate contact on top, NMOS with it below ----
set ndev 0
proc mos {kind w l nf} {
    if {$kind eq "p"} {set t 1} else {set t 0}
    return [device sg13_lv_${kind}mos w $w l $l nf $nf topc $t botc [expr {1 - $t}] \
            viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1]
}
set d_pd  [mos p 4 1 1]      ;# MPa MPb MPm
set d_pw  [mos p 4 1 3]      ;# MPw1 MPw2: w=12u ng=3
set d_px  [mos p 0.5 0.5 1]  ;# power-down switches
set d_pi  [mos p 1 0.5 1]    ;# inverters' PMOS
set d_na  [mos n 1 1 1]      ;# Ma Mb
set d_nt  [mos n 1 8 1]      ;# tails and sinks: one bias unit each
set d_ni  [mos n 0.5 0.5 1]  ;# inverters' NMOS
set d_rs  [device rppd w $rs_w l $rs_l nx $rs_n bar 0 guard 1 vias 0]
# each device measured once in devlib: width, and the contact row's height above its bottom
load devlib
set k 0
foreach def [list $d_pd $d_pw $d_px $d_pi $d_na $d_nt $d_ni] {
    set i [place $def probe$def [expr {100 + 20 * [incr k]}] 100]
    set b [bbox $i]
    if {$def eq $d_pw} {set yc [ay $i D0]} else {set yc [ay $i D]}
    set dev_w($def) [expr {[lindex $b 2] - [lindex $b 0]}]
    set dev_c($def) [expr {$yc - [lindex $b 1]}]
}

# the contact columns of a placed device, left to right (even: drain, odd: source)
proc columns {i nf} {
    if {$nf == 1} {return [list [ax $i D] [ax $i S]]}
    set x0 [ax $i D0]
    set step [expr {[ax $i S1] - $x0}]
    set xs {}
    for {set c 0} {$c <= $nf} {incr c} {lappend xs [expr {$x0 + $c * $step}]}
    return $xs
}

# every net's points on its Metal2 line, drawn at the end
proc touch {line net x} {lappend ::pts($line,$net) $x}

# a row of devices: {name def nf drain source gate}; the contact rows at y_c
proc row {kind x y_c devs} {
    global dev_w dev_c y_chan y_gate gap
    foreach d $devs {
        lassign $d name def nf dn sn gn
        if {$name eq "tie"} {
            # n-well tie to vdd, down on Metal1
            set xt [expr {$x + 0.22}]
            rect nsd [expr {$xt - 0.22}] [expr {$y_c - 1.5}] [expr {$xt + 0.22}] [expr {$y_c + 1.5}]
            rect nsc [expr {$xt - 0.15}] [expr {$y_c - 1.4}] [expr {$xt + 0.15}] [expr {$y_c + 1.4}]
            vw m1 $xt [expr {$y_c + 1.4}] [dict get $y_chan vdd]
            via 1 $xt [dict get $y_chan vdd]
            touch chan vdd $xt
            set x [expr {$x + 0.44 + $gap}]
            continue
        }
        set i [place $def $name $x [expr {$y_c - $dev_c($def)}]]
        set c 0
        foreach xc [columns $i $nf] {
            if {$c % 2 == 0} {set net $dn} else {set net $sn}
            set yt [dict get $y_chan $net]
            if {$kind eq "p"} {
                # down on Metal1 from the contact row
                vw m1 $xc $y_c $yt
                via 1 $xc $yt
            } else {
                # up on Metal1 clear of the gate contacts, then on Metal3
                set ys [expr {$y_c + 0.9}]
                vw m1 $xc $y_c $ys
                stack $xc $ys 1 3
                vw m3 $xc $ys $yt
                via 2 $xc $yt
            }
            touch chan $net $xc
            incr c
        }
        # the gate: Metal1 to its gate line (above the PMOS row, below the NMOS row)
        set xg [ax $i G]
        set yg [dict get $y_gate($kind) $gn]
        vw m1 $xg [ay $i G] $yg
        via 1 $xg $yg
        touch $kind $gn $xg
        set x [expr {$x + $dev_w($def) + $gap}]
    }
    return $x
}

load lim_det -silent
# ---- heights ----
set y 0.6
foreach n $bot_nets {dict set y_gate(n) $n $y; set y [expr {$y + $pitch}]}
set y_nc [expr {$y + 1.2}]             ;# NMOS contact row (gate pads hang below it)
set y [expr {$y_nc + 2.0}]
foreach n $chan_nets {dict set y_chan $n $y; set y [expr {$y + $pitch}]}
set y_pc [expr {$y + 2.4}]             ;# PMOS contact row (w = 4 um diffusions about it)
set y [expr {$y_pc + 3.3}]
foreach n $top_nets {dict set y_gate(p) $n $y; set y [expr {$y + $pitch}]}

# ---- the rows ----
set x_dev [expr {$x_row + 1.2}]
set x_pend [row p $x_row $y_pc [subst {
    {tie}
    {Mxs  $d_px 1 sm   vdd en}
    {Mxa  $d_px 1 da   vdd en}
    {tie}
    {MPw1 $d_pw 3 wm   vdd da}
    {MPa  $d_pd 1 da   vdd da}
    {MPb  $d_pd 1 db   vdd db}
    {MPw2 $d_pw 3 fw   wm  db}
    {MPm  $d_pd 1 lm   vdd db}
    {tie}
    {Mxb  $d_px 1 db   vdd en}
    {Mxw  $d_px 1 fw   vdd en}
    {Mxm  $d_px 1 lm   vdd en}
    {MIfp $d_pi 1 far  vdd fw}
    {MImp $d_pi 1 lim  vdd lm}
    {tie}
}]]
set x_nend [row n $x_dev $y_nc [subst {
    {MTa  $d_nt 1 sa   vss vbn}
    {Ma   $d_na 1 da   sa  sp}
    {Mb   $d_na 1 db   sb  sn}
    {MTb  $d_nt 1 sb   vss vbn}
    {MNw  $d_nt 1 fw   vss vbn}
    {MNm  $d_nt 1 lm   vss vbn}
    {MIfn $d_ni 1 far  vss fw}
    {MImn $d_ni 1 lim  vss lm}
}]]
set x_rows [expr {max($x_pend, $x_nend)}]

# n-well over the PMOS row (ties in it, above); substrate tie left of the NMOS row, to vss
rect nwell [expr {$x_row - 0.6}] [expr {$y_pc - 2.6}] [expr {$x_pend - $gap + 0.6}] [expr {$y_pc + 2.6}]
ptap [expr {$x_row - 0.15}] [expr {$y_nc - 0.5}] [expr {$x_row + 0.15}] [expr {$y_nc + 0.5}]
vw m1 $x_row [expr {$y_nc - 0.5}] [expr {$y_nc + 0.5}]
stack $x_row $y_nc 1 3
vw m3 $x_row $y_nc [dict get $y_chan vss]
via 2 $x_row [dict get $y_chan vss]
touch chan vss $x_row
# a second substrate tie in the 0.9 um between MTb and MNw, joined on Metal1 to MTb's source
# (vss): every part of the NMOS row's n+ diffusion within 20 um of a tie (LU.b), with the left
# tie and Rs's guard ring
set x_tie [expr {([lindex [bbox MTb] 2] + [lindex [bbox MNw] 0]) / 2.0}]
ptap [expr {$x_tie - 0.15}] [expr {$y_nc - 0.5}] [expr {$x_tie + 0.15}] [expr {$y_nc + 0.5}]
hw m1 $y_nc [lindex [columns MTb 1] 1] $x_tie

# ---- links on Metal3 left of the rows: gate lines to the channel ----
set k 0
foreach n {da db fw lm} {
    set x [expr {$x_link + $k * $pitch}]
    set ys [list [dict get $y_chan $n] [dict get $y_gate(p) $n]]
    touch chan $n $x
    touch p $n $x
    if {[dict exists $y_gate(n) $n]} {lappend ys [dict get $y_gate(n) $n]; touch n $n $x}
    foreach yv $ys {via 2 $x $yv}
    vw m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    incr k
}

# ---- Rs: strips in series, joined in turn at the top and the bottom; sa, sm, sb at the bottom ----
set x_rs [expr {$x_rows + 2.0}]
set rs [place $d_rs rs $x_rs 0]
set half [expr {$rs_n / 2}]
for {set k 0} {$k < $rs_n - 1} {incr k} {
    if {$k % 2 == 0} {set end R1} else {set end R2}
    set j [expr {$k + 1}]
    hw m1 [ay $rs ${end}_$k] [ax $rs ${end}_$k] [ax $rs ${end}_$j]
}
foreach {net x} [list sa [ax $rs R2_0] \
                      sm [expr {([ax $rs R2_[expr {$half - 1}]] + [ax $rs R2_$half]) / 2.0}] \
                      sb [ax $rs R2_[expr {$rs_n - 1}]]] {
    set yh [ay $rs R2_0]
    stack $x $yh 1 3
    vw m3 $x $yh [dict get $y_chan $net]
    via 2 $x [dict get $y_chan $net]
    touch chan $net $x
}
# the guard ring to vss along its left side
set rb [bbox $rs]
set x_ring [expr {[lindex $rb 0] + 0.46}]
via 1 $x_ring [dict get $y_chan vss]
touch chan vss $x_ring

# the input lines start at the cell's left edge, for their ports
foreach {line net} {n sp n sn n vbn p en} {touch $line $net 0.3}

# ---- the Metal2 lines, each from its first point to its last ----
foreach key [array names pts] {
    lassign [split $key ,] line net
    if {$line eq "chan"} {set yv [dict get $y_chan $net]} else {set yv [dict get $y_gate($line) $net]}
    set xs [lsort -real $pts($key)]
    hw m2 $yv [lindex $xs 0] [lindex $xs end]
}

# ---- ports, on their Metal2 lines ----
foreach {name line} {vdd chan vss chan far chan lim chan sp n sn n vbn n en p} {
    if {$line eq "chan"} {set yv [dict get $y_chan $name]} else {set yv [dict get $y_gate($line) $name]}
    port_label $name m2 [lindex [lsort -real $pts($line,$name)] 0] $yv
}
select top cell
set b [box values]
select clear
puts "lim_det: [format %.2f [expr {[lindex $b 2] - [lindex $b 0]}]] x [format %.2f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
gds write $env(CELL_GDS)
quit -noprompt
