# SPURT channel layout

set channel_dir [file dirname [file normalize [info script]]]
foreach block {spurt_iref spurt_mux spurt_core} {source [file join $channel_dir $block.tcl]}

# Via stack from metal low to metal high, with the inner landings grown to minimum area
proc channel_via {x y low high} {
    for {set m $low} {$m < $high} {incr m} {
        draw_via via$m metal$m metal[expr {$m + 1}] $x $y
        if {$m > $low} {draw_rect metal$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    }
}

# Metal4 track between vssa shields 0.8 um above and below, tied to the ground strap
proc channel_track {x0 x1 y shield0 shield1 ground} {
    draw_hwire metal4 $x0 $x1 $y
    foreach side {-0.8 0.8} {
        draw_hwire metal4 $shield0 $shield1 [expr {$y + $side}] 0.4
        draw_via via4 metal4 metal5 $ground [expr {$y + $side}]
    }
}

proc channel_draw {} {
    load spurt_channel
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Floorplan: reference, a bias gap, mux, a logic gap, core
    set height 86.0
    set iref_x 0.0
    set mux_x 86.0
    set mux_right [expr {$mux_x + 44.4}]
    set core_x [expr {$mux_right + 5.0}]
    set right [expr {$core_x + 247.0}]
    foreach {cell x} [list spurt_iref $iref_x spurt_mux $mux_x spurt_core $core_x] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [draw_um $x] 0
        select clear
    }

    # Join the rails across the gaps
    draw_rect metal2 0 0 $right 3.0
    draw_rect metal2 0 [expr {$height - 3.0}] $right $height

    # Ground strap for the shields, on Metal5 in the logic gap
    set ground [expr {$mux_right + 3.8}]
    draw_vwire metal5 $ground 1.0 [expr {$height - 4.0}] 1.0
    channel_via $ground 1.5 2 5

    # Pin centres of the blocks, in channel coordinates
    foreach {cell x_cell} [list spurt_iref $iref_x spurt_mux $mux_x spurt_core $core_x] {
        foreach key [array names ::draw_pins $cell/*] {
            set net [lindex [split $key /] 1]
            lassign [draw_pin $cell $net] layer x y
            set pin($cell/$net) [list [expr {$x_cell + $x}] $y]
        }
    }
    lassign $pin(spurt_iref/iref_p) iref_east

    # Range bits and power-down from the mux's shifters to the reference, on Metal2 across the bias gap
    foreach {x net} {80.8 d0_hb 81.6 d1_hb 82.3 pd_h 83.0 pd_hb} {
        set y_ref [lindex $pin(spurt_iref/$net) 1]
        set y_mux [lindex $pin(spurt_mux/$net) 1]
        draw_path metal3 $iref_east $y_ref $x $y_ref
        draw_via2 $x $y_ref
        draw_vwire metal2 $x [expr {min($y_ref, $y_mux)}] [expr {max($y_ref, $y_mux)}]
        draw_via2 $x $y_mux
        draw_path metal3 $x $y_mux [lindex $pin(spurt_mux/$net) 0] $y_mux
    }

    # Power-down on to the core's trunks, on Metal4 between vc's upper shield and chg_h
    foreach {x net y} {82.3 pd_h 33.8 83.0 pd_hb 33.2} {
        set x_end [lindex $pin(spurt_core/$net) 0]
        channel_via $x $y 2 4
        draw_path metal4 $x $y $x_end $y
        channel_via $x_end $y 2 4
    }

    # Bias lines: up to Metal4 at the reference, across on Metal5, along shielded Metal4 tracks
    set shield_x [expr {$iref_x + 85.2}]
    foreach {x net x_end} [list 82.6 ibias_comp "" 83.6 ibias_buf "" 84.6 iref_p [expr {$core_x + 0.5}]] {
        set y_ref [lindex $pin(spurt_iref/$net) 1]
        lassign $pin(spurt_core/$net) x_pin y_track
        if {$x_end eq ""} {set x_end $x_pin}
        channel_via $iref_east $y_ref 3 4
        draw_path metal4 $iref_east $y_ref $x $y_ref
        channel_via $x $y_ref 4 5
        draw_vwire metal5 $x $y_ref $y_track
        channel_via $x $y_track 4 5
        channel_track $x $x_end $y_track $shield_x [expr {min($x_end, $right - 0.3)}] $ground
        channel_via $x_end $y_track 3 4
    }

    # vc from the mux to the core's vc trunk, shielded on Metal4
    lassign $pin(spurt_mux/vc) vc_x vc_y
    set vc_end [lindex $pin(spurt_core/vc) 0]
    channel_via $vc_x $vc_y 3 4
    channel_track $vc_x $vc_end $vc_y $mux_right [expr {$vc_end + 1.0}] $ground
    channel_via $vc_end $vc_y 2 4

    # chg_h down the logic gap on Metal3, then over to the core's chg_h trunk on Metal4
    set chg_x [expr {$mux_right + 0.8}]
    set chg_end [lindex $pin(spurt_core/chg_h) 0]
    lassign $pin(spurt_mux/chg_h) x_pin y_pin
    draw_path metal3 $x_pin $y_pin $chg_x $y_pin
    draw_vwire metal3 $chg_x 35.0 $y_pin
    channel_via $chg_x 35.0 3 4
    draw_path metal4 $chg_x 35.0 $chg_end 35.0
    channel_via $chg_end 35.0 2 4

    # vth and csen from the core's west edge up the logic gap to the north edge
    foreach {net x} [list vth [expr {$mux_right + 1.8}] csen [expr {$mux_right + 2.8}]] {
        lassign $pin(spurt_core/$net) x_pin y
        draw_path metal3 $x $y $x_pin $y
        draw_vwire metal3 $x $y $height
        draw_port $net metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }

    # vddl from the mux's east pin to the core's west pin
    lassign [lindex $::draw_pins(spurt_mux/vddl) 1] layer x0 y0
    lassign [lindex $::draw_pins(spurt_core/vddl) 0] layer x0_core y0_core x1 y1
    draw_rect metal2 [expr {$mux_x + $x0}] $y0 [expr {$core_x + $x1}] $y1

    # Label the ports over the blocks' own pins
    foreach {cell x_cell nets} [list spurt_mux $mux_x {ch0 ch1 ch2 ch3 sel0 sel1 sel2 sel3 d1 d0 dsw chg pd vddl} \
            spurt_iref $iref_x {vref}] {
        foreach net $nets {
            lassign [lindex $::draw_pins($cell/$net) 0] layer x0 y0 x1 y1
            draw_port $net $layer [expr {$x_cell + $x0}] $y0 [expr {$x_cell + $x1}] $y1
        }
    }
    draw_port vdda metal2 0 [expr {$height - 3.0}] $right $height
    draw_port vssa metal2 0 0 $right 3.0

    save spurt_channel
    puts "spurt_channel: drawn, $right um by $height um"
}

channel_draw
