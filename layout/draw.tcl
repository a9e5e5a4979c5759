# Drawing helpers the layout scripts share (um): painted rectangles and wires, vias and via
# stacks, the kit's devices drawn once each by their own procedures and placed by name, label
# look-ups and bounding boxes that stop the script when they miss, substrate ties and port
# labels on metal. Sourced by layout/<cell>.tcl, which may redefine a helper after it.

proc sn {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [sn [expr {min($x1,$x2)}]]um [sn [expr {min($y1,$y2)}]]um \
               [sn [expr {max($x1,$x2)}]]um [sn [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1,$x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + $w/2}] [expr {$y + $w/2}]}
proc vw {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1,$y2) + $w/2}]}
# via n joins metal n and n+1, with square pads of pad um on both (via_pad by default)
set via_pad 0.3
proc via {n x y {pad ""}} {
    if {$pad eq ""} {set pad $::via_pad}
    set h [expr {$pad / 2.0}]
    rect m$n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect m[expr {$n+1}] [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# stacked vias from metal a to metal b; pads large enough for the minimum area
proc stack {x y a b} {for {set n $a} {$n < $b} {incr n} {via $n $x $y 0.4}}
# a kit device as a cell definition, drawn once by its own procedure
proc device {kind args} {
    load devlib -silent
    box values 0 0 0 0
    set inst d[incr ::ndev]
    magic::gencell sg13g2::$kind $inst {*}$args
    return [instance list celldef $inst]
}
# place a cell with its bounding box at (x, y); returns the instance name
proc place {def name x y {orient 0}} {
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    select clear
    getcell $def $orient
    if {[llength [lindex [what -list] 2]] != 1} {error "$def was not placed as $name"}
    identify $name
    return $name
}
proc at {inst label} {
    box values -1000um -1000um -1000um -1000um
    findlabel $inst/$label
    set b [box values]
    if {[lindex $b 0] == -1000} {error "no label $label in $inst"}
    return [list [sn [lindex $b 0]] [sn [lindex $b 1]]]
}
proc ax {inst label} {return [lindex [at $inst $label] 0]}
proc ay {inst label} {return [lindex [at $inst $label] 1]}
proc bbox {inst} {
    select clear
    select cell $inst
    if {[llength [lindex [what -list] 2]] != 1} {error "no instance $inst"}
    set b [box values]
    select clear
    return $b
}
# substrate tie: psd with a contact strip, Metal1 on it
proc ptap {x1 y1 x2 y2} {
    rect psd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    rect psc $x1 $y1 $x2 $y2
}
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    label $name c $layer
    select area label
    port make
    select clear
}
# a row of nf fingers about shared sources (D0 S1 D2 ...): drains (even columns) get a via at
# yc, sources (odd columns) go down 1.05 um on Metal1 and across to the vss spine at x_sp
proc row_contacts {i yc x_sp nf} {
    set x0 [ax $i D0]
    set step [expr {[ax $i S1] - $x0}]
    for {set c 0} {$c <= $nf} {incr c} {
        set xc [expr {$x0 + $c * $step}]
        if {$c % 2 == 0} {
            via 1 $xc $yc
        } else {
            vw m1 $xc [expr {$yc - 0.3}] [expr {$yc - 1.05}]
            hw m1 [expr {$yc - 1.05}] $x_sp $xc
        }
    }
}
