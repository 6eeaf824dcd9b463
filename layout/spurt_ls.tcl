# SPURT level shifter layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc ls_draw {} {
    load spurt_ls
    box values -100um -100um 100um 100um
    select area
    delete
    set width 10.0

    # Place the NMOS row, the PMOS row and the input PMOS in its vddl well on top
    foreach {name type w l x y pads} {
        MNOB nmos 0.5 0.45 1.0 2.75 top  MNB nmos 2 0.45 3.0 2.0 top  MNI nmos 0.5 0.45 5.0 2.75 top
        MNA nmos 2 0.45 7.0 2.0 top  MNO nmos 0.5 0.45 9.0 2.75 top  MPOB pmos 1 0.45 1.0 6.07 bottom
        MPB pmos 0.3 1 3.275 5.72 bottom  MPA pmos 0.3 1 6.725 5.72 bottom  MPO pmos 1 0.45 9.0 6.07 bottom
        MPI pmos 1 0.45 5.0 11.2 bottom} {
        draw_mos $name $type $w $l 1 $x $y $pads
    }

    # Draw the vssa, vdda and vddl ties, with 1.8 um of p-well between the two wells
    foreach {kind x y0 y1} {p 0 0 0.5  n 0.62 7.0 7.6  n 0.62 12.1 12.7} {draw_tie $kind $x $y0 [expr {$width - $x}] $y1}
    foreach y {4.95 10.05} {draw_rect nwell 0 $y $width [expr {$y + 3.3}]}

    # Join the sources to the rails on both metals, since the narrow strips are short of area
    foreach {x y0 y1} {1.415 0.25 2.75  3.415 0.25 2.0  5.415 0.25 2.75  6.585 0.25 2.0  8.585 0.25 2.75
            1.415 6.07 7.3  3.965 5.72 7.3  6.035 5.72 7.3  8.585 6.07 7.3  5.415 11.2 12.4} {
        foreach layer {metal1 metal2} {draw_vwire $layer $x $y0 $y1}
    }

    # Run outb, x, the MPB gate, inb, in, xb and out on Metal2
    foreach {x y0 y1} {0.585 0 6.07  2.585 2.0 5.72  3.275 4.25 5.25  4.585 2.75 11.2  5.415 3.35 10.33
            7.415 2.0 5.72  9.415 0 6.07} {draw_vwire metal2 $x $y0 $y1}
    foreach {x y} {5.415 3.35 4.585 3.75 3.275 4.25 7.415 4.25 2.585 4.75 3.275 5.25 5.415 10.33} {draw_via1 $x $y}

    # Cross the gate nets on Metal1 between the rows: in, inb, xb and x from the bottom up
    foreach {x0 x1 y w} {4.795 7.205 3.22 0.16  5.0 5.415 10.48 0.16  2.85 4.735 3.75 0.3  3.125 9.15 4.25 0.3
            0.85 6.875 4.75 0.3} {draw_hwire metal1 $x0 $x1 $y $w}
    foreach {x y0 y1} {1.0 3.14 5.43  9.0 3.14 5.43  3.0 3.14 3.9  6.725 4.6 5.43  2.585 5.72 6.2
            7.415 5.72 6.2} {draw_vwire metal1 $x $y0 $y1}

    # Label the ports: rails on Metal1 across the cell so that neighbours abut, signals on Metal2
    foreach {name layer x0 y0 x1 y1} [list in metal2 5.265 8.6 5.565 9.6  out metal2 9.265 0 9.565 0.5 \
            outb metal2 0.435 0 0.735 0.5  vddl metal1 0 12.1 $width 12.7  vdda metal1 0 7.0 $width 7.6 \
            vssa metal1 0 0 $width 0.5] {draw_port $name $layer $x0 $y0 $x1 $y1}
    save spurt_ls
    puts "spurt_ls: drawn, $width um by 13.35 um"
}

ls_draw
