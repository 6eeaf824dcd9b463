# SPURT charge pump layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a device by its gate centre, with its gate contact on the top or bottom side.
# gencell puts the cell outline at the box corner and the gate sits 0.095 um off the
# cell origin, so the instance is placed again by its origin.
proc pump_device {name type w l x y {gate top}} {
    global pump_devices
    if {$gate eq "top"} {
        set top 1; set bottom 0; set offset 0.095
    } else {
        set top 0; set bottom 1; set offset -0.095
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 m 1 guard 0 \
        topc $top botc $bottom viagate 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $offset}]]
    identify $name
    select clear
    set pump_devices($name) [list $x $y $w $l]
}

proc pump_x {name} {
    global pump_devices
    return [lindex $pump_devices($name) 0]
}

# Return the centre of a device's left or right source/drain strip
proc pump_sd {name side} {
    global pump_devices
    lassign $pump_devices($name) x y w l
    set offset [expr {$l / 2.0 + 0.19}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

# Return the outer edge of a device's gate contact on one side
proc pump_gate_edge {name side} {
    global pump_devices
    lassign $pump_devices($name) x y w l
    set offset [expr {$l / 2.0 - 0.02}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

# Run a source/drain strip on Metal2 to height y, with a via to the Metal3 track there
proc pump_run {name side y {via 1}} {
    global pump_devices
    lassign $pump_devices($name) xc yc w l
    set x [pump_sd $name $side]
    set end [expr {$w / 2.0 - 0.03}]
    if {$y > $yc} {
        draw_rect metal2 [expr {$x - 0.1}] [expr {$yc + $end - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } else {
        draw_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yc - $end + 0.1}]
    }
    if {$via} {draw_via2 $x $y}
}

# Join the bottom gate contact of a dummy to both of its strips
proc pump_dummy_tie {name} {
    global pump_devices
    lassign $pump_devices($name) x y w l
    set reach [expr {$l / 2.0 + 0.34}]
    draw_rect metal1 [expr {$x - $reach}] [expr {$y - $w / 2.0 - 0.3}] \
        [expr {$x + $reach}] [expr {$y - $w / 2.0 + 0.2}]
}

# Join the top gate contact to one strip of a diode-connected device
proc pump_diode_tie {name side} {
    global pump_devices
    lassign $pump_devices($name) x y w l
    set outer [expr {$l / 2.0 + 0.34}]
    set inner [expr {$l / 2.0 - 0.1}]
    set y0 [expr {$y + $w / 2.0 - 0.2}]
    set y1 [expr {$y + $w / 2.0 + 0.3}]
    if {$side eq "left"} {
        draw_rect metal1 [expr {$x - $outer}] $y0 [expr {$x - $inner}] $y1
    } else {
        draw_rect metal1 [expr {$x + $inner}] $y0 [expr {$x + $outer}] $y1
    }
}

# Strap the top gate contacts of a row on Metal1 and return the strap's centre line
proc pump_strap {name x0 x1} {
    global pump_devices
    lassign $pump_devices($name) x y w l
    set y0 [expr {$y + $w / 2.0 + 0.14}]
    draw_rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.16}]
    return [expr {$y0 + 0.08}]
}

# Lift a top gate contact to a Metal3 track through a Metal2 riser
proc pump_gate_riser {name y} {
    global pump_devices
    lassign $pump_devices($name) x yc w l
    set pad [expr {$yc + $w / 2.0 + 0.3}]
    draw_rect metal1 [expr {$x - 0.15}] [expr {$pad - 0.16}] [expr {$x + 0.15}] [expr {$pad + 0.35}]
    draw_rect metal2 [expr {$x - 0.15}] [expr {$pad + 0.05}] [expr {$x + 0.15}] $y
    draw_rect via1 [expr {$x - 0.1}] [expr {$pad + 0.1}] [expr {$x + 0.1}] [expr {$pad + 0.3}]
    draw_via2 $x $y
}

proc pump_tap {kind x0 y0 x1 y1} {
    draw_rect metal1 $x0 $y0 $x1 $y1
    draw_rect hv${kind}sd $x0 $y0 $x1 $y1
    draw_rect hv${kind}sc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

proc pump_track {y x0 x1} {
    draw_rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

proc pump_riser {x y0 y1} {
    draw_rect metal2 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

# Join a c2 track and a c4 track of one net by a Metal2 column at x
proc pump_column {x y_upper x_upper y_lower x_lower} {
    pump_riser $x $y_lower $y_upper
    draw_via2 $x $y_upper
    draw_via2 $x $y_lower
    pump_track $y_upper $x_upper $x
    pump_track $y_lower $x_lower $x
}

proc pump_draw {} {
    global pump_devices

    # Clear the cell, because load reads any spurt_pump.mag left in the current directory
    load spurt_pump
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set width 39.5
    set height 42.4
    set vdda [expr {$height - 1.5}]
    set vssa 1.5

    # Gate centres of the 4 um wide rows
    set n1 5.4
    set n2 13.0
    set p3 22.2
    set p2 30.4
    set p1 36.4

    # Metal3 tracks between the rows, by channel and net
    array set track {
        c1,m0 33.15    c1,s0 33.75
        c2,steer 25.3  c2,steer_b 25.9  c2,x 26.5  c2,iref_p 27.1  c2,vdda 27.7
        c3,vcp 16.1    c3,vc 16.7  c3,nb 17.3  c3,ncas 17.9  c3,pcas 18.5  c3,vdda 19.1
        c4,pcas 8.15   c4,d0 8.75  c4,vssa 9.35  c4,steer 9.95
    }
    set track(c2,trip_hb) $track(c2,iref_p)
    set track(c3,trip_h) $track(c3,nb)
    set track(c3,x) $track(c3,ncas)
    set track(c3,chg_h) $track(c3,ncas)
    set track(c4,trip_hb) $track(c4,pcas)
    set track(c4,nand_mid) $track(c4,d0)
    set track(c4,steer_b) $track(c4,steer)

    # Metal2 trunks along the left edge
    array set trunk {iref_p 0.8 pcas 1.5 ncas 2.2 nb 2.9}

    # Place the mirror row: dummy, MP0, MP1, MP1, MP0, dummy
    set y $p1
    pump_device dummy_p1_left pmos 4 4 7.5 $y bottom
    pump_device XMP0_a pmos 4 4 12.7 $y
    pump_device XMP1_a pmos 4 4 17.9 $y
    pump_device XMP1_b pmos 4 4 23.1 $y
    pump_device XMP0_b pmos 4 4 28.3 $y
    pump_device dummy_p1_right pmos 4 4 33.5 $y bottom

    # Place the cascode row: dummy, MP0C, MP1C, MP1C, MP0C, dummy
    set y $p2
    pump_device dummy_p2_left pmos 4 1 14.0 $y bottom
    pump_device XMP0C_a pmos 4 1 16.6 $y
    pump_device XMP1C_a pmos 4 1 19.2 $y
    pump_device XMP1C_b pmos 4 1 21.8 $y
    pump_device XMP0C_b pmos 4 1 24.4 $y
    pump_device dummy_p2_right pmos 4 1 27.0 $y bottom

    # Place the bias PMOS, the steering pair and the logic PMOS
    set y [expr {$p3 - 1.5}]
    pump_device XMP5 pmos 1 4 7.5 $y
    pump_device XMP2 pmos 1 4 12.7 $y
    pump_device XMP4 pmos 1 3 17.4 $y
    pump_device dummy_p3_left pmos 4 0.45 21.0 $p3 bottom
    pump_device XMPSC pmos 4 0.45 22.6 $p3
    pump_device XMPSD pmos 4 0.45 24.2 $p3
    pump_device dummy_p3_right pmos 4 0.45 25.8 $p3 bottom
    pump_device XMPI1 pmos 1 0.45 30.5 $y bottom
    pump_device XMPN1 pmos 1 0.45 32.5 $y bottom
    pump_device XMPN2 pmos 1 0.45 34.5 $y bottom
    pump_device XMPI2 pmos 1 0.45 36.5 $y bottom

    # Place MN5, the dump cascode and the logic NMOS
    set y $n2
    pump_device XMN5 nmos 1 6 8.0 [expr {$y + 1.5}]
    pump_device dummy_n2_left nmos 4 1 14.0 $y bottom
    pump_device XMN4C_a nmos 4 1 16.6 $y
    pump_device XMN4C_b nmos 4 1 19.2 $y
    pump_device dummy_n2_right nmos 4 1 21.8 $y bottom
    pump_device XMNI1 nmos 0.5 0.45 30.5 [expr {$y + 1.75}]
    pump_device XMNN1 nmos 1 0.45 32.5 [expr {$y + 1.5}]
    pump_device XMNN2 nmos 1 0.45 34.5 [expr {$y + 1.5}]
    pump_device XMNI2 nmos 0.5 0.45 36.5 [expr {$y + 1.75}]

    # Place the dump mirror row: dummy, MN4, MN2, MN3, MN4, dummy
    set y $n1
    pump_device dummy_n1_left nmos 4 4 10.0 $y bottom
    pump_device XMN4_a nmos 4 4 15.2 $y
    pump_device XMN2 nmos 1 4 20.4 [expr {$y + 1.5}]
    pump_device XMN3 nmos 1 4 25.6 [expr {$y + 1.5}]
    pump_device XMN4_b nmos 4 4 30.8 $y
    pump_device dummy_n1_right nmos 4 4 36.0 $y bottom

    # Tie the dummies
    foreach name {dummy_p1_left dummy_p1_right dummy_p2_left dummy_p2_right dummy_p3_left dummy_p3_right
                  dummy_n2_left dummy_n2_right dummy_n1_left dummy_n1_right} {
        pump_dummy_tie $name
    }

    # Draw the rails, the well and the ties
    set top [expr {$height - 3.0}]
    draw_rect metal2 0 0 $width 3.0
    draw_rect metal2 0 $top $width $height
    draw_rect nwell 4.3 18.1 37.8 [expr {$top + 1.6}]
    pump_tap n 5.0 [expr {$top + 0.3}] 37.1 [expr {$top + 0.9}]
    pump_tap n 5.0 18.8 27.5 19.4
    pump_tap p 0.6 1.2 38.9 1.8
    for {set x 1.0} {$x < 38.6} {set x [expr {$x + 2.0}]} {
        draw_via1 $x 1.5
    }
    for {set x 6.0} {$x < 37.0} {set x [expr {$x + 2.0}]} {
        draw_via1 $x [expr {$top + 0.6}]
    }

    # Wire the mirror row
    set iref_strap [pump_strap XMP0_a [expr {$trunk(iref_p) - 0.15}] [pump_gate_edge XMP0_b right]]
    draw_via1 $trunk(iref_p) $iref_strap
    foreach name {dummy_p1_left dummy_p1_right} {
        pump_run $name left $vdda 0
        pump_run $name right $vdda 0
    }
    foreach name {XMP0_a XMP1_a XMP1_b XMP0_b} {
        pump_run $name right $vdda 0
    }
    pump_run XMP0_a left $track(c1,m0)
    pump_run XMP0_b left $track(c1,m0)
    pump_run XMP1_a left $track(c1,s0)
    pump_run XMP1_b left $track(c1,s0)
    pump_track $track(c1,m0) [pump_sd XMP0_a left] [pump_sd XMP0_b left]
    pump_track $track(c1,s0) [pump_sd XMP1_a left] [pump_sd XMP1_b right]

    # Wire the cascode row
    set strap [pump_strap XMP0C_a [expr {$trunk(pcas) - 0.15}] [pump_gate_edge XMP0C_b right]]
    draw_via1 $trunk(pcas) $strap
    pump_riser $trunk(pcas) $track(c4,pcas) $strap
    foreach name {XMP0C_a XMP0C_b} {
        pump_run $name right $track(c1,m0)
        pump_run $name left $track(c2,iref_p)
    }
    foreach name {XMP1C_a XMP1C_b} {
        pump_run $name right $track(c1,s0)
        pump_run $name left $track(c2,x)
    }
    foreach name {dummy_p2_left dummy_p2_right} {
        pump_run $name left $track(c2,vdda)
        pump_run $name right $track(c2,vdda)
    }
    pump_track $track(c2,iref_p) 0.15 [pump_sd XMP0C_b left]
    draw_via2 $trunk(iref_p) $track(c2,iref_p)
    pump_track $track(c2,x) [pump_sd XMP1C_a left] [pump_sd XMP1C_b left]

    # Run vdda down the left dummy and MP5 source column to the lower well tie
    set column [pump_sd dummy_p1_left left]
    draw_rect metal2 [expr {$column - 0.1}] [expr {$track(c3,vdda) - 0.15}] [expr {$column + 0.1}] $p1
    draw_via2 $column $track(c2,vdda)
    draw_via2 $column $track(c3,vdda)
    pump_track $track(c2,vdda) $column [pump_sd XMPI2 right]
    pump_track $track(c3,vdda) $column [pump_sd dummy_p3_right right]

    # Wire the bias PMOS
    set strap [pump_strap XMP5 [expr {$trunk(iref_p) - 0.15}] [pump_gate_edge XMP2 right]]
    draw_via1 $trunk(iref_p) $strap
    pump_riser $trunk(iref_p) $strap $iref_strap
    pump_diode_tie XMP4 left
    pump_run XMP5 right $track(c3,ncas)
    pump_run XMP2 left $track(c3,vdda)
    pump_run XMP2 right $track(c3,nb)
    pump_run XMP4 left $track(c3,pcas)
    pump_run XMP4 right $track(c3,vdda)
    foreach x [list $column [pump_sd XMP2 left] [pump_sd XMP4 right]] {
        draw_via1 $x $track(c3,vdda)
    }
    pump_track $track(c3,pcas) $trunk(pcas) [pump_sd XMP4 left]
    pump_track $track(c3,ncas) $trunk(ncas) [pump_sd XMP5 right]
    pump_track $track(c3,nb) $trunk(nb) [pump_sd XMP2 right]
    draw_via2 $trunk(pcas) $track(c3,pcas)
    draw_via2 $trunk(ncas) $track(c3,ncas)
    draw_via2 $trunk(nb) $track(c3,nb)

    # Wire the steering pair
    foreach name {dummy_p3_left dummy_p3_right} {
        pump_run $name left $track(c3,vdda)
        pump_run $name right $track(c3,vdda)
    }
    pump_run XMPSC left $track(c3,vc)
    pump_run XMPSC right $track(c3,x)
    pump_run XMPSD left $track(c3,x)
    pump_run XMPSD right $track(c3,vcp)
    pump_gate_riser XMPSC $track(c2,steer_b)
    pump_gate_riser XMPSD $track(c2,steer)

    # Carry x from the cascode drains down to the steering sources
    set column 19.8
    pump_riser $column $track(c3,x) $track(c2,x)
    draw_via2 $column $track(c2,x)
    draw_via2 $column $track(c3,x)
    pump_track $track(c3,x) $column [pump_sd XMPSD left]

    # Wire the dump cascode and MN5
    set strap [pump_strap XMN5 [expr {$trunk(ncas) - 0.15}] [pump_gate_edge XMN4C_b right]]
    draw_via1 $trunk(ncas) $strap
    pump_riser $trunk(ncas) $strap $track(c3,ncas)
    pump_diode_tie XMN5 left
    pump_run XMN5 right $track(c4,vssa)
    pump_run XMN4C_a left $track(c4,d0)
    pump_run XMN4C_a right $track(c3,vcp)
    pump_run XMN4C_b left $track(c3,vcp)
    pump_run XMN4C_b right $track(c4,d0)
    foreach name {dummy_n2_left dummy_n2_right} {
        pump_run $name left $track(c4,vssa)
        pump_run $name right $track(c4,vssa)
    }

    # Wire the dump mirror row
    set strap [pump_strap XMN4_a [expr {$trunk(nb) - 0.15}] [pump_gate_edge XMN4_b right]]
    draw_via1 $trunk(nb) $strap
    pump_riser $trunk(nb) $strap $track(c3,nb)
    pump_diode_tie XMN2 left
    foreach name {dummy_n1_left dummy_n1_right} {
        pump_run $name left $vssa 0
        pump_run $name right $vssa 0
    }
    pump_run XMN4_a left $vssa 0
    pump_run XMN2 right $vssa 0
    pump_run XMN3 right $vssa 0
    pump_run XMN4_b right $vssa 0
    pump_run XMN4_a right $track(c4,d0)
    pump_run XMN4_b left $track(c4,d0)
    pump_run XMN3 left $track(c4,pcas)
    pump_run dummy_n1_right right $track(c4,vssa)
    pump_track $track(c4,d0) [pump_sd XMN4C_a left] [pump_sd XMN4_b left]
    pump_track $track(c4,pcas) $trunk(pcas) [pump_sd XMN3 left]
    pump_track $track(c4,vssa) [pump_sd XMN5 right] [pump_sd dummy_n1_right right]
    draw_via2 $trunk(pcas) $track(c4,pcas)

    # Wire the logic supplies
    foreach {name side} {XMPI1 left XMPN1 right XMPN2 left XMPI2 right} {
        pump_run $name $side $track(c2,vdda)
    }
    foreach {name side} {XMNI1 left XMNN2 right XMNI2 right} {
        pump_run $name $side $track(c4,vssa)
    }

    # Join each logic PMOS gate to the NMOS gate below it
    foreach name {XMPI1 XMPN1 XMPN2 XMPI2} {
        set x [pump_x $name]
        draw_rect metal1 [expr {$x - 0.15}] [expr {$n2 + 2.14}] [expr {$x + 0.15}] [expr {$p3 - 2.14}]
    }

    # Wire trip_hb
    pump_run XMPI1 right $track(c2,trip_hb)
    pump_run XMNI1 right $track(c4,trip_hb)
    set column 31.5
    pump_column $column $track(c2,trip_hb) [pump_sd XMPI1 right] $track(c4,trip_hb) [pump_sd XMNI1 right]
    set x [pump_x XMPN2]
    draw_rect metal2 $column [expr {$track(c3,vdda) - 0.15}] [expr {$x + 0.15}] [expr {$track(c3,vdda) + 0.15}]
    draw_via1 $x $track(c3,vdda)

    # Wire steer_b
    pump_run XMPN1 left $track(c2,steer_b)
    pump_run XMPN2 right $track(c2,steer_b)
    pump_run XMNN1 left $track(c4,steer_b)
    set column 35.5
    pump_column $column $track(c2,steer_b) [pump_x XMPSC] $track(c4,steer_b) [pump_sd XMNN1 left]
    set x [pump_x XMPI2]
    draw_rect metal2 $column [expr {$track(c3,vdda) - 0.15}] [expr {$x + 0.15}] [expr {$track(c3,vdda) + 0.15}]
    draw_via1 $x $track(c3,vdda)

    # Wire steer
    pump_run XMPI2 left $track(c2,steer)
    pump_run XMNI2 left $track(c4,steer)
    set column 37.5
    pump_column $column $track(c2,steer) [pump_x XMPSD] $track(c4,steer) [pump_sd XMNI2 left]

    # Wire nand_mid
    pump_run XMNN1 right $track(c4,nand_mid)
    pump_run XMNN2 left $track(c4,nand_mid)
    pump_track $track(c4,nand_mid) [pump_sd XMNN1 right] [pump_sd XMNN2 left]

    # Bring the logic inputs in from the right edge
    foreach {net name} {trip_h XMPI1 chg_h XMPN1} {
        set x [pump_x $name]
        set y $track(c3,$net)
        draw_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        draw_via1 $x $y
        draw_via2 $x $y
        pump_track $y $x [expr {$width - 0.15}]
    }
    pump_track $track(c3,vc) [pump_sd XMPSC left] [expr {$width - 0.15}]
    pump_track $track(c3,vcp) [pump_sd XMN4C_a right] [expr {$width - 0.15}]

    # Label the ports
    set right [expr {$width - 0.3}]
    set y $track(c2,iref_p)
    draw_port iref_p metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    foreach net {vc vcp chg_h trip_h} {
        set y $track(c3,$net)
        draw_port $net metal3 $right [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    draw_port vdda metal2 0 $top $width $height
    draw_port vssa metal2 0 0 $width 3.0
}

pump_draw
save spurt_pump
