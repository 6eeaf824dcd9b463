# SPURT reference layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Run source/drain strip j of a device on Metal2 to its net: a Metal3 track, the vdda rail or the row tie
proc iref_sd {name j net} {
    set via [expr {$net eq "vdda" ? "none" : ($net eq "vssa" ? "draw_via1" : "draw_via2")}]
    draw_drop [draw_sd $name $j] [lindex $::draw_dev($name) 1] $::t($net) $via
}

# Lift or drop a gate contact at x to a Metal3 track
proc iref_gate {name x net} {
    draw_via1 $x [draw_pad $name]
    draw_drop $x [draw_pad $name] $::t($net)
}

# Short a dummy's bottom gate contact to both strips with a Metal1 bar reaching down to y
proc iref_dummy {name y} {
    lassign $::draw_dev($name) x yc w l
    set reach [expr {$l / 2.0 + 0.34}]
    draw_rect metal1 [expr {$x - $reach}] $y [expr {$x + $reach}] [expr {$yc - $w / 2.0 + 0.2}]
}

# Stack from Metal2 up to Metal5, and to TopMetal1 when asked
proc iref_stack {x y {top 0}} {
    draw_via2 $x $y
    foreach {layer half} [concat {metal3 0.4 via3 0.2 metal4 0.4 via4 0.2 metal5 0.8} [expr {$top ? "via5 0.5" : ""}]] {
        draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc iref_draw {} {
    global t
    load spurt_iref
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Cell size and track heights: Metal3 banks over the resistor heads, over the NMOS row and under the pair
    lassign {80.0 86.0 79.85} width height east
    array set t {
        d0_hb 38.6 d1_hb 39.2 iref_p 49.8 gate0 50.4 tap4 51.0 tap2 51.6 force 52.2 deg 54.4
        vn 62.6 vp 63.2 start 63.8 ibias_buf 64.4 ibias_comp 65.0
        pd_h 65.6 pd_hb 66.2 tail 76.3 mirror 76.9 gate 77.5 vref 78.7 vssa 55.3 vdda 83.0
    }

    # Place the resistor row (dummy, R0, R_T in chain order, dummy) and widen the heads' Metal2 to its minimum area
    set units {RD1 R0_1 R0_2 R0_3}
    foreach segment {R1A R1B R2A R2B R3} {lappend units ${segment}_1 ${segment}_2 ${segment}_3 ${segment}_4}
    lappend units RD2
    set bottom 3.97
    foreach name $units i [lsearch -all $units *] {
        set l [expr {[string match R0_* $name] ? 46.67 : 49.15}]
        set x($i) [expr {2.0 + 1.5 * $i}]
        set top($i) [expr {3.6 + $l + 0.85}]
        draw_place $name sg13g2::rppd $x($i) [expr {3.6 + $l / 2.0 + 0.61}] 0 w 0.5 l $l m 1 bar 0 guard 0
        foreach y [list $bottom $top($i)] {draw_rect metal2 [expr {$x($i) - 0.18}] [expr {$y - 0.25}] [expr {$x($i) + 0.18}] [expr {$y + 0.25}]}
    }

    # Join the units head to head: R0 as 1-2 low and 2-3 high, R_T in pairs low, then high
    set straps [list 1 2 $bottom 2 3 $top(2)]
    for {set i 4} {$i < 24} {incr i 2} {lappend straps $i [expr {$i + 1}] $bottom [expr {$i + 1}] [expr {$i + 2}] $top(5)}
    foreach {a b y} [lrange $straps 0 end-3] {
        draw_rect metal1 [expr {$x($a) - 0.23}] [expr {$y - 0.145}] [expr {$x($b) + 0.23}] [expr {$y + 0.145}]
    }

    # Tie the dummies and the grounded ends to the rail tie below and the row tie above, lift the ends and taps
    foreach i {0 3 24} {draw_vwire metal1 $x($i) 1.5 $bottom 0.46}
    foreach i {0 23 24} {draw_vwire metal1 $x($i) $top($i) 55.3 0.46}
    foreach {i net} {1 deg 4 force 11 tap2 19 tap4} {draw_drop $x($i) $top($i) $t($net)}

    # Place the range switches and the pass device beside the row
    draw_mos XM19 nmos 20 1 1 45.0 38.0 top
    foreach {name xg net} {XM20 40.5 d1_hb XM21 42.5 d0_hb} {
        draw_mos $name nmos 10 0.45 1 $xg 45.0 bottom
        draw_vwire metal1 $xg $t($net) [draw_pad $name]
        draw_stack $xg $t($net)
    }
    iref_gate XM19 45.0 gate0

    # Place C1 (start) and C2 (gate), their bottom plates joined and tied to the vssa rail
    foreach {name y xs net} {C1 14.2 71.5 start C2 36.6 74.0 gate} {
        draw_place X$name sg13g2::cap_cmim 58.1 $y 0 w 20 l 20 m 1
        draw_rect metal6 67.0 [expr {$y - 1.1}] [expr {$xs + 0.8}] [expr {$y + 1.1}]
        iref_stack $xs $y 1
        draw_drop $xs $y $t($net)
    }
    draw_via2 74.0 $t(gate0)
    draw_rect metal5 50.0 24.0 52.0 27.0
    draw_rect metal5 49.2 1.2 50.8 4.0
    iref_stack 50.0 2.0

    # Place the NMOS row: dummy, M10 M11, B B A B B of the bias core, M12 M13, dummy
    foreach name {XMD1 XM10 XM11 XM2 XM3 XM1 XM4 XM5 XM12 XM13 XMD2} xn {3.5 8.7 13.9 19.1 24.3 29.5 34.7 39.9 45.1 50.3 55.5} {
        draw_mos $name nmos 4 4 1 $xn 59.5 [expr {[string match XMD* $name] ? "bottom" : "top"}]
    }
    foreach name {XMD1 XMD2} {iref_dummy $name 55.3}
    draw_hwire metal1 6.72 52.28 [draw_pad XM10] 0.16
    foreach {name j} {XM10 0 XM11 1 XM1 1 XM12 0 XM13 1} {draw_vwire metal1 [draw_sd $name $j] 55.3 57.7}

    # Place the bias PMOS in the well, M17 and M18 of the op-amp load beside it
    foreach {name type w l xm ym} {XM9 pmos 1 2 3.34 75.0 XM8 pmos 1 8 9.54 75.0 XM6 pmos 4 8 18.74 73.5
                                   XM7 pmos 4 8 27.94 73.5 XM14 pmos 4 8 37.14 73.5
                                   XM17 nmos 2 16 52.84 74.5 XM18 nmos 2 16 70.04 74.5} {
        draw_mos $name $type $w $l 1 $xm $ym top
    }
    draw_hwire metal1 5.56 41.12 [draw_pad XM6] 0.16
    draw_hwire metal1 44.86 78.02 [draw_pad XM17] 0.16

    # Place the op-amp pair as two halves each, A B B A between dummies
    foreach {name l xp} {XMD3 2 3.34 XM15_a 16 13.54 XM16_a 16 30.74 XM16_b 16 47.94 XM15_b 16 65.14 XMD4 2 75.34} {
        draw_mos $name pmos 2 $l 1 $xp 80.5 bottom
    }
    foreach name {XMD3 XMD4} {iref_dummy $name 79.2}
    draw_hwire metal1 22.76 55.92 [draw_pad XM16_a] 0.16

    # Wire the gates and the source/drain strips
    foreach {name xg net} {XM1 29.5 vn XM9 3.34 start XM7 27.94 vp XM17 59.0 mirror
                          XM16_b 49.8 force XM15_a 9.0 vref XM15_b 66.0 vref} {
        iref_gate $name $xg $net
    }
    foreach {name j net} {
        XM20 0 tap2 XM20 1 tap4 XM21 0 tap4 XM21 1 vssa XM19 0 force XM19 1 iref_p
        XM10 1 ibias_buf XM11 0 ibias_buf XM2 0 deg XM2 1 vp XM3 0 vp XM3 1 deg XM1 0 vn
        XM4 0 deg XM4 1 vp XM5 0 vp XM5 1 deg XM12 1 ibias_comp XM13 0 ibias_comp
        XM9 1 vn XM8 0 start XM8 1 vdda XM6 0 vdda XM6 1 vn XM7 0 vp XM7 1 vdda
        XM14 0 vdda XM14 1 tail XM17 0 vssa XM17 1 mirror XM18 0 vssa XM18 1 gate
        XMD3 0 vdda XMD3 1 vdda XM15_a 0 mirror XM15_a 1 tail XM16_a 0 tail XM16_a 1 gate
        XM16_b 0 gate XM16_b 1 tail XM15_b 0 tail XM15_b 1 mirror XMD4 0 vdda XMD4 1 vdda
    } {
        iref_sd $name $j $net
    }

    # Place the power-down switches: vn, start and gate clamps east of the NMOS row, on the
    # start and gate columns, the kicker's source switch under M9 and the vp pull-up under M8
    foreach {name xm} {XM24 66.0 XM25 71.085 XM26 73.585} {
        draw_mos $name nmos 1 0.45 1 $xm 58.0 top
        draw_vwire metal1 [draw_sd $name 0] 55.3 58.0
    }
    draw_hwire metal1 66.0 73.585 [draw_pad XM24] 0.16
    draw_lift XM24 68.5 $t(pd_h)
    iref_sd XM24 1 vn
    draw_mos XM22 pmos 2 0.45 1 2.3 72.6 bottom
    draw_mos XM23 pmos 1 0.45 1 8.415 72.6 bottom
    draw_lift XM22 2.3 $t(pd_h)
    draw_lift XM23 8.415 $t(pd_hb)

    # Join the kicker switch's drain to the M9 source, and its source to the well tie on the west edge
    draw_vwire metal1 2.715 73.3 74.25
    draw_hwire metal1 2.0 2.865 74.1
    draw_vwire metal1 2.15 73.95 74.7
    draw_hwire metal1 1.1 1.885 72.6
    draw_rect metal1 1.1 72.45 1.4 83.9
    draw_rect metal1 1.1 83.3 1.8 83.9

    # Take the pull-up's drain to the vp track and its source along to the M6 vdda strip
    draw_hwire metal1 7.05 8.0 72.6
    draw_via1 7.2 72.6
    draw_drop 7.2 72.6 $t(vp)
    draw_hwire metal1 8.83 14.55 72.6

    # Draw the Metal3 tracks between their outermost drops, and vref up to the north edge
    foreach {net x0 x1} [list deg $x(1) 42.09 force $x(4) 49.8 tap2 $x(11) 40.085 tap4 $x(19) 42.085 \
            gate0 45.0 74.0 iref_p 45.69 $east d1_hb 40.5 $east d0_hb 42.5 $east \
            pd_h 2.3 $east pd_hb 8.415 $east vn 4.53 66.415 vp 7.2 37.71 start 3.34 71.5 ibias_buf 10.89 $east ibias_comp 47.29 $east \
            tail 21.73 56.95 mirror 5.35 73.33 gate 38.93 78.23 vref 9.0 66.0] {
        draw_hwire metal3 [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $t($net)
    }
    draw_vwire metal3 40.0 $t(vref) $height

    # Draw the wells and the ties
    draw_rect nwell 0.9 70.7 42.6 84.6
    draw_rect nwell 0.9 78.4 78.0 84.6
    draw_tie n 1.6 83.3 77.3 83.9
    draw_tie p 0.6 1.2 79.4 1.8
    draw_tie p 0.3 55.0 79.4 55.6
    draw_tie p 46.5 20.0 47.1 55.6
    draw_rect metal1 0.3 1.2 0.9 55.6
    for {set xv 1.0} {$xv < 79.0} {set xv [expr {$xv + 2.0}]} {
        draw_via1 $xv 1.5
        if {$xv < 76.0} {draw_via1 [expr {$xv + 1.0}] 83.6}
    }

    # Draw the rails and label the ports
    draw_port vref metal3 39.85 85.0 40.15 $height
    foreach net {iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb} {
        draw_port $net metal3 [expr {$width - 0.3}] [expr {$t($net) - 0.15}] $width [expr {$t($net) + 0.15}]
    }
    draw_port vdda metal2 0 [expr {$height - 3.0}] $width $height
    draw_port vssa metal2 0 0 $width 3.0

    save spurt_iref
    puts "spurt_iref: drawn, $width um by $height um"
}

iref_draw
