# SPURT input mux layout

source [file join [file dirname [file normalize [info script]]] spurt_ls.tcl]

proc mux_draw {} {
    load spurt_mux
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # Floorplan: TG/reset slices on the south edge with the hold stack and DSW east of them, Metal3 tracks,
    # then two rows of level shifters on the north edge and the supply columns on the east edge.
    # The upper row sits 0.6 um east of the lower, so the lower row's inputs pass beside the upper row's.
    # The power-down shifter stands alone in a third row above vc, between the hold stack's riser and DSW.
    foreach {name value} {width 44.4 height 86.0 low_x 0.4 low_y 53.0 high_x 1.0 high_y 69.0 y_bus 10.82
            y_hold 6.0 y_vc 30.5 x_dsw 41.0 x_vssa 41.8 x_vdda 42.8 x_vddl 43.8
            pd_x 30.4 pd_y 31.5 x_pd 37.2 y_pd_h 31.75 y_pd_hb 32.5} {set $name $value}
    foreach k {0 1 2 3} {
        set track(sel${k}_h) [expr {45.0 + 1.2 * $k}]
        set track(sel${k}_hb) [expr {45.6 + 1.2 * $k}]
    }

    # Place the level shifters
    foreach {name row k} {xsel0 low 0 xsel1 low 1 xsel2 low 2 xsel3 low 3
            xd1 high 0 xd0 high 1 xdsw high 2 xchg high 3 xpd pd 0} {
        set x [expr {[set ${row}_x] + 10.0 * $k}]
        set y [set ${row}_y]
        box values 0 0 0 0
        getcell spurt_ls child 0 0 parent [draw_um $x] [draw_um $y]
        identify $name
        set ls($name) [list $x $y]
    }

    # Slices: MNR and MNT in a substrate ring with MNR's source on it, MPT in a well ring, neighbours share a ring side
    foreach k {0 1 2 3} {
        set x [expr {4.0 + 5.0 * $k}]
        draw_mos MNR$k nmos 2 0.45 1 [expr {$x - 0.415}] 4.6 top
        draw_mos MNT$k nmos 2 0.45 2 $x 7.4 top
        draw_mos MPT$k pmos 4 0.45 2 $x 14.94 top
        draw_ring p [expr {$x - 3.0}] 2.0 [expr {$x + 3.0}] 10.2
        draw_ring n [expr {$x - 3.0}] 11.44 [expr {$x + 3.0}] 18.74

        # Strap MNR's source to the ring on Metal1 and to the vssa rail on Metal2
        draw_rect metal1 [expr {$x - 0.15}] 2.5 [expr {$x + 2.0}] 5.5
        draw_rect metal2 [expr {$x - 0.44}] 2.5 [expr {$x + 0.44}] 5.57

        # Take MNR and MPT gates to the sel_hb riser east of the devices, MNT gates to the sel_h riser west
        draw_rect metal1 [expr {$x - 0.62}] 5.74 [expr {$x + 1.5}] 5.90
        draw_rect metal1 [expr {$x - 1.5}] 8.54 [expr {$x + 0.62}] 8.70
        draw_rect metal1 [expr {$x - 0.62}] 17.08 [expr {$x + 1.5}] 17.24
        draw_via1 [expr {$x + 1.35}] 5.9
        draw_via1 [expr {$x + 1.35}] 17.25
        draw_via1 [expr {$x - 1.35}] 8.7
        draw_drop [expr {$x + 1.35}] 5.9 $track(sel${k}_hb)
        draw_drop [expr {$x - 1.35}] 8.7 $track(sel${k}_h)

        # Join the electrode strips in two columns and bring them to the pin on the south edge
        foreach side {-0.83 0.83} {
            draw_vwire metal2 [expr {$x + $side}] 3.45 14.94 0.2
            draw_via2 [expr {$x + $side}] 3.45
        }
        draw_hwire metal3 [expr {$x - 0.98}] [expr {$x + 0.98}] 3.45

        # Widen MNR's drain and lift it to a Metal3 plate over the pin
        # An electrode tied to vdda drives up to 1.6 mA through MNR, and every strap and cut on
        # the reset path is sized for that by the kit's current-density limits.
        draw_rect metal1 [expr {$x - 1.75}] 3.67 [expr {$x - 0.68}] 5.45
        draw_rect metal2 [expr {$x - 1.75}] 3.3 [expr {$x - 0.68}] 5.57
        foreach y {4.0 4.5 5.0} {
            draw_via1 [expr {$x - 1.5}] $y
            foreach dx {-1.5 -1.0} {draw_via2 [expr {$x + $dx}] $y}
        }
        draw_rect metal3 [expr {$x - 1.75}] 0 [expr {$x + 0.15}] 5.3
        draw_port ch$k metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 3.6

        # Join the vc strips and drop them to the vc bus
        draw_vwire metal2 $x 7.4 14.94
        draw_via2 $x $y_bus
    }

    # Tie the substrate rings to the vssa rail, and the well rings to vdda
    for {set x 1.5} {$x < 32.0} {set x [expr {$x + 0.5}]} {draw_via1 $x 2.5}
    draw_rect nwell 0.38 10.82 22.62 19.36
    draw_rect metal1 22.0 17.94 [expr {$x_vdda + 0.3}] 18.54
    draw_via1 $x_vdda 18.24

    # Hold stack MNH3..MNH0 from vssa to vc, then DSW from vc to vssa, in one substrate ring
    draw_ring p 21.0 2.0 32.0 10.2
    foreach {name x} {MNH3 23.0 MNH2 24.5 MNH1 26.0 MNH0 27.5} {
        draw_mos $name nmos 1 0.45 1 $x $y_hold top
        draw_via1 $x 6.9
    }
    draw_mos MND nmos 2 0.45 1 29.0 $y_hold top
    foreach x {23.415 24.915 26.415 27.915} {draw_hwire metal2 $x [expr {$x + 0.67}] $y_hold}
    foreach x {22.585 29.415} {draw_vwire metal2 $x 2.9 $y_hold}
    foreach k {0 1 2 3} {draw_drop [expr {27.5 - 1.5 * $k}] 6.9 $track(sel${k}_hb)}

    # Run vc from the slices and the hold stack to the east edge, low and away from the level shifters
    draw_via2 28.25 $y_hold
    draw_hwire metal3 3.85 28.4 $y_bus
    draw_vwire metal3 28.25 $y_hold $y_vc
    draw_hwire metal3 28.1 $width $y_vc
    draw_port vc metal3 [expr {$width - 0.3}] [expr {$y_vc - 0.15}] $width [expr {$y_vc + 0.15}]

    # Bring dsw_h from the upper row down the east side to the DSW gate
    draw_rect metal1 28.795 7.14 30.05 7.30
    draw_via1 29.9 7.3
    draw_vwire metal2 29.9 7.3 25.0
    draw_hwire metal2 29.75 [expr {$x_dsw + 0.15}] 25.0
    set x [expr {[lindex $ls(xdsw) 0] + 9.415}]
    draw_vwire metal2 $x_dsw 25.0 68.2
    draw_hwire metal2 [expr {$x - 0.15}] [expr {$x_dsw + 0.15}] 68.2
    draw_vwire metal2 $x 68.2 [expr {$high_y + 0.25}]

    # Join each select output to its slice and hold gates on its Metal3 track
    foreach k {0 1 2 3} {
        set x [lindex $ls(xsel$k) 0]
        draw_drop [expr {$x + 9.415}] [expr {$low_y + 0.25}] $track(sel${k}_h)
        draw_drop [expr {$x + 0.585}] [expr {$low_y + 0.25}] $track(sel${k}_hb)
        set slice [expr {4.0 + 5.0 * $k}]
        draw_hwire metal3 [expr {$slice - 1.5}] [expr {$x + 9.565}] $track(sel${k}_h)
        set ends [list [expr {$x + 0.585}] [expr {$slice + 1.35}] [expr {27.5 - 1.5 * $k}]]
        set y $track(sel${k}_hb)
        draw_path metal3 [tcl::mathfunc::min {*}$ends] $y [tcl::mathfunc::max {*}$ends] $y
    }

    # Take d1_hb and d0_hb to the west edge, chg_h to the east edge
    set x [expr {$high_x + 0.585}]
    draw_drop $x [expr {$high_y + 0.25}] 67.0
    draw_hwire metal3 0 [expr {$x + 0.15}] 67.0
    set x [expr {$high_x + 10.585}]
    draw_vwire metal2 $x 67.6 [expr {$high_y + 0.25}]
    draw_hwire metal2 2.35 [expr {$x + 0.15}] 67.6
    draw_via2 2.5 67.6
    draw_hwire metal3 0 2.65 67.6
    draw_port d1_hb metal3 0 66.85 0.3 67.15
    draw_port d0_hb metal3 0 67.45 0.3 67.75
    set x [expr {$high_x + 39.415}]
    draw_via2 $x [expr {$high_y + 0.3}]
    draw_hwire metal3 [expr {$x - 0.15}] $width [expr {$high_y + 0.3}]
    draw_port chg_h metal3 [expr {$width - 0.3}] [expr {$high_y + 0.15}] $width [expr {$high_y + 0.45}]

    # Strap the level-shifter rails to vssa, vdda and vddl columns on the east side
    draw_vwire metal2 $x_vssa 2.9 [expr {$high_y + 0.5}] 0.6
    draw_vwire metal2 $x_vdda 17.94 83.1 0.6
    draw_vwire metal2 $x_vddl 20.2 [expr {$high_y + 12.7}] 0.6
    foreach {row end} [list $low_y [expr {$low_x + 40.0}] $high_y [expr {$high_x + 40.0}]] {
        foreach {x rail} [list $x_vssa 0.25 $x_vdda 7.3 $x_vddl 12.4] {
            set y [expr {$row + $rail}]
            draw_rect metal1 $end [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
            draw_via1 $x $y
        }
    }

    # Strap the power-down shifter's rails to the same columns
    foreach {x rail} [list $x_vssa 0.25 $x_vdda 7.3 $x_vddl 12.4] {
        set y [expr {$pd_y + $rail}]
        draw_rect metal1 [expr {$pd_x + 10.0}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        draw_via1 $x $y
    }

    # Bring pd down beside the rows, under the select tracks on Metal2, and onto its shifter's input
    set x [expr {$pd_x + 5.415}]
    set y [expr {$pd_y + 9.1}]
    draw_via2 $x $y
    draw_hwire metal3 [expr {$x - 0.15}] [expr {$x_pd + 0.15}] $y
    draw_vwire metal3 $x_pd $y 44.4
    draw_via2 $x_pd 44.4
    draw_vwire metal2 $x_pd 44.4 51.5
    draw_via2 $x_pd 51.5
    draw_vwire metal3 $x_pd 51.5 $height
    draw_port pd metal3 [expr {$x_pd - 0.15}] [expr {$height - 0.5}] [expr {$x_pd + 0.15}] $height

    # Take pd_h and pd_hb to the west edge on Metal3, above vc
    set x [expr {$pd_x + 9.415}]
    draw_via2 $x $y_pd_h
    draw_hwire metal3 0 [expr {$x + 0.15}] $y_pd_h
    set x [expr {$pd_x + 0.585}]
    draw_via2 $x $y_pd_hb
    draw_hwire metal3 0 [expr {$x + 0.15}] $y_pd_hb
    draw_port pd_h metal3 0 [expr {$y_pd_h - 0.15}] 0.3 [expr {$y_pd_h + 0.15}]
    draw_port pd_hb metal3 0 [expr {$y_pd_hb - 0.15}] 0.3 [expr {$y_pd_hb + 0.15}]

    # Drop the logic inputs from the north edge onto the level-shifter inputs
    foreach {name cell} {sel0 xsel0 sel1 xsel1 sel2 xsel2 sel3 xsel3 d1 xd1 d0 xd0 dsw xdsw chg xchg} {
        lassign $ls($cell) x y
        set x [expr {$x + 5.415}]
        draw_vwire metal3 $x [expr {$y + 9.1}] $height
        draw_via2 $x [expr {$y + 9.1}]
        draw_port $name metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }
    draw_vwire metal3 $x_vddl [expr {$high_y + 12.4}] $height
    draw_via2 $x_vddl [expr {$high_y + 12.4}]
    draw_port vddl metal3 [expr {$x_vddl - 0.15}] [expr {$height - 0.5}] [expr {$x_vddl + 0.15}] $height

    # Give vddl a Metal2 pin where the core's vddl pin abuts, and draw the rails as ports
    draw_port vddl metal2 [expr {$x_vddl - 0.3}] 20.2 $width 21.2
    draw_port vdda metal2 0 [expr {$height - 3.0}] $width $height
    draw_port vssa metal2 0 0 $width 3.0

    save spurt_mux
    puts "spurt_mux: drawn, $width um by $height um"
}

mux_draw
