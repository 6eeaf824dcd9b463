# SPURT comparator layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Rows of the logic: NMOS and PMOS gate centres, vssa rail top, vdda rail bottom
array set comp_row {n 6.0 p 17.5 vssa 3.0 vdda 22.0}

# Inverter column: PMOS over NMOS, shared gate on Metal1, output on Metal2
proc comp_inverter {name x wp wn input output {supply ""}} {
    global comp_row
    if {$supply eq ""} {set supply $comp_row(vdda)}
    draw_mos ${name}P pmos $wp 0.4 1 $x $comp_row(p) bottom
    draw_mos ${name}N nmos $wn 0.45 1 $x $comp_row(n) top
    draw_vwire metal1 $x [draw_pad ${name}N] [draw_pad ${name}P]
    draw_vwire metal2 [expr {$x - 0.4}] $comp_row(n) $comp_row(p)
    draw_vwire metal2 [expr {$x + 0.4}] $comp_row(p) $supply
    draw_vwire metal2 [expr {$x + 0.4}] $comp_row(vssa) $comp_row(n)
    if {$input ne ""} {
        draw_hwire metal1 $x [expr {$x + 1.15}] $input
        draw_stack [expr {$x + 1.0}] $input
    }
    draw_via2 [expr {$x - 0.4}] $output
}

# NOR-type latch half: series PMOS pair and parallel NMOS pair, gates on Metal1 from the west and east;
# the csen driver is one too, on the vddl rail
proc comp_latch {name x west east output {wp 2.4} {wn 0.6} {supply ""}} {
    global comp_row
    if {$supply eq ""} {set supply $comp_row(vdda)}
    draw_mos ${name}P pmos $wp 0.4 2 $x $comp_row(p) bottom
    draw_mos ${name}N nmos $wn 0.45 2 $x $comp_row(n) top
    foreach side {-1 1} input [list $west $east] {
        set gate [expr {$x + $side * 0.4}]
        draw_vwire metal1 $gate [draw_pad ${name}N] [draw_pad ${name}P]
        draw_hwire metal1 $gate [expr {$x + $side * 1.65}] $input
        draw_stack [expr {$x + $side * 1.5}] $input
    }
    draw_vwire metal2 [expr {$x - 0.78}] $comp_row(p) $supply
    draw_vwire metal2 $x $comp_row(vssa) $comp_row(n)
    draw_vwire metal2 [expr {$x + 0.8}] $comp_row(n) $comp_row(p)
    draw_drop [expr {$x - 0.83}] $comp_row(n) $output
    draw_via2 [expr {$x + 0.8}] $output
}

# Device of the second row, above the vdda rail, with its gate on Metal1 to a via stack on a Metal3 track
# one um beside the gate (side -1 or 1)
proc comp_upper {name type w l x y pads track {side 1}} {
    draw_mos $name $type $w $l 1 $x $y $pads
    set pad [draw_pad $name]
    draw_vwire metal1 $x $pad $track
    draw_hwire metal1 $x [expr {$x + $side * 1.15}] $track
    draw_stack [expr {$x + $side * 1.0}] $track
}

proc comp_draw {} {
    set width 70.5
    set height 25.0
    set top 39.5
    set vssa_top 3.0
    set vdda_bottom 22.0
    set vddl_bottom 20.2
    set y_tail 6.0
    set y_pair 11.4
    set y_p 17.5
    set x_bias 34.0

    # Metal3 tracks: the analogue nets on the left, the logic nets from x = 40 on
    array set t {
        vinn 4.2  shield 4.8  chg 5.4  trip 6.6  tail1 8.6  tail2 9.2  y 9.8  outp_low 10.15
        outn 13.8  outp 14.4  x2 15.0  ibias 15.6
        yb 8.6  set 9.2  reset 10.4  q 11.0  qb 11.6  trip_local 12.2  tripb 12.8  csen 13.4  noa 14.0
    }

    # Draw the supply rails, substrate ties and the vdda well
    draw_rect metal1 0 0 $width $vssa_top
    draw_rect metal1 0 $vdda_bottom $width $height
    draw_rect via1 1.0 0.4 [expr {$width - 1.0}] 0.8
    draw_rect via1 1.0 24.2 [expr {$width - 1.0}] 24.6
    draw_tie p 1.0 1.0 [expr {$width - 1.0}] 2.0 0.2
    draw_rect nwell 1.0 15.3 63.3 24.3
    draw_tie n 1.8 22.6 62.6 23.6 0.2

    # Place the tail mirrors in one row: dummy, MT1 MT1 MT2 MT2 MT3, the dummy's gate on vssa
    set x_tail 14.3
    draw_mos XMT nmos 3.2 4 6 $x_tail $y_tail both
    foreach j {0 1 3 5} {draw_run XMT $j $vssa_top none 0.3}
    foreach j {2 4 6} net {tail1 tail2 y} {draw_run XMT $j $t($net) draw_via2 0.3}
    draw_vwire metal1 [draw_gx XMT 0] $vssa_top [draw_pad XMT bottom]

    # Close the row with MB2 and a dummy, and strap the gates on the nbias bus to MB2's drain
    set nbias_bus [expr {[draw_pad XMT top] + 0.07}]
    draw_hwire metal1 [expr {[draw_gx XMT 1] - 1.98}] 32.0 $nbias_bus
    draw_mos XMB2 nmos 2 4 2 $x_bias $y_tail both
    foreach j {1 2} {draw_run XMB2 $j $vssa_top none 0.3}
    draw_vwire metal1 [draw_gx XMB2 1] $vssa_top [draw_pad XMB2 bottom]
    draw_vwire metal1 [draw_gx XMB2 0] [draw_pad XMB2 top] $nbias_bus
    draw_vwire metal2 [draw_sd XMB2 0] $y_tail $y_p
    draw_via1 [draw_sd XMB2 0] $nbias_bus

    # Place the input pair: dummy, A B B A A B B A, dummy (A is M1 on vinp, B is M2 on vinn)
    set x_pair 10.0
    set w_pair 2.0
    set l_pair 1.0
    set fingers_a {0 3 4 7}
    set fingers_b {1 2 5 6}
    set nf [expr {[llength $fingers_a] * 2}]
    draw_mos XM12 nmos $w_pair $l_pair $nf $x_pair $y_pair both

    # Take the sources down to tail1, and the drains up to outn and outp in turn, the last outp also down to outp_low
    for {set j 0} {$j <= $nf} {incr j} {
        draw_run XM12 $j $t([expr {$j % 2 ? "tail1" : $j % 4 ? "outp" : "outn"}]) draw_via2 0.3
    }
    draw_run XM12 [expr {$nf - 2}] $t(outp_low) draw_via2 0.3
    draw_path metal3 [draw_sd XM12 1] $t(tail1) [draw_sd XM12 [expr {$nf - 1}]] $t(tail1)

    # Run vinp on Metal1 above the pair and vinn below it, each to its gates
    set pad_top [draw_pad XM12 top]
    set pad_bottom [draw_pad XM12 bottom]
    set pad_half [expr {($l_pair - 0.04) / 2.0}]
    set vinp_bus [expr {$pad_top + 0.48}]
    set vinn_bus [expr {$pad_bottom - 0.48}]
    set drop [draw_sd XM12 0]
    draw_hwire metal1 1.65 [expr {[draw_gx XM12 [lindex $fingers_a end]] + $pad_half}] $vinp_bus
    draw_hwire metal1 [expr {$drop - 0.15}] [expr {[draw_gx XM12 [lindex $fingers_b end]] + $pad_half}] $vinn_bus
    foreach k $fingers_a {draw_vwire metal1 [draw_gx XM12 $k] $pad_top $vinp_bus}
    foreach k $fingers_b {draw_vwire metal1 [draw_gx XM12 $k] $vinn_bus $pad_bottom}

    # Bring vinp in from the left edge, and take vinn down from the first strip to its track to the right edge
    draw_stack 1.8 $vinp_bus
    draw_hwire metal3 0 1.95 $vinp_bus
    draw_via1 $drop $vinn_bus
    draw_drop $drop $vinn_bus $t(vinn)
    draw_hwire metal3 [expr {$drop - 0.15}] $width $t(vinn)

    # Run a vssa track between vinn and the logic lines above it, because trip_h switches right after the decision.
    draw_hwire metal3 [expr {$drop - 0.15}] 70.15 $t(shield)
    draw_drop 70.0 $vssa_top $t(shield)

    # Place the second stage M5 M6 M6 M5, its tail on tail2 and its drains up to the PMOS mirror
    set x 23.0
    draw_mos XM56 nmos 1 0.5 4 $x $y_pair both
    foreach j {1 3} {draw_run XM56 $j $t(tail2) draw_via2 0.3}
    draw_path metal3 [draw_sd XMT 4] $t(tail2) [draw_sd XM56 3] $t(tail2)
    draw_run XM56 0 $t(x2) draw_via2 0.3
    foreach j {2 4} {draw_vwire metal2 [draw_sd XM56 $j] $y_pair $y_p}
    draw_via2 [draw_sd XM56 4] $t(x2)

    # Gate M5 from outp_low under the stage and M6 from outn over it
    set pad_top [draw_pad XM56 top]
    set pad_bottom [draw_pad XM56 bottom]
    draw_hwire metal1 [expr {[draw_gx XM56 0] - 0.23}] [expr {[draw_gx XM56 3] + 0.23}] $t(outp_low)
    foreach k {0 3} {draw_vwire metal1 [draw_gx XM56 $k] $t(outp_low) $pad_bottom}
    draw_stack $x $t(outp_low)
    draw_path metal3 [draw_sd XM12 [expr {$nf - 2}]] $t(outp_low) $x $t(outp_low)
    set m6_bus [expr {$pad_top + 0.43}]
    draw_hwire metal1 [expr {[draw_gx XM56 1] - 0.23}] [expr {$x + 0.75}] $m6_bus
    foreach k {1 2} {draw_vwire metal1 [draw_gx XM56 $k] $pad_top $m6_bus}
    draw_via1 [expr {$x + 0.6}] $m6_bus
    draw_drop [expr {$x + 0.6}] $m6_bus $t(outn)

    # Close the input pair and the second stage with a dummy at each end, shorted on Metal1 and dropped to vssa
    foreach {main k side w l} [list XM12 0 -1 $w_pair $l_pair XM12 [expr {$nf - 1}] 1 $w_pair $l_pair \
            XM56 0 -1 1 0.5 XM56 3 1 1 0.5] {
        set name $main[expr {$side < 0 ? "DW" : "DE"}]
        set x [expr {[draw_gx $main $k] + $side * ([draw_pitch $l] + 0.62)}]
        draw_mos $name nmos $w $l 1 $x $y_pair both
        set via [expr {[draw_edge $name bottom] - 0.45}]
        draw_rect metal1 [expr {[draw_sd $name 0] - 0.15}] [expr {$via - 0.15}] \
            [expr {[draw_sd $name 1] + 0.15}] [expr {[draw_pad $name top] + 0.08}]
        draw_rect metal2 [expr {[draw_sd $name 0] - 0.1}] [expr {$via - 0.15}] \
            [expr {[draw_sd $name 1] + 0.1}] [expr {[draw_edge $name top] - 0.03}]
        draw_via1 $x $via
        draw_vwire metal2 $x $vssa_top $via
    }

    # Place the loads (dummy, M3 M3, M4 M4, dummy) over the pair, and M7 M8 with dummies over the second stage.
    # Take the strips between the halves and the dummies' gates to vdda, and join each diode's gates on a bus
    # under the row to its drain, which runs to outn or outp
    foreach {name l x w nf vdda_strips vdda_gates halves} [list \
            XM34 2.5 [expr {$x_pair + [draw_pitch $l_pair] / 2.0}] 0.5 6 {0 1 3 5 6} {0 5} {1 2 2 outn 3 4 4 outp} \
            XM78 0.5 23.88 0.5 6 {0 1 3 5 6} {0 5} {1 4 2 -}] {
        draw_mos $name pmos $w $l $nf $x $y_p both
        foreach j $vdda_strips {draw_run $name $j $vdda_bottom none 0.3}
        foreach k $vdda_gates {draw_vwire metal1 [draw_gx $name $k] [draw_pad $name top] $vdda_bottom}
        set pad [draw_pad $name bottom]
        set h [expr {$l / 2.0 - 0.02}]
        foreach {first last drains net} $halves {
            draw_rect metal1 [expr {[draw_gx $name $first] - $h}] [expr {$pad - 0.3}] \
                [expr {[draw_gx $name $last] + $h}] [expr {$pad + 0.08}]
            foreach j $drains {
                draw_via1 [draw_sd $name $j] [expr {$pad - 0.15}]
                if {$net ne "-"} {draw_run $name $j $t($net) draw_via2 0.3}
            }
        }
    }

    # Widen each gate contact left unconnected to the Metal1 minimum area
    foreach {name l side gates} [list XM12 $l_pair bottom $fingers_a XM12 $l_pair top $fingers_b \
            XM56 0.5 top {0 3} XM56 0.5 bottom {1 2} XM78 0.5 top {1 2 3 4} XM78 0.5 bottom {0 5}] {
        set h [expr {($l - 0.04) / 2.0}]
        set y [expr {[draw_pad $name $side] + ($side eq "top" ? 0.03 : -0.03)}]
        foreach k $gates {draw_hwire metal1 [expr {[draw_gx $name $k] - $h}] [expr {[draw_gx $name $k] + $h}] $y 0.22}
    }

    # Place M9 with its drain straight above the MT3 drain, its gate on x2
    set x [expr {[draw_sd XMT 6] + 0.44}]
    draw_mos XM9 pmos 1 0.5 1 $x $y_p bottom
    draw_run XM9 1 $vdda_bottom none 0.3
    draw_run XM9 0 $t(y) draw_via2 0.3
    set pad [draw_pad XM9]
    draw_hwire metal1 [expr {$x - 0.23}] [expr {$x + 1.05}] $pad 0.16
    draw_via1 [expr {$x + 0.9}] [expr {$pad - 0.23}]
    draw_drop [expr {$x + 0.9}] [expr {$pad - 0.23}] $t(x2)
    draw_hwire metal3 [expr {[draw_sd XM56 0] - 0.15}] [expr {$x + 1.05}] $t(x2)
    draw_path metal3 [draw_sd XM9 0] $t(y) 42.0 $t(y)

    # Place the bias mirror (nbias MB1 vdda MB0 ibias), MB0 a diode on the ibias track
    draw_mos XMB01 pmos 2 4 2 $x_bias $y_p both
    draw_run XMB01 1 $vdda_bottom none 0.3
    set pad [draw_pad XMB01 bottom]
    draw_hwire metal1 [expr {[draw_gx XMB01 0] - 1.98}] [expr {[draw_sd XMB01 2] + 0.15}] [expr {$pad - 0.15}] 0.46
    draw_via1 [draw_sd XMB01 2] [expr {$pad - 0.23}]
    draw_drop [draw_sd XMB01 2] [expr {$pad - 0.23}] 19.6 draw_via2 0.3

    # Place the keep-alive sinks MK1 MK2 over MB2 on its source strip, their Metal1 strips lengthened to minimum area
    draw_mos XMK nmos 0.3 5 2 $x_bias $y_pair bottom
    draw_run XMK 1 $y_tail none 0.3
    foreach j {0 1 2} {draw_vwire metal1 [draw_sd XMK $j] [expr {$y_pair - 0.1}] [expr {$y_pair + 0.45}] 0.2}

    # Tie both gates to the nbias strap of MB2, and take the drains up to outn and outp
    set bus [expr {[draw_pad XMK] - 0.53}]
    draw_hwire metal1 [expr {[draw_sd XMB2 0] - 0.15}] [expr {[draw_gx XMK 1] + 0.23}] $bus
    draw_via1 [draw_sd XMB2 0] $bus
    foreach k {0 1} {draw_vwire metal1 [draw_gx XMK $k] $bus [draw_pad XMK]}
    foreach j {0 2} net {outn outp} {
        draw_run XMK $j $t($net) draw_via2 0.3
        draw_path metal3 [draw_sd XM12 $j] $t($net) [draw_sd XMK $j] $t($net)
    }

    # Place the trip logic: the inverters to set and reset, the NOR latch, and the trip_h and csen drivers
    comp_inverter XI1 41.0 1.2 0.6 $t(y) $t(yb)
    comp_inverter XI2 44.0 1.2 0.6 $t(yb) $t(set)
    comp_inverter XI3 47.0 1.2 0.6 "" $t(reset)
    comp_latch XG1 51.0 $t(reset) $t(qb) $t(q)
    comp_latch XG2 55.0 $t(set) $t(q) $t(qb)
    comp_inverter XI4 59.0 2.4 1.2 $t(qb) $t(trip_local)
    comp_inverter XI5 62.0 1.2 0.6 $t(trip_local) $t(tripb)
    comp_latch XI6 67.0 $t(noa) $t(tripb) $t(csen) 4.0 1.0 $vddl_bottom

    # Bring chg_h up to the XI3 gate and take trip_h off the XI4 output
    draw_hwire metal1 47.0 48.15 7.6
    draw_via1 48.0 7.6
    draw_drop 48.0 7.6 $t(chg)
    draw_via2 58.6 $t(trip)

    # Join the logic nets
    foreach {net x0 x1} {yb 40.6 45.0 set 43.6 53.5 reset 46.6 49.5 q 50.17 56.5 qb 52.5 60.0 trip_local 58.6 63.0
                         tripb 61.6 68.5 noa 65.5 68.5 csen 66.17 70.35 trip 0.15 58.6 chg 0.15 48.0} {
        draw_path metal3 $x0 $t($net) $x1 $t($net)
    }

    # Give the csen driver its own vddl well and rail
    draw_rect nwell 65.3 14.6 69.2 21.9
    draw_rect hvnsd 66.0 $vddl_bottom 68.5 21.2
    draw_rect hvnsc 66.2 20.4 68.3 21.0
    draw_rect metal1 66.0 20.25 68.5 21.15
    draw_rect metal2 64.5 $vddl_bottom $width 21.2
    draw_rect via1 66.3 20.5 68.2 20.9


    # Second row, above the vdda rail: the power-down pulls and the vddl-side sense of vdda, PMOS next to the
    # rail, NMOS under a vssa rail along the top, Metal3 tracks between them
    set p2 27.5
    set n2 34.5
    set riser 26.2
    array set u {noa 29.0  aok 29.6  vdda 30.2  ibias 30.8  pd_hb 31.4  pd_h 32.0}
    draw_rect metal1 0 36.5 $width $top
    draw_tie p 1.0 37.5 [expr {$width - 1.0}] 38.5 0.2
    draw_rect via1 1.0 38.7 66.5 39.1
    draw_rect metal2 0 36.5 67.0 $top

    # Raise x2, nbias, ibias, y and q from the first row on Metal3 over the vdda rail, each to the drain of its
    # power-down pull: x2 and ibias to vdda (MD4, MD1), nbias, y and q to vssa (MD2, MD3, MD5)
    foreach {x from} [list 25.0 $t(x2) 29.62 19.6 38.38 19.6 42.0 $t(y) 50.5 $t(q)] {
        draw_path metal3 $x $from $x $riser
        draw_via2 $x $riser
    }
    draw_vwire metal2 [draw_sd XMB2 0] $y_p 19.6
    draw_via2 [draw_sd XMB2 0] 19.6
    draw_rect nwell 24.0 24.0 40.5 28.5
    foreach {name type w x net track} {
        XMD4 pmos 0.5 25.39  x2    pd_hb
        XMD1 pmos 0.5 38.77  ibias pd_hb
        XMD2 nmos 0.5 30.035 nbias pd_h
        XMD3 nmos 0.5 42.415 y     pd_h
        XMD5 nmos 1.0 50.915 q     pd_h
    } {
        if {$type eq "pmos"} {
            comp_upper $name pmos $w 0.4 $x $p2 top $u($track)
            draw_run $name 1 24.0 none
            draw_vwire metal2 [draw_sd $name 0] $riser $p2
        } else {
            comp_upper $name nmos $w 0.45 $x $n2 bottom $u($track)
            draw_run $name 1 37.0 none
            draw_vwire metal2 [draw_sd $name 0] $riser $n2
        }
    }
    draw_run XMD1 0 $u(ibias) draw_via2
    draw_path metal3 38.38 $u(ibias) 70.0 $u(ibias)
    draw_path metal3 70.0 $u(ibias) 70.0 $t(ibias)
    draw_hwire metal3 69.85 $width $t(ibias)

    # The vddl sense in its own well, joined to the csen driver's: MU3 (gate vdda) and the keeper MU2 (gate aok)
    # share their noa drain, MU1 pulls noa down from vdda, MU4 inverts noa to aok
    draw_rect nwell 56.0 26.3 67.5 29.0
    draw_rect nwell 65.3 21.9 67.5 26.3
    draw_mos XMU23 pmos 1 0.5 2 58.0 $p2 top
    foreach k {0 1} track {vdda aok} side {-1 1} {
        set gate [draw_gx XMU23 $k]
        draw_vwire metal1 $gate [draw_pad XMU23] $u($track)
        draw_hwire metal1 $gate [expr {$gate + $side * 1.15}] $u($track)
        draw_stack [expr {$gate + $side * 1.0}] $u($track)
    }
    draw_mos XMU1 nmos 1 4 1 [draw_gx XMU23 0] $n2 bottom
    draw_vwire metal1 [draw_gx XMU23 0] [draw_pad XMU23] [draw_pad XMU1]
    comp_upper XMU4P pmos 0.6 0.4 61.0 $p2 top $u(noa)
    draw_mos XMU4N nmos 0.3 0.45 1 61.0 $n2 bottom
    draw_vwire metal1 61.0 [draw_pad XMU4P] [draw_pad XMU4N]
    foreach j {0 1} {draw_vwire metal1 [draw_sd XMU4N $j] [expr {$n2 - 0.1}] [expr {$n2 + 0.45}] 0.2}

    # vddl from the first row's rail on Metal3 to a Metal2 strap under the PMOS, vdda on Metal2 to the gates of MU1 and MU3
    draw_via2 65.0 20.7
    draw_path metal3 65.0 20.7 65.0 25.65
    draw_via2 65.0 25.65
    draw_hwire metal2 [expr {[draw_sd XMU23 0] - 0.15}] 65.15 25.65 0.4
    foreach {name j} {XMU23 0 XMU23 2 XMU4P 1} {draw_run $name $j 25.65 none}
    draw_vwire metal2 54.5 24.0 $u(vdda)
    draw_via2 54.5 $u(vdda)
    foreach {name j} {XMU1 1 XMU4N 1} {draw_run $name $j 37.0 none}
    foreach {name j net} {XMU23 1 noa XMU1 0 noa XMU4P 0 aok XMU4N 0 aok} {draw_run $name $j $u($net) draw_via2}

    # noa down to the csen driver, and the second row's tracks
    draw_path metal3 68.5 $t(noa) 68.5 $u(noa)
    foreach {net x0 x1} [list noa [draw_sd XMU1 0] 68.5 aok [expr {[draw_gx XMU23 1] + 1.0}] [draw_sd XMU4N 0] \
            vdda 54.5 [expr {[draw_gx XMU23 0] - 1.0}] pd_hb 0.15 39.77 pd_h 0.15 51.915] {
        draw_path metal3 $x0 $u($net) $x1 $u($net)
    }

    # Label the ports
    draw_port vinp metal3 0 [expr {$vinp_bus - 0.15}] 0.3 [expr {$vinp_bus + 0.15}] 1
    draw_port vinn metal3 [expr {$width - 0.3}] [expr {$t(vinn) - 0.15}] $width [expr {$t(vinn) + 0.15}] 2
    draw_port chg_h metal3 0 [expr {$t(chg) - 0.15}] 0.3 [expr {$t(chg) + 0.15}] 3
    draw_port trip_h metal3 0 [expr {$t(trip) - 0.15}] 0.3 [expr {$t(trip) + 0.15}] 4
    draw_port csen metal3 [expr {$width - 0.3}] [expr {$t(csen) - 0.15}] $width [expr {$t(csen) + 0.15}] 5
    draw_port ibias metal3 [expr {$width - 0.3}] [expr {$t(ibias) - 0.15}] $width [expr {$t(ibias) + 0.15}] 6
    draw_port pd_h metal3 0 [expr {$u(pd_h) - 0.15}] 0.3 [expr {$u(pd_h) + 0.15}] 10
    draw_port pd_hb metal3 0 [expr {$u(pd_hb) - 0.15}] 0.3 [expr {$u(pd_hb) + 0.15}] 11
    draw_port vddl metal2 [expr {$width - 0.3}] $vddl_bottom $width 21.2 7
    draw_port vdda metal2 0 $vdda_bottom $width $height 8
    draw_port vssa metal2 0 0 $width $vssa_top 9
}

cellname create spurt_comp
load spurt_comp
comp_draw
save spurt_comp
