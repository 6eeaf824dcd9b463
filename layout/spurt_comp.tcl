# SPURT comparator layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc comp_hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc comp_vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc comp_via1 {x y} {draw_via via1 metal1 metal2 $x $y}
proc comp_via2 {x y} {draw_via via2 metal2 metal3 $x $y}
proc comp_track {y from to} {comp_hwire metal3 [expr {$from - 0.15}] [expr {$to + 0.15}] $y}
proc comp_stack {x y} {
    draw_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    comp_via1 $x $y
    comp_via2 $x $y
}

# Finger geometry of the kit's MOS generator (no gate vias, one contact column)
proc comp_pitch {l} {return [expr {$l + 0.38}]}
proc comp_strip {x l nf j} {return [expr {$x + ($j - $nf / 2.0) * [comp_pitch $l]}]}
proc comp_gate {x l nf k} {return [expr {$x + ($k - ($nf - 1) / 2.0) * [comp_pitch $l]}]}
proc comp_pad {y w side} {
    if {$side eq "top"} {return [expr {$y + $w / 2.0 + 0.22}]}
    return [expr {$y - $w / 2.0 - 0.22}]
}

# Place a device centred on its diffusion at x y
proc comp_mos {name type x y w l nf {pads both}} {
    set top 1
    set bottom 1
    set shift 0.0
    # The generator centres the bounding box, so one-sided gate contacts move the diffusion by 0.095 um.
    if {$pads eq "top"} {
        set bottom 0
        set shift 0.095
    } elseif {$pads eq "bottom"} {
        set top 0
        set shift -0.095
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf m 1 \
        viagate 0 doports 0 topc $top botc $bottom
    select cell $name
    set master [instance list celldef $name]
    delete
    getcell $master child 0 0 parent [draw_um $x] [draw_um [expr {$y + $shift}]]
    identify $name
    select clear
}

# Widen an unused gate contact to meet the Metal1 minimum area
proc comp_island {x y l side} {
    set half [expr {($l - 0.04) / 2.0}]
    if {$side eq "top"} {
        draw_rect metal1 [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.14}]
    } else {
        draw_rect metal1 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.08}]
    }
}

# Short a stand-alone NMOS dummy with Metal1 and drop it to the vssa rail
proc comp_nmos_dummy {name x y w l rail} {
    comp_mos $name nmos $x $y $w $l 1
    set reach [expr {[comp_pitch $l] / 2.0 + 0.15}]
    draw_rect metal1 [expr {$x - $reach}] [expr {$y - $w / 2.0 - 0.6}] \
        [expr {$x + $reach}] [expr {[comp_pad $y $w top] + 0.08}]
    set via [expr {$y - $w / 2.0 - 0.45}]
    draw_rect metal2 [expr {$x - $reach + 0.05}] [expr {$via - 0.15}] \
        [expr {$x + $reach - 0.05}] [expr {$y + $w / 2.0 - 0.03}]
    comp_via1 $x $via
    comp_vwire metal2 $x $rail $via
}

proc comp_label {name layer x1 y1 x2 y2 index} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Inverter column: PMOS over NMOS, shared gate on Metal1, output on Metal2
proc comp_inverter {name x wp wn input output {supply ""}} {
    global comp_row
    if {$supply eq ""} {set supply $comp_row(vdda)}
    set yn $comp_row(n)
    set yp $comp_row(p)
    comp_mos ${name}P pmos $x $yp $wp 0.4 1 bottom
    comp_mos ${name}N nmos $x $yn $wn 0.45 1 top
    comp_vwire metal1 $x [comp_pad $yn $wn top] [comp_pad $yp $wp bottom]
    comp_vwire metal2 [expr {$x - 0.4}] $yn $yp
    comp_vwire metal2 [expr {$x + 0.4}] $yp $supply
    comp_vwire metal2 [expr {$x + 0.4}] $comp_row(vssa) $yn
    if {$input ne ""} {
        comp_hwire metal1 $x [expr {$x + 1.15}] $input
        comp_stack [expr {$x + 1.0}] $input
    }
    comp_via2 [expr {$x - 0.4}] $output
}

# NOR-type latch half: series PMOS pair and parallel NMOS pair
proc comp_latch {name x west east output} {
    global comp_row
    set yn $comp_row(n)
    set yp $comp_row(p)
    comp_mos ${name}P pmos $x $yp 2.4 0.4 2 bottom
    comp_mos ${name}N nmos $x $yn 0.6 0.45 2 top
    foreach side {-1 1} input [list $west $east] {
        set gate [expr {$x + $side * 0.4}]
        comp_vwire metal1 $gate [comp_pad $yn 0.6 top] [comp_pad $yp 2.4 bottom]
        comp_hwire metal1 $gate [expr {$x + $side * 1.65}] $input
        comp_stack [expr {$x + $side * 1.5}] $input
    }
    comp_vwire metal2 [expr {$x - 0.78}] $yp $comp_row(vdda)
    comp_vwire metal2 $x $comp_row(vssa) $yn
    comp_vwire metal2 [expr {$x + 0.8}] $yn $yp
    comp_vwire metal2 [expr {$x - 0.83}] $yn [expr {$output + 0.15}]
    comp_via2 [expr {$x + 0.8}] $output
    comp_via2 [expr {$x - 0.83}] $output
}

proc comp_draw {} {
    global comp_row
    set width 70.5
    set height 25.0
    set vssa_top 3.0
    set vdda_bottom 22.0
    set vddl_bottom 20.2
    set y_tail 6.0
    set y_pair 11.4
    set y_p 17.5
    set x_bias 34.0
    array set comp_row [list n $y_tail p $y_p vssa $vssa_top vdda $vdda_bottom]

    # Metal3 track heights
    set t_vinn 4.2
    set t_shield 4.8
    set t_chg 5.4
    set t_trip 6.6
    set t_tail1 8.6
    set t_tail2 9.2
    set t_y 9.8
    set t_outp_low 10.15
    set t_outn 13.8
    set t_outp 14.4
    set t_x2 15.0
    set t_ibias 15.6
    set t_yb 8.6
    set t_set 9.2
    set t_reset 10.4
    set t_q 11.0
    set t_qb 11.6
    set t_trip_local 12.2
    set t_tripb 12.8
    set t_csen 13.4

    # Draw the supply rails, substrate ties and the vdda well
    foreach layer {metal1 metal2} {
        draw_rect $layer 0 0 $width $vssa_top
        draw_rect $layer 0 $vdda_bottom $width $height
    }
    draw_rect via1 1.0 0.4 [expr {$width - 1.0}] 0.8
    draw_rect via1 1.0 24.2 [expr {$width - 1.0}] 24.6
    draw_rect hvpsd 1.0 1.0 [expr {$width - 1.0}] 2.0
    draw_rect hvpsc 1.2 1.2 [expr {$width - 1.2}] 1.8
    draw_rect nwell 1.0 15.3 63.3 24.3
    draw_rect hvnsd 1.8 22.6 62.6 23.6
    draw_rect hvnsc 2.0 22.8 62.4 23.4

    # Place the tail mirrors in one row: dummy, MT1 MT1 MT2 MT2 MT3
    set x_tail 14.3
    set x $x_tail
    comp_mos XMT nmos $x $y_tail 3.2 4 6
    foreach j {0 1 3 5} {
        comp_vwire metal2 [comp_strip $x 4 6 $j] $vssa_top $y_tail
    }
    foreach j {2 4 6} track [list $t_tail1 $t_tail2 $t_y] {
        set strip [comp_strip $x 4 6 $j]
        comp_vwire metal2 $strip $y_tail [expr {$track + 0.15}]
        comp_via2 $strip $track
    }
    comp_vwire metal1 [comp_gate $x 4 6 0] $vssa_top [comp_pad $y_tail 3.2 bottom]

    # Close the row with MB2 and a dummy
    set nbias_bus [expr {[comp_pad $y_tail 3.2 top] + 0.07}]
    comp_hwire metal1 [expr {[comp_gate $x 4 6 1] - 1.98}] 32.0 $nbias_bus
    set x $x_bias
    comp_mos XMB2 nmos $x $y_tail 2 4 2
    foreach j {1 2} {
        comp_vwire metal2 [comp_strip $x 4 2 $j] $vssa_top $y_tail
    }
    comp_vwire metal1 [comp_gate $x 4 2 1] $vssa_top [comp_pad $y_tail 2 bottom]
    comp_vwire metal1 [comp_gate $x 4 2 0] [comp_pad $y_tail 2 top] $nbias_bus
    set strip [comp_strip $x 4 2 0]
    comp_vwire metal2 $strip $y_tail $y_p
    comp_via1 $strip $nbias_bus

    # Input pair: dummy, A B B A A B B A, dummy (A is M1 on vinp, B is M2 on vinn)
    set x_pair 10.0
    set w_pair 2.0
    set l_pair 1.0
    set fingers_a {0 3 4 7}
    set fingers_b {1 2 5 6}
    set x $x_pair
    set w $w_pair
    set l $l_pair
    set pad_half [expr {($l - 0.04) / 2.0}]
    set gap [expr {[comp_pitch $l] + 0.62}]
    comp_mos XM12 nmos $x $y_pair $w $l 8
    comp_nmos_dummy XM12DW [expr {[comp_gate $x $l 8 0] - $gap}] $y_pair $w $l $vssa_top
    comp_nmos_dummy XM12DE [expr {[comp_gate $x $l 8 7] + $gap}] $y_pair $w $l $vssa_top
    foreach j {1 3 5 7} {
        set strip [comp_strip $x $l 8 $j]
        comp_vwire metal2 $strip [expr {$t_tail1 - 0.15}] $y_pair
        comp_via2 $strip $t_tail1
    }
    foreach j {0 2 4 6 8} track [list $t_outn $t_outp $t_outn $t_outp $t_outn] {
        set strip [comp_strip $x $l 8 $j]
        comp_vwire metal2 $strip $y_pair [expr {$track + 0.15}]
        comp_via2 $strip $track
    }
    set strip [comp_strip $x $l 8 6]
    comp_vwire metal2 $strip [expr {$t_outp_low - 0.15}] $y_pair
    comp_via2 $strip $t_outp_low
    comp_hwire metal3 [expr {[comp_strip $x $l 8 1] - 0.15}] [expr {[comp_strip $x $l 8 7] + 0.15}] $t_tail1

    # Run vinp above the pair and vinn below it
    set pad_top [comp_pad $y_pair $w top]
    set pad_bottom [comp_pad $y_pair $w bottom]
    set vinp_bus [expr {$pad_top + 0.48}]
    set vinn_bus [expr {$pad_bottom - 0.48}]
    comp_hwire metal1 1.65 [expr {[comp_gate $x $l 8 7] + $pad_half}] $vinp_bus
    comp_hwire metal1 [expr {[comp_strip $x $l 8 0] - 0.15}] [expr {[comp_gate $x $l 8 6] + $pad_half}] $vinn_bus
    foreach k $fingers_a {
        comp_vwire metal1 [comp_gate $x $l 8 $k] $pad_top $vinp_bus
        comp_island [comp_gate $x $l 8 $k] $pad_bottom $l bottom
    }
    foreach k $fingers_b {
        comp_vwire metal1 [comp_gate $x $l 8 $k] $vinn_bus $pad_bottom
        comp_island [comp_gate $x $l 8 $k] $pad_top $l top
    }
    comp_stack 1.8 $vinp_bus
    comp_hwire metal3 0 1.95 $vinp_bus
    set drop [comp_strip $x $l 8 0]
    comp_via1 $drop $vinn_bus
    comp_vwire metal2 $drop [expr {$t_vinn - 0.15}] $vinn_bus
    comp_via2 $drop $t_vinn
    comp_hwire metal3 [expr {$drop - 0.15}] $width $t_vinn

    # Run a vssa track between vinn and the logic lines above it, because trip_h switches right after the decision.
    comp_hwire metal3 [expr {$drop - 0.15}] 70.15 $t_shield
    comp_via2 70.0 $t_shield
    comp_vwire metal2 70.0 $vssa_top $t_shield

    # Place the loads: dummy, M3 M3, M4 M4, dummy
    set x [expr {$x_pair + [comp_pitch $l_pair] / 2.0}]
    comp_mos XM34 pmos $x $y_p 0.5 2.5 6
    foreach j {0 1 3 5 6} {
        comp_vwire metal2 [comp_strip $x 2.5 6 $j] $y_p $vdda_bottom
    }
    foreach k {0 5} {
        comp_vwire metal1 [comp_gate $x 2.5 6 $k] [comp_pad $y_p 0.5 top] $vdda_bottom
    }
    set bus [expr {[comp_pad $y_p 0.5 bottom] - 0.15}]
    foreach first {1 3} track [list $t_outn $t_outp] {
        set strip [comp_strip $x 2.5 6 [expr {$first + 1}]]
        draw_rect metal1 [expr {[comp_gate $x 2.5 6 $first] - 1.23}] [expr {$bus - 0.15}] \
            [expr {[comp_gate $x 2.5 6 [expr {$first + 1}]] + 1.23}] [expr {$bus + 0.23}]
        comp_via1 $strip $bus
        comp_vwire metal2 $strip [expr {$track - 0.15}] $y_p
        comp_via2 $strip $track
    }
    comp_hwire metal3 [expr {[comp_strip $x_pair $l_pair 8 0] - 0.15}] [expr {[comp_strip $x_bias 5 2 0] + 0.15}] $t_outn
    comp_hwire metal3 [expr {[comp_strip $x_pair $l_pair 8 2] - 0.15}] [expr {[comp_strip $x_bias 5 2 2] + 0.15}] $t_outp

    # Place the second stage M5 M6 M6 M5 between two dummies
    set x 23.0
    comp_mos XM56 nmos $x $y_pair 1 0.5 4
    comp_nmos_dummy XM56DW [expr {[comp_gate $x 0.5 4 0] - 1.5}] $y_pair 1 0.5 $vssa_top
    comp_nmos_dummy XM56DE [expr {[comp_gate $x 0.5 4 3] + 1.5}] $y_pair 1 0.5 $vssa_top
    foreach j {1 3} {
        set strip [comp_strip $x 0.5 4 $j]
        comp_vwire metal2 $strip [expr {$t_tail2 - 0.15}] $y_pair
        comp_via2 $strip $t_tail2
    }
    comp_hwire metal3 [expr {[comp_strip $x_tail 4 6 4] - 0.15}] [expr {$strip + 0.15}] $t_tail2
    set strip [comp_strip $x 0.5 4 0]
    comp_vwire metal2 $strip $y_pair [expr {$t_x2 + 0.15}]
    comp_via2 $strip $t_x2
    foreach j {2 4} {
        comp_vwire metal2 [comp_strip $x 0.5 4 $j] $y_pair $y_p
    }
    comp_via2 [comp_strip $x 0.5 4 4] $t_x2
    set pad_top [comp_pad $y_pair 1 top]
    set pad_bottom [comp_pad $y_pair 1 bottom]
    comp_hwire metal1 [expr {[comp_gate $x 0.5 4 0] - 0.23}] [expr {[comp_gate $x 0.5 4 3] + 0.23}] $t_outp_low
    foreach k {0 3} {
        comp_vwire metal1 [comp_gate $x 0.5 4 $k] $t_outp_low $pad_bottom
        comp_island [comp_gate $x 0.5 4 $k] $pad_top 0.5 top
    }
    comp_stack $x $t_outp_low
    comp_hwire metal3 [expr {[comp_strip $x_pair $l_pair 8 6] - 0.15}] [expr {$x + 0.15}] $t_outp_low
    set m6_bus [expr {$pad_top + 0.43}]
    comp_hwire metal1 [expr {[comp_gate $x 0.5 4 1] - 0.23}] [expr {$x + 0.75}] $m6_bus
    foreach k {1 2} {
        comp_vwire metal1 [comp_gate $x 0.5 4 $k] $pad_top $m6_bus
        comp_island [comp_gate $x 0.5 4 $k] $pad_bottom 0.5 bottom
    }
    comp_via1 [expr {$x + 0.6}] $m6_bus
    comp_vwire metal2 [expr {$x + 0.6}] $m6_bus [expr {$t_outn + 0.15}]
    comp_via2 [expr {$x + 0.6}] $t_outn

    # Place M7/M8 with dummies, drains straight above M5/M6
    set x 23.88
    comp_mos XM78 pmos $x $y_p 0.5 0.5 6
    foreach j {0 1 3 5 6} {
        comp_vwire metal2 [comp_strip $x 0.5 6 $j] $y_p $vdda_bottom
    }
    foreach k {0 5} {
        comp_vwire metal1 [comp_gate $x 0.5 6 $k] [comp_pad $y_p 0.5 top] $vdda_bottom
    }
    foreach k {1 2 3 4} {
        comp_island [comp_gate $x 0.5 6 $k] [comp_pad $y_p 0.5 top] 0.5 top
    }
    foreach k {0 5} {
        comp_island [comp_gate $x 0.5 6 $k] [comp_pad $y_p 0.5 bottom] 0.5 bottom
    }
    set bus [expr {[comp_pad $y_p 0.5 bottom] - 0.15}]
    draw_rect metal1 [expr {[comp_gate $x 0.5 6 1] - 0.23}] [expr {$bus - 0.15}] \
        [expr {[comp_gate $x 0.5 6 4] + 0.23}] [expr {$bus + 0.23}]
    comp_via1 [comp_strip $x 0.5 6 2] $bus

    # Place M9 with its drain straight above the MT3 drain
    set x [expr {[comp_strip $x_tail 4 6 6] + 0.44}]
    comp_mos XM9 pmos $x $y_p 1 0.5 1 bottom
    comp_vwire metal2 [expr {$x + 0.44}] $y_p $vdda_bottom
    comp_vwire metal2 [expr {$x - 0.44}] [expr {$t_y - 0.15}] $y_p
    comp_via2 [expr {$x - 0.44}] $t_y
    set pad [comp_pad $y_p 1 bottom]
    draw_rect metal1 [expr {$x - 0.23}] [expr {$pad - 0.08}] [expr {$x + 1.05}] [expr {$pad + 0.08}]
    comp_via1 [expr {$x + 0.9}] [expr {$pad - 0.23}]
    comp_vwire metal2 [expr {$x + 0.9}] [expr {$t_x2 - 0.15}] [expr {$pad - 0.23}]
    comp_via2 [expr {$x + 0.9}] $t_x2
    comp_hwire metal3 [expr {[comp_strip 23.0 0.5 4 0] - 0.15}] [expr {$x + 1.05}] $t_x2
    comp_hwire metal3 [expr {$x - 0.59}] 42.15 $t_y

    # Place the bias mirror (nbias MB1 vdda MB0 ibias)
    set x $x_bias
    comp_mos XMB01 pmos $x $y_p 2 4 2
    comp_vwire metal2 $x $y_p $vdda_bottom
    set pad [comp_pad $y_p 2 bottom]
    draw_rect metal1 [expr {[comp_gate $x 4 2 0] - 1.98}] [expr {$pad - 0.38}] \
        [expr {[comp_strip $x 4 2 2] + 0.15}] [expr {$pad + 0.08}]
    set strip [comp_strip $x 4 2 2]
    comp_via1 $strip [expr {$pad - 0.23}]
    comp_vwire metal2 $strip [expr {$t_ibias - 0.15}] $y_p
    comp_via2 $strip $t_ibias
    comp_hwire metal3 [expr {$strip - 0.15}] $width $t_ibias

    # Place the keep-alive sinks MK1 MK2 over MB2, on its source strip
    set x $x_bias
    set y_keep $y_pair
    comp_mos XMK nmos $x $y_keep 0.3 5 2 bottom
    comp_vwire metal2 $x $y_tail $y_keep

    # Lengthen the narrow strips' Metal1 upwards to its minimum area
    foreach j {0 1 2} {
        comp_vwire metal1 [comp_strip $x 5 2 $j] [expr {$y_keep - 0.1}] [expr {$y_keep + 0.45}] 0.2
    }

    # Tie both gates to the nbias strap of MB2
    set bus [expr {[comp_pad $y_keep 0.3 bottom] - 0.53}]
    set nbias_strip [comp_strip $x 4 2 0]
    comp_hwire metal1 [expr {$nbias_strip - 0.15}] [expr {[comp_gate $x 5 2 1] + 0.23}] $bus
    comp_via1 $nbias_strip $bus
    foreach k {0 1} {
        comp_vwire metal1 [comp_gate $x 5 2 $k] $bus [comp_pad $y_keep 0.3 bottom]
    }

    # Take the drains up to the outn and outp tracks
    foreach j {0 2} track [list $t_outn $t_outp] {
        set strip [comp_strip $x 5 2 $j]
        comp_vwire metal2 $strip $y_keep [expr {$track + 0.15}]
        comp_via2 $strip $track
    }

    # Trip logic
    comp_inverter XI1 41.0 1.2 0.6 $t_y $t_yb
    comp_inverter XI2 44.0 1.2 0.6 $t_yb $t_set
    comp_inverter XI3 47.0 1.2 0.6 "" $t_reset
    comp_latch XG1 51.0 $t_reset $t_qb $t_q
    comp_latch XG2 55.0 $t_set $t_q $t_qb
    comp_inverter XI4 59.0 2.4 1.2 $t_qb $t_trip_local
    comp_inverter XI5 62.0 1.2 0.6 $t_trip_local $t_tripb
    comp_inverter XI6 67.0 3.0 1.0 $t_tripb $t_csen $vddl_bottom

    # Bring chg_h up to the XI3 gate and take trip_h off the XI4 output
    comp_hwire metal1 47.0 48.15 7.6
    comp_via1 48.0 7.6
    comp_vwire metal2 48.0 $t_chg 7.6
    comp_via2 48.0 $t_chg
    comp_via2 58.6 $t_trip

    # Join the logic nets
    comp_track $t_yb 40.6 45.0
    comp_track $t_set 43.6 53.5
    comp_track $t_reset 46.6 49.5
    comp_track $t_q 50.17 56.5
    comp_track $t_qb 52.5 60.0
    comp_track $t_trip_local 58.6 63.0
    comp_track $t_tripb 61.6 68.0
    comp_hwire metal3 66.45 $width $t_csen
    comp_hwire metal3 0 58.75 $t_trip
    comp_hwire metal3 0 48.15 $t_chg

    # Give the csen driver its own vddl well and rail
    draw_rect nwell 65.3 15.3 69.2 21.9
    draw_rect hvnsd 66.0 $vddl_bottom 68.5 21.2
    draw_rect hvnsc 66.2 20.4 68.3 21.0
    draw_rect metal1 66.0 20.25 68.5 21.15
    draw_rect metal2 64.5 $vddl_bottom $width 21.2
    draw_rect via1 66.3 20.5 68.2 20.9

    # Ports
    comp_label vinp metal3 0 [expr {$vinp_bus - 0.15}] 0.3 [expr {$vinp_bus + 0.15}] 1
    comp_label vinn metal3 [expr {$width - 0.3}] [expr {$t_vinn - 0.15}] $width [expr {$t_vinn + 0.15}] 2
    comp_label chg_h metal3 0 [expr {$t_chg - 0.15}] 0.3 [expr {$t_chg + 0.15}] 3
    comp_label trip_h metal3 0 [expr {$t_trip - 0.15}] 0.3 [expr {$t_trip + 0.15}] 4
    comp_label csen metal3 [expr {$width - 0.3}] [expr {$t_csen - 0.15}] $width [expr {$t_csen + 0.15}] 5
    comp_label ibias metal3 [expr {$width - 0.3}] [expr {$t_ibias - 0.15}] $width [expr {$t_ibias + 0.15}] 6
    comp_label vddl metal2 [expr {$width - 0.3}] $vddl_bottom $width 21.2 7
    comp_label vdda metal2 0 $vdda_bottom $width $height 8
    comp_label vssa metal2 0 0 $width $vssa_top 9
}

cellname create spurt_comp
load spurt_comp
comp_draw
save spurt_comp
