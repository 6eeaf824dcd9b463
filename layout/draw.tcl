# Drawing helpers for the core and its blocks

# Snap a length in um to the 5 nm grid
proc draw_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw_rect {layer x0 y0 x1 y1} {
    box values [draw_um [expr {min($x0, $x1)}]] [draw_um [expr {min($y0, $y1)}]] \
        [draw_um [expr {max($x0, $x1)}]] [draw_um [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a via cut with 0.3 um landing pads on the metals below and above
proc draw_via {cut lower upper x y} {
    draw_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_via1 {x y} {draw_via via1 metal1 metal2 $x $y}
proc draw_via2 {x y} {draw_via via2 metal2 metal3 $x $y}

proc draw_port {name layer x0 y0 x1 y1} {
    draw_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}
