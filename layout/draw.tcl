# SPURT drawing vocabulary, shared by every block script
#
#   draw_mos     place a kit MOS PCell by its gate centre, draw_row a row of them by their edges
#   draw_place   place any other kit PCell (rppd, cap_cmim) by its origin
#   draw_sd, draw_gx, draw_pad, draw_edge   ask a placed device for its strips
#   draw_hwire, draw_vwire, draw_path       strap on one layer
#   draw_run, draw_lift, draw_bridge        strap a placed device's strips and gate contacts
#   draw_via1, draw_via2, draw_via2w, draw_stack   via between metals
#   draw_tie, draw_ring, draw_port, draw_pin   substrate or well ties, pin of a cell
# Lengths are in um and snap to the 5 nm grid.

proc draw_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw_rect {layer x0 y0 x1 y1} {
    box values [draw_um [expr {min($x0, $x1)}]] [draw_um [expr {min($y0, $y1)}]] \
        [draw_um [expr {max($x0, $x1)}]] [draw_um [expr {max($y0, $y1)}]]
    paint $layer
}

proc draw_hwire {layer x0 x1 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc draw_vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Place a kit PCell with its origin at x y (orient 0, 90, 180, 270, h, v)
proc draw_place {name generator x y orient args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    set master [instance list celldef $name]
    select cell $name
    delete
    getcell $master $orient child 0 0 parent [draw_um $x] [draw_um $y]
    identify $name
    select clear
}

# Place an sg13_hv MOS with nf gates centred on x y, gate contacts on the top,
# bottom or both sides, no gate vias. The generator centres its outline, which
# reaches 0.19 um further on a side with contacts, so a one-sided device moves
# by 0.095 um to keep its gates centred on y.
proc draw_mos {name type w l nf x y {pads top}} {
    global draw_dev
    set top [expr {$pads in {top both}}]
    set bottom [expr {$pads in {bottom both}}]
    set shift [expr {($top - $bottom) * 0.095}]
    draw_place $name sg13g2::sg13_hv_$type $x [expr {$y + $shift}] 0 \
        w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom viagate 0 doports 0
    set draw_dev($name) [list $x $y $w $l $nf $pads]
}

# Finger pitch of the generator: gate length and one contact column
proc draw_pitch {l} {return [expr {$l + 0.38}]}

# Centre x of source/drain strip j, 0 (left) to nf (right)
proc draw_sd {name j} {
    lassign $::draw_dev($name) x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * [draw_pitch $l]}]
}

# Centre x of gate k, 0 to nf - 1
proc draw_gx {name k} {
    lassign $::draw_dev($name) x y w l nf
    return [expr {$x + ($k - ($nf - 1) / 2.0) * [draw_pitch $l]}]
}

# Centre line of the gate contacts on one side
proc draw_pad {name {side ""}} {
    lassign $::draw_dev($name) x y w l nf pads
    if {$side eq ""} {set side [expr {$pads eq "bottom" ? "bottom" : "top"}]}
    return [expr {$side eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}]
}

# Top or bottom edge of the diffusion
proc draw_edge {name side} {
    lassign $::draw_dev($name) x y w
    return [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
}

# Via cut with 0.3 um landing pads on the metals below and above
proc draw_via {cut lower upper x y} {
    draw_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_via1 {x y} {draw_via via1 metal1 metal2 $x $y}
proc draw_via2 {x y} {draw_via via2 metal2 metal3 $x $y}

# Metal1 to Metal3 at one point, with Metal2 long enough for its minimum area
proc draw_stack {x y} {
    draw_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    draw_via1 $x $y
    draw_via2 $x $y
}

# Substrate (p) or n-well (n) tie: diffusion, contacts inset by the given margin, Metal1
proc draw_tie {kind x0 y0 x1 y1 {inset 0.07}} {
    draw_rect hv${kind}sd $x0 $y0 $x1 $y1
    draw_rect hv${kind}sc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    draw_rect metal1 $x0 $y0 $x1 $y1
}

# Closed tie ring of the given width round x0 y0 x1 y1 (outer edges)
proc draw_ring {kind x0 y0 x1 y1 {width 1.0} {inset 0.2}} {
    draw_tie $kind $x0 $y0 $x1 [expr {$y0 + $width}] $inset
    draw_tie $kind $x0 [expr {$y1 - $width}] $x1 $y1 $inset
    draw_tie $kind $x0 $y0 [expr {$x0 + $width}] $y1 $inset
    draw_tie $kind [expr {$x1 - $width}] $y0 $x1 $y1 $inset
}

# Pin of the cell, numbered when an index is given
proc draw_port {name layer x0 y0 x1 y1 {index ""}} {
    lappend ::draw_pins([cellname list self]/$name) [list $layer $x0 $y0 $x1 $y1]
    draw_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    if {$index eq ""} {port make} else {port make $index}
    select clear
}

# Wire on one axis between two centre points, reaching half its width past each end
proc draw_path {layer x0 y0 x1 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Metal2 column at x from y0 up or down to a via at y1 (a via proc, or none)
proc draw_drop {x y0 y1 {via draw_via2} {width 0.3}} {
    draw_vwire metal2 $x $y0 $y1 $width
    if {$via ne "none"} {$via $x $y1}
}

# Place devices {name type w l nf pads ...} from diffusion edge x, bottoms on y, gap um apart; return the right edge
proc draw_row {x y gap devices} {
    foreach {name type w l nf pads} $devices {
        set half [expr {(0.3 + $nf * [draw_pitch $l]) / 2.0}]
        draw_mos $name $type $w $l $nf [expr {$x + $half}] [expr {$y + $w / 2.0}] $pads
        set x [expr {$x + 2.0 * $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# Via2 whose Metal3 landing is long enough for its minimum area, for a via that may end a track
proc draw_via2w {x y} {draw_via2 $x $y; draw_hwire metal3 [expr {$x - 0.25}] [expr {$x + 0.25}] $y}

# Metal2 on strip j to a via at y (a via proc, or none), from the centre line or from inset um inside the edge facing y
proc draw_run {name j y {via draw_via2} {width 0.2} {inset ""}} {
    lassign $::draw_dev($name) x y0 w
    if {$inset ne ""} {set y0 [expr {$y0 + ($y > $y0 ? 1 : -1) * ($w / 2.0 - $inset)}]}
    draw_drop [draw_sd $name $j] $y0 $y $via $width
}

# Lift the gate contacts at x on a Metal1 tab to a via1 lift um out from their centre line, and on Metal2 to a via at y
proc draw_lift {name x y {via draw_via2} {lift 0.25}} {
    set out [expr {[lindex $::draw_dev($name) 5] eq "bottom" ? -1 : 1}]
    set pad [draw_pad $name]
    draw_vwire metal1 $x [expr {$pad - 0.08 * $out}] [expr {$pad + 0.42 * $out}]
    draw_via1 $x [expr {$pad + $lift * $out}]
    draw_drop $x [expr {$pad + $lift * $out}] $y $via
}

# Join strip j on Metal1, from 0.2 um inside the diffusion to the outer edge of the gate contacts, across to x
# (by default the nearest gate), for diodes and dummies
proc draw_bridge {name j {x ""}} {
    set out [expr {[lindex $::draw_dev($name) 5] eq "bottom" ? -1 : 1}]
    set pad [draw_pad $name]
    set strip [draw_sd $name $j]
    if {$x eq ""} {set x [draw_gx $name [expr {max($j - 1, 0)}]]}
    draw_rect metal1 [expr {min($strip, $x) - 0.15}] [expr {$pad - 0.42 * $out}] \
        [expr {max($strip, $x) + 0.15}] [expr {$pad + 0.08 * $out}]
}

# Layer and centre x y of the k-th pin of that name drawn in a cell
proc draw_pin {cell name {k 0}} {
    lassign [lindex $::draw_pins($cell/$name) $k] layer x0 y0 x1 y1
    return [list $layer [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}
