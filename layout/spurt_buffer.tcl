# SPURT buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Set the device sizes (total W and L in um)
array set buffer_size {
    MNI {25 4}    MPI {40 1}    MSW {10 1}    MNT1 {8 4}    MNT2 {8 4}
    MP {48 8}     MN {20 10}    MP3 {12 1}    MP4 {12 1}    MN3 {6 1}     MN4 {6 1}
    MF1 {12 1}    MF2 {2 1}     MA {4 1}      MB {2 1}      MPO {20 1}    MNO {8 1}
    MB0 {8 4}     MT {16 4}     MPBN {4 4}    MPNC {4 4}    MPSW {4 4}    MPAN {8 4}
    MNBN {1 4}    MNPC {1 4}    MNAP {2 4}    MBPC {1.5 8}  MBNC {1 15}   MBSW {1 10}
    MAB1 {3 1}    MAB2 {4 1}    MNB1 {2 1}    MNB2 {2 1}    MKA {1 16}
    RZ {1 100}    CC {18 18}
}

# Set the fingers of plain devices and the units of each half of a matched array
array set buffer_fingers {
    MT 4  MB0 2  MPAN 2  MNT1 2  MNT2 2  MP3 2  MP4 2  MF1 2  MPO 4  MNO 2
}
array set buffer_units {MNI 2 MPI 4 MP 2 MN 2}

proc buffer_square {layer x y half} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a cell made by a kit generator with its origin at x y
proc buffer_place {name generator x y orient args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    set master [instance list celldef $name]
    select cell $name
    delete
    getcell $master $orient child 0 0 parent [draw_um $x] [draw_um $y]
    identify $name
    select clear
}

# Place a MOS device by the lower left corner of its diffusion, with the gate
# contacts on one side only, and return the right edge of the diffusion
proc buffer_mos {name type w l nf x y pads} {
    global buffer_devices
    set top [expr {$pads eq "top"}]
    set width [expr {0.3 + $nf * ($l + 0.38)}]
    # The generator centres the cell on its outline, which reaches 0.19 um further on the contact side
    set shift [expr {$top ? 0.095 : -0.095}]
    buffer_place $name sg13g2::sg13_hv_$type [expr {$x + $width / 2.0}] \
        [expr {$y + $w / 2.0 + $shift}] 0 \
        w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] viagate 0 doports 0
    set buffer_devices($name) [list $x $y $w $l $nf $pads]
    return [expr {$x + $width}]
}

# Place a row of devices from x with a fixed gap; each entry is name type w l nf pads
proc buffer_row {x y gap devices} {
    foreach device $devices {
        lassign $device name type w l nf pads
        set x [expr {[buffer_mos $name $type $w $l $nf $x $y $pads] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc buffer_field {name index} {
    global buffer_devices
    return [lindex $buffer_devices($name) $index]
}

# Return the centre of source/drain strip j
proc buffer_sx {name j} {
    lassign $::buffer_devices($name) x y w l
    return [expr {$x + 0.15 + $j * ($l + 0.38)}]
}

# Return the centre of gate k
proc buffer_gx {name k} {
    lassign $::buffer_devices($name) x y w l
    return [expr {$x + 0.15 + ($k + 0.5) * ($l + 0.38)}]
}

# Return the centre line of the gate contacts
proc buffer_pad {name} {
    lassign $::buffer_devices($name) x y w l nf pads
    if {$pads eq "top"} {return [expr {$y + $w + 0.22}]}
    return [expr {$y - 0.22}]
}

proc buffer_via {cut x y} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $cut]
    foreach layer $layers {buffer_square $layer $x $y 0.15}
    buffer_square $cut $x $y 0.1
    # Widen the Metal3 landing to its minimum area, for a via that ends on no track
    if {$cut eq "via2"} {
        draw_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
}

proc buffer_track {y x1 x2} {
    draw_rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Draw a Metal2 column with a via to Metal3 at both ends
proc buffer_jog {x y1 y2} {
    draw_rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    buffer_via via2 $x $y1
    buffer_via via2 $x $y2
}

# Run strip j of a device on Metal2 to height y, ending on a via (via2, via1 or none)
proc buffer_drop {name j y {cut via2}} {
    lassign $::buffer_devices($name) x0 y0 w
    set x [buffer_sx $name $j]
    draw_rect metal2 [expr {$x - 0.1}] [expr {$y0 + $w / 2.0}] [expr {$x + 0.1}] $y
    if {$cut ne "none"} {buffer_via $cut $x $y}
}

# Lift the gate contact at x (gate 0 by default) to a Metal3 track at height y
proc buffer_gate {name y {x ""}} {
    if {$x eq ""} {set x [buffer_gx $name 0]}
    set pad [buffer_pad $name]
    set out [expr {[buffer_field $name 5] eq "top" ? 1 : -1}]
    draw_rect metal1 [expr {$x - 0.15}] [expr {$pad - 0.08 * $out}] \
        [expr {$x + 0.15}] [expr {$pad + 0.42 * $out}]
    buffer_square via1 $x [expr {$pad + 0.25 * $out}] 0.1
    draw_rect metal2 [expr {$x - 0.15}] [expr {$pad + 0.1 * $out}] [expr {$x + 0.15}] $y
    buffer_via via2 $x $y
}

# Strap the gate contacts from gate k1 of one device to gate k2 of another on Metal1
proc buffer_strap {first k1 last k2} {
    set pad [buffer_pad $first]
    draw_rect metal1 [expr {[buffer_gx $first $k1] - [buffer_field $first 3] / 2.0 + 0.02}] \
        [expr {$pad - 0.08}] [expr {[buffer_gx $last $k2] + [buffer_field $last 3] / 2.0 - 0.02}] \
        [expr {$pad + 0.08}]
}

# Join the gate contact to the end of strip j, for diodes and dummies
proc buffer_bridge {name j} {
    lassign $::buffer_devices($name) x y w l nf pads
    set gate [buffer_gx $name [expr {$j == 0 ? 0 : $j - 1}]]
    set strip [buffer_sx $name $j]
    set pad [buffer_pad $name]
    if {$pads eq "top"} {
        set y1 [expr {$y + $w - 0.2}]
        set y2 [expr {$pad + 0.08}]
    } else {
        set y1 [expr {$pad - 0.08}]
        set y2 [expr {$y + 0.2}]
    }
    draw_rect metal1 [expr {min($gate, $strip) - 0.15}] $y1 [expr {max($gate, $strip) + 0.15}] $y2
}

# Join the facing strips of two neighbouring devices on Metal1
proc buffer_link {left right y} {
    draw_rect metal1 [expr {[buffer_sx $left [buffer_field $left 4]] - 0.15}] [expr {$y - 0.25}] \
        [expr {[buffer_sx $right 0] + 0.15}] [expr {$y + 0.25}]
}

proc buffer_tap {kind x1 y1 x2 y2} {
    draw_rect hv${kind}sd $x1 $y1 $x2 $y2
    draw_rect hv${kind}sc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    draw_rect metal1 $x1 $y1 $x2 $y2
}

# Draw a closed substrate-tie ring, 1 um wide, joined to the vssa rail below it on Metal1
proc buffer_ring {x1 y1 x2 y2 rail} {
    buffer_tap p $x1 $y1 $x2 [expr {$y1 + 1.0}]
    buffer_tap p $x1 [expr {$y2 - 1.0}] $x2 $y2
    buffer_tap p $x1 $y1 [expr {$x1 + 1.0}] $y2
    buffer_tap p [expr {$x2 - 1.0}] $y1 $x2 $y2
    draw_rect metal1 $x1 $rail [expr {$x1 + 1.0}] $y1
    draw_rect metal1 [expr {$x2 - 1.0}] $rail $x2 $y1
}

# Stack vias from Metal3 up to Metal5, and to TopMetal1 when asked
proc buffer_stack {x y {top 0}} {
    foreach {cut layer} {via3 metal3 via4 metal4} {
        buffer_square $layer $x $y 0.4
        buffer_square $cut $x $y 0.2
    }
    buffer_square metal5 $x $y 0.8
    if {$top} {buffer_square via5 $x $y 0.5}
}

# Wire an input pair array in order: a dummy is shorted to dummy_y, units A and B go to their gate and drain tracks
proc buffer_pair_wire {prefix roles dummy_y dummy_cut gate_a gate_b tail drain_a drain_b} {
    set i 0
    foreach role $roles {
        set name $prefix$i
        switch $role {
            D {
                buffer_bridge $name 0
                buffer_drop $name 0 $dummy_y $dummy_cut
                buffer_drop $name 1 $dummy_y $dummy_cut
            }
            A {
                buffer_gate $name $gate_a
                buffer_drop $name 0 $tail
                buffer_drop $name 1 $drain_a
            }
            B {
                buffer_gate $name $gate_b
                buffer_drop $name 0 $tail
                buffer_drop $name 1 $drain_b
            }
        }
        incr i
    }
}

proc buffer_draw {} {
    global buffer_size buffer_fingers buffer_units

    # Start from an empty cell in memory, so that no spurt_buffer.mag on disk is read
    if {[lsearch -exact [cellname list allcells] spurt_buffer] >= 0} {
        cellname delete spurt_buffer
    }
    cellname create spurt_buffer
    load spurt_buffer

    set width 170.0
    set height 86.0
    set vdda_bottom [expr {$height - 3.0}]
    set vdda_tie 84.5

    # Derive unit and finger sizes
    foreach name [array names buffer_size] {
        lassign $buffer_size($name) w l
        set nf($name) 1
        if {[info exists buffer_fingers($name)]} {set nf($name) $buffer_fingers($name)}
        set count $nf($name)
        if {[info exists buffer_units($name)]} {set count $buffer_units($name)}
        set uw($name) [expr {double($w) / $count}]
        set ul($name) $l
    }

    # Set the tracks of the input block
    array set lb {
        vout 4.2  tailn 7.2  vinn 22.0  vinp 22.7  fa1 23.4  fa2 24.1
        b1 24.8  b2 25.5  swd 26.2  ga 43.2  gb 43.9  tailp 44.6
        vsw 45.3
    }

    # Set the tracks between the NMOS rows and between the PMOS rows
    array set n {
        vsw 34.4  vbn 35.1  vbnc 35.8  vabn 36.5  vbpc 37.2  vabp 37.9
        d1 38.6  c1 39.3  d2 40.0  c2 40.7  vout 41.4
    }
    array set p {
        fa1 50.6  fa2 51.3  vdda 52.0  vabn 52.7  vsw 53.4  vbn 54.1
        vbnc 54.8  vbpc 55.5  vabp 56.2  ibias 56.9
    }

    # Draw the supply rails and their ties
    foreach layer {metal1 metal2} {
        draw_rect $layer 0 0 $width 3.0
        draw_rect $layer 0 $vdda_bottom $width $height
    }
    draw_rect via1 50.0 1.3 [expr {$width - 1.0}] 1.7
    draw_rect via1 3.5 84.3 [expr {$width - 1.0}] 84.7
    buffer_tap p 50.0 1.0 [expr {$width - 1.0}] 2.0
    draw_rect nwell 2.5 77.58 $width $height
    buffer_tap n 3.5 84.0 [expr {$width - 1.0}] 85.0

    # Place the NMOS input pair: dummy, MNI1 MNI2 MNI2 MNI1, dummy
    set x 7.7
    foreach i {0 1 2 3 4 5} {
        set x [expr {[buffer_mos xni$i nmos $uw(MNI) $ul(MNI) 1 $x 8.5 top] + 1.0}]
    }
    buffer_pair_wire xni {D A B B A D} 3.0 none $lb(vinn) $lb(vinp) $lb(tailn) $lb(fa1) $lb(fa2)

    # Place the PMOS input pair in its own well: MSW, dummy, MPI1 MPI2 MPI2 MPI1 MPI1 MPI2 MPI2 MPI1, dummy
    buffer_mos xsw pmos $uw(MSW) $ul(MSW) 1 9.5 32.3 top
    set x 12.18
    foreach i {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {[buffer_mos xpi$i pmos $uw(MPI) $ul(MPI) 1 $x 32.3 top] + 1.0}]
    }
    draw_rect nwell 6.98 31.68 40.7 42.92
    foreach x {8.1 39.5} {
        buffer_tap n [expr {$x - 0.5}] 32.3 [expr {$x + 0.5}] 42.3
        buffer_square via1 $x 42.0 0.1
        draw_rect metal2 [expr {$x - 0.15}] 41.85 [expr {$x + 0.15}] $lb(tailp)
        buffer_via via2 $x $lb(tailp)
    }
    buffer_gate xsw $lb(vsw)
    buffer_drop xsw 0 $lb(tailp)
    buffer_drop xsw 1 $lb(swd)
    buffer_pair_wire xpi {D A B B A A B B A D} $lb(tailp) via2 $lb(ga) $lb(gb) $lb(tailp) $lb(b1) $lb(b2)

    # Tie the PMOS pair gates to the inputs
    buffer_jog 6.0 $lb(ga) $lb(vinn)
    buffer_jog 6.8 $lb(gb) $lb(vinp)

    # Surround both input pairs with a substrate-tie ring
    buffer_ring 3.0 5.0 45.0 47.5 3.0

    # Place the tail source MT under the vdda rail, with its drains between the pair's source strips
    buffer_mos xmt pmos $uw(MT) $ul(MT) $nf(MT) 8.5 78.2 bottom
    buffer_strap xmt 0 xmt 3
    buffer_gate xmt $p(ibias)
    foreach j {0 2 4} {buffer_drop xmt $j $vdda_bottom none}
    foreach j {1 3} {buffer_drop xmt $j $lb(tailp)}

    # Place the keep-alive source MKA beside MT, with its drain on a column down to swd
    buffer_mos xka pmos $uw(MKA) $ul(MKA) $nf(MKA) 27.3 78.2 bottom
    buffer_gate xka $p(ibias)
    buffer_drop xka 0 $vdda_bottom none
    buffer_drop xka 1 $lb(swd)

    # Draw the input block tracks and ports
    buffer_track $lb(vinn) 0.15 [buffer_gx xni4 0]
    buffer_track $lb(vinp) 0.15 [buffer_gx xni3 0]
    draw_port vinn metal3 0 [expr {$lb(vinn) - 0.15}] 1.0 [expr {$lb(vinn) + 0.15}]
    draw_port vinp metal3 0 [expr {$lb(vinp) - 0.15}] 1.0 [expr {$lb(vinp) + 0.15}]
    buffer_track $lb(vout) 0.15 46.2
    draw_port vout metal3 0 [expr {$lb(vout) - 0.15}] 1.0 [expr {$lb(vout) + 0.15}]
    buffer_track $lb(ga) 6.0 [buffer_gx xpi8 0]
    buffer_track $lb(gb) 6.8 [buffer_gx xpi7 0]
    buffer_track $lb(tailp) 8.1 39.5
    buffer_track $lb(vsw) [buffer_gx xsw 0] 48.6
    buffer_track $lb(fa1) [buffer_sx xni1 1] 47.0
    buffer_track $lb(fa2) [buffer_sx xni2 1] 47.8

    # Place the folding and output rows
    set end [buffer_row 52.0 9.2 1.0 [list \
        [list xmn0 nmos $uw(MN) $ul(MN) 1 bottom] \
        [list xmn1 nmos $uw(MN) $ul(MN) 1 top] \
        [list xmn2 nmos $uw(MN) $ul(MN) 1 top] \
        [list xmn3 nmos $uw(MN) $ul(MN) 1 top] \
        [list xmn4 nmos $uw(MN) $ul(MN) 1 top] \
        [list xmn5 nmos $uw(MN) $ul(MN) 1 bottom]]]
    set x_tie [expr {$end + 0.8}]
    buffer_row [expr {$end + 1.6}] 9.2 1.2 [list \
        [list xnt1 nmos $uw(MNT1) $ul(MNT1) $nf(MNT1) top] \
        [list xnt2 nmos $uw(MNT2) $ul(MNT2) $nf(MNT2) top]]
    set end [buffer_row 52.0 27.6 1.2 [list \
        [list xbsw nmos $uw(MBSW) $ul(MBSW) 1 top] \
        [list xbnc nmos $uw(MBNC) $ul(MBNC) 1 top] \
        [list xnbn nmos $uw(MNBN) $ul(MNBN) 1 top] \
        [list xnpc nmos $uw(MNPC) $ul(MNPC) 1 top] \
        [list xnap nmos $uw(MNAP) $ul(MNAP) 1 top] \
        [list xnb1 nmos $uw(MNB1) $ul(MNB1) 1 top] \
        [list xnb2 nmos $uw(MNB2) $ul(MNB2) 1 top] \
        [list xn3 nmos $uw(MN3) $ul(MN3) 1 top] \
        [list xn4 nmos $uw(MN4) $ul(MN4) 1 top] \
        [list xf2 nmos $uw(MF2) $ul(MF2) 1 top] \
        [list xb nmos $uw(MB) $ul(MB) 1 top] \
        [list xno nmos $uw(MNO) $ul(MNO) $nf(MNO) top]]]
    buffer_row 119.5 44.0 1.2 [list \
        [list xp3 pmos $uw(MP3) $ul(MP3) $nf(MP3) bottom] \
        [list xp4 pmos $uw(MP4) $ul(MP4) $nf(MP4) bottom] \
        [list xf1 pmos $uw(MF1) $ul(MF1) $nf(MF1) bottom] \
        [list xa pmos $uw(MA) $ul(MA) 1 bottom] \
        [list xpo pmos $uw(MPO) $ul(MPO) $nf(MPO) bottom]]
    set end [buffer_row 52.0 58.2 1.0 [list \
        [list xmp0 pmos $uw(MP) $ul(MP) 1 top] \
        [list xmp1 pmos $uw(MP) $ul(MP) 1 bottom] \
        [list xmp2 pmos $uw(MP) $ul(MP) 1 bottom] \
        [list xmp3 pmos $uw(MP) $ul(MP) 1 bottom] \
        [list xmp4 pmos $uw(MP) $ul(MP) 1 bottom] \
        [list xmp5 pmos $uw(MP) $ul(MP) 1 top]]]
    set x_feed [expr {$end + 1.7}]
    set end [buffer_row [expr {$end + 3.42}] 58.2 1.0 [list \
        [list xb0 pmos $uw(MB0) $ul(MB0) $nf(MB0) bottom] \
        [list xpan pmos $uw(MPAN) $ul(MPAN) $nf(MPAN) bottom] \
        [list xpsw pmos $uw(MPSW) $ul(MPSW) 1 bottom] \
        [list xpbn pmos $uw(MPBN) $ul(MPBN) 1 bottom] \
        [list xpnc pmos $uw(MPNC) $ul(MPNC) 1 bottom]]]
    buffer_row [expr {$end + 1.2}] 58.2 1.0 [list \
        [list xbpc pmos $uw(MBPC) $ul(MBPC) 1 bottom] \
        [list xab1 pmos $uw(MAB1) $ul(MAB1) 1 bottom] \
        [list xab2 pmos $uw(MAB2) $ul(MAB2) 1 bottom]]
    draw_rect nwell 51.38 55.38 [expr {[buffer_sx xab2 1] + 0.77}] $height
    buffer_tap n 52.0 56.0 [expr {[buffer_sx xab2 1] - 0.5}] 57.0
    draw_rect nwell [expr {[buffer_sx xp3 0] - 0.77}] 43.38 [expr {[buffer_sx xpo 4] + 0.77}] 57.58

    # Tie the second NMOS row, fed from the vssa rail between the first row's arrays
    buffer_tap p 51.5 26.0 [expr {$x_tie + 0.5}] 27.0
    draw_rect metal2 [expr {$x_tie - 0.15}] 3.0 [expr {$x_tie + 0.15}] 26.5
    buffer_via via1 $x_tie 26.5

    # Wire the NMOS mirror array: dummy, MN1 MN2 MN2 MN1, dummy
    foreach name {xmn0 xmn5} {
        buffer_bridge $name 0
        buffer_drop $name 0 3.0 none
        buffer_drop $name 1 3.0 none
    }
    foreach name {xmn1 xmn2 xmn3 xmn4} net {b1 b2 b2 b1} {
        buffer_drop $name 0 3.0 none
        buffer_drop $name 1 $lb($net)
    }
    buffer_strap xmn1 0 xmn4 0
    set x_d1 [expr {([buffer_sx xnb2 1] + [buffer_sx xn3 0]) / 2.0}]
    buffer_gate xmn4 $n(d1) $x_d1

    # Wire the tail mirror MNT1 MNT2
    buffer_strap xnt1 0 xnt1 1
    buffer_bridge xnt1 1
    buffer_drop xnt1 1 $lb(swd)
    buffer_strap xnt2 0 xnt2 1
    buffer_gate xnt2 $lb(swd)
    buffer_drop xnt2 1 $lb(tailn)
    foreach name {xnt1 xnt2} {
        buffer_drop $name 0 3.0 none
        buffer_drop $name 2 3.0 none
    }

    # Wire the second NMOS row: bias, cascodes, class-AB control, output
    foreach name {xbsw xbnc xnbn xnb1} {buffer_bridge $name 1}
    buffer_bridge xnb2 1
    buffer_link xnb1 xnb2 28.6
    foreach name {xbsw xbnc xnbn xnpc xnap xnb1 xno} {buffer_drop $name 0 26.5 via1}
    buffer_drop xno 2 26.5 via1
    buffer_drop xbsw 1 $n(vsw)
    buffer_drop xbnc 1 $n(vbnc)
    buffer_drop xnbn 1 $n(vbn)
    buffer_gate xnpc $n(vbn)
    buffer_drop xnpc 1 $n(vbpc)
    buffer_gate xnap $n(vbn)
    buffer_drop xnap 1 $n(vabp)
    buffer_drop xnb2 1 $n(vabn)
    buffer_gate xn3 $n(vbnc)
    buffer_gate xn4 $n(vbnc)
    buffer_drop xn3 0 $lb(b1)
    buffer_drop xn3 1 $n(d1)
    buffer_drop xn4 0 $lb(b2)
    buffer_drop xn4 1 $n(d2)
    buffer_gate xf2 $n(vabn)
    buffer_drop xf2 0 $n(d1)
    buffer_drop xf2 1 $n(c1)
    buffer_gate xb $n(vabn)
    buffer_drop xb 0 $n(d2)
    buffer_drop xb 1 $n(c2)
    buffer_strap xno 0 xno 1
    buffer_gate xno $n(d2)
    buffer_drop xno 1 $n(vout)

    # Wire the second PMOS row: cascodes, floating control, output
    buffer_strap xp3 0 xp4 1
    buffer_gate xp3 $n(vbpc)
    buffer_strap xf1 0 xa 0
    buffer_gate xf1 $n(vabp)
    buffer_strap xpo 0 xpo 3
    buffer_gate xpo $n(c2)
    foreach j {0 2} {
        buffer_drop xp3 $j $p(fa1)
        buffer_drop xp4 $j $p(fa2)
        buffer_drop xf1 $j $n(c1)
    }
    buffer_drop xp3 1 $n(c1)
    buffer_drop xp4 1 $n(c2)
    buffer_drop xf1 1 $n(d1)
    buffer_drop xa 0 $n(c2)
    buffer_drop xa 1 $n(d2)
    foreach j {0 2 4} {buffer_drop xpo $j $p(vdda)}
    foreach j {1 3} {buffer_drop xpo $j $n(vout)}
    draw_rect metal2 [expr {$x_feed - 0.3}] $p(vdda) [expr {$x_feed + 0.3}] $vdda_bottom
    buffer_via via2 $x_feed $p(vdda)
    buffer_square via1 $x_feed 56.5 0.1

    # Wire the PMOS current sources: dummy, MP1 MP2 MP2 MP1, dummy, then the bias mirrors
    foreach name {xmp0 xmp5} {
        buffer_bridge $name 0
        buffer_drop $name 0 $vdda_bottom none
        buffer_drop $name 1 $vdda_bottom none
    }
    foreach name {xmp1 xmp2 xmp3 xmp4} net {fa1 fa2 fa2 fa1} {
        buffer_drop $name 0 $vdda_bottom none
        buffer_drop $name 1 $p($net)
    }
    buffer_strap xmp1 0 xpnc 0
    buffer_gate xb0 $p(ibias)
    foreach name {xb0 xpan} {
        buffer_drop $name 0 $vdda_bottom none
        buffer_drop $name 2 $vdda_bottom none
    }
    foreach name {xpsw xpbn xpnc xbpc xab1} {buffer_drop $name 0 $vdda_bottom none}
    buffer_drop xb0 1 $p(ibias)
    buffer_drop xpan 1 $p(vabn)
    buffer_drop xpsw 1 $p(vsw)
    buffer_drop xpbn 1 $p(vbn)
    buffer_drop xpnc 1 $p(vbnc)
    foreach name {xbpc xab1 xab2} {buffer_bridge $name 1}
    buffer_drop xbpc 1 $p(vbpc)
    buffer_link xab1 xab2 59.6
    buffer_drop xab2 1 $p(vabp)

    # Bring the bias nets down from the PMOS channel to the NMOS channel
    foreach net {vabn vsw vbn vbnc vbpc vabp} x {63.5 64.3 65.1 65.9 66.7 67.5} {
        buffer_jog $x $p($net) $n($net)
        set jog($net) $x
    }

    # Run the gap column between the input block and the folding rows
    buffer_jog 46.2 $lb(vout) $n(vout)
    buffer_jog 47.0 $lb(fa1) $p(fa1)
    buffer_jog 47.8 $lb(fa2) $p(fa2)
    buffer_jog 48.6 $lb(vsw) $p(vsw)

    # Draw the channel tracks
    buffer_track $lb(tailn) [buffer_sx xni1 0] [buffer_sx xnt2 1]
    buffer_track $lb(b1) [buffer_sx xpi1 1] [buffer_sx xmn4 1]
    buffer_track $lb(b2) [buffer_sx xpi2 1] [buffer_sx xn4 0]
    buffer_track $lb(swd) [buffer_sx xsw 1] [buffer_gx xnt2 0]
    buffer_track $n(vsw) [buffer_sx xbsw 1] $jog(vsw)
    buffer_track $n(vbn) $jog(vbn) [buffer_gx xnap 0]
    buffer_track $n(vbnc) $jog(vbnc) [buffer_gx xn4 0]
    buffer_track $n(vabn) $jog(vabn) [buffer_gx xb 0]
    buffer_track $n(vbpc) $jog(vbpc) [buffer_gx xp3 0]
    buffer_track $n(vabp) $jog(vabp) [buffer_gx xf1 0]
    buffer_track $n(d1) $x_d1 [buffer_sx xf1 1]
    buffer_track $n(c1) [buffer_sx xf2 1] [buffer_sx xf1 2]
    buffer_track $n(d2) [buffer_sx xn4 1] 144.0
    buffer_track $n(c2) [buffer_sx xb 1] 146.4
    buffer_track $n(vout) 46.2 [buffer_sx xpo 3]
    buffer_track $p(fa1) 47.0 [buffer_sx xp3 2]
    buffer_track $p(fa2) 47.8 [buffer_sx xp4 2]
    buffer_track $p(vdda) $x_feed [buffer_sx xpo 4]
    buffer_track $p(vabn) $jog(vabn) [buffer_sx xpan 1]
    buffer_track $p(vsw) 48.6 [buffer_sx xpsw 1]
    buffer_track $p(vbn) $jog(vbn) [buffer_sx xpbn 1]
    buffer_track $p(vbnc) $jog(vbnc) [buffer_sx xpnc 1]
    buffer_track $p(vbpc) $jog(vbpc) [buffer_sx xbpc 1]
    buffer_track $p(vabp) $jog(vabp) [buffer_sx xab2 1]
    buffer_track $p(ibias) [buffer_gx xmt 0] [expr {$width - 0.15}]
    draw_port ibias metal3 [expr {$width - 1.0}] [expr {$p(ibias) - 0.15}] $width [expr {$p(ibias) + 0.15}]

    # Lay the Miller resistors along the vssa rail, with their vout ends on the gap column
    lassign $buffer_size(RZ) w l
    set x_rz [expr {46.2 + $l / 2.0 + 0.24}]
    foreach name {xrz1 xrz2} y {4.75 6.75} {
        buffer_place $name sg13g2::rppd $x_rz $y 90 w $w l $l m 1 bar 0 guard 0
    }
    set x_cz [expr {$x_rz + $l / 2.0 + 0.24}]

    # Place the Miller capacitors at the right end, top plates on c2 and d2
    lassign $buffer_size(CC) w l
    buffer_place xcc1 sg13g2::cap_cmim 159.0 39.2 0 w $w l $l m 1
    buffer_place xcc2 sg13g2::cap_cmim 159.0 18.8 0 w $w l $l m 1
    buffer_stack 146.4 $n(c2) 1
    draw_rect metal6 145.4 39.6 150.6 41.8
    buffer_stack 144.0 26.3 1
    draw_rect metal6 143.0 25.2 150.6 27.4
    draw_rect metal3 143.85 26.3 144.15 $n(d2)

    # Join the bottom plates to the resistors
    draw_rect metal5 168.4 38.0 169.8 40.4
    buffer_stack 169.2 39.2
    draw_rect metal3 169.05 4.6 169.35 39.2
    buffer_track 4.75 $x_cz 169.2
    buffer_square via2 $x_cz 4.75 0.1
    draw_rect metal5 157.7 7.7 159.3 9.6
    buffer_stack 158.5 8.5
    draw_rect metal3 158.35 6.6 158.65 8.5
    buffer_track 6.75 $x_cz 158.5
    buffer_square via2 $x_cz 6.75 0.1

    # Label the supply ports
    draw_port vdda metal2 0 $vdda_bottom $width $height
    draw_port vssa metal2 0 0 $width 3.0

    select clear
    save spurt_buffer
    puts "spurt_buffer: drawn, $width um by $height um"
}

buffer_draw
