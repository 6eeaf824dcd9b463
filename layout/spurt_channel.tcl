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

    # Range bits from the mux's shifters to the reference, on Metal2 across the bias gap
    foreach {x y_ref y_mux} {80.8 38.6 67.6 81.6 39.2 67.0} {
        draw_path metal3 79.85 $y_ref $x $y_ref
        draw_via2 $x $y_ref
        draw_vwire metal2 $x $y_ref $y_mux
        draw_via2 $x $y_mux
        draw_path metal3 $x $y_mux [expr {$mux_x + 0.15}] $y_mux
    }

    # Bias lines: up to Metal4 at the reference, across on Metal5, along shielded Metal4 tracks
    set shield_x [expr {$iref_x + 85.2}]
    foreach {x y_ref y_track x_end} [list \
            82.6 65.0 15.6 [expr {$core_x + 0.15}] \
            83.6 64.4 56.9 [expr {$core_x + 246.85}] \
            84.6 49.8 70.7 [expr {$core_x + 0.5}]] {
        channel_via 79.85 $y_ref 3 4
        draw_path metal4 79.85 $y_ref $x $y_ref
        channel_via $x $y_ref 4 5
        draw_vwire metal5 $x $y_ref $y_track
        channel_via $x $y_track 4 5
        channel_track $x $x_end $y_track $shield_x [expr {min($x_end, $right - 0.3)}] $ground
        channel_via $x_end $y_track 3 4
    }

    # vc from the mux to the core's vc trunk, shielded on Metal4
    set vc_end [expr {$core_x + 74.2}]
    channel_via [expr {$mux_right - 0.15}] 30.5 3 4
    channel_track [expr {$mux_right - 0.15}] $vc_end 30.5 $mux_right [expr {$vc_end + 1.0}] $ground
    channel_via $vc_end 30.5 2 4

    # chg_h down the logic gap on Metal3, then over to the core's chg_h trunk on Metal4
    set chg_x [expr {$mux_right + 0.8}]
    set chg_end [expr {$core_x + 72.6}]
    draw_path metal3 [expr {$mux_right - 0.15}] 69.3 $chg_x 69.3
    draw_vwire metal3 $chg_x 35.0 69.3
    channel_via $chg_x 35.0 3 4
    draw_path metal4 $chg_x 35.0 $chg_end 35.0
    channel_via $chg_end 35.0 2 4

    # vth and csen from the core's west edge up the logic gap to the north edge
    foreach {net x y} [list vth [expr {$mux_right + 1.8}] 4.2 csen [expr {$mux_right + 2.8}] 13.4] {
        draw_path metal3 $x $y [expr {$core_x + 0.15}] $y
        draw_vwire metal3 $x $y $height
        draw_port $net metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }

    # vddl from the mux's east pin to the core's west pin
    draw_rect metal2 [expr {$mux_right - 0.9}] 20.2 [expr {$core_x + 0.3}] 21.2

    # Label the ports over the blocks' own pins
    foreach {net k} {ch0 0 ch1 1 ch2 2 ch3 3} {
        set x [expr {$mux_x + 4.0 + 5.0 * $k}]
        draw_port $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 3.6
    }
    foreach {net x} {sel0 5.815 sel1 15.815 sel2 25.815 sel3 35.815 d1 6.415 d0 16.415 dsw 26.415 chg 36.415 vddl 43.8} {
        set x [expr {$mux_x + $x}]
        draw_port $net metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }
    draw_port vref metal3 [expr {$iref_x + 39.85}] [expr {$height - 1.0}] [expr {$iref_x + 40.15}] $height
    draw_port vdda metal2 0 [expr {$height - 3.0}] $right $height
    draw_port vssa metal2 0 0 $right 3.0

    save spurt_channel
    puts "spurt_channel: drawn, $right um by $height um"
}

channel_draw
