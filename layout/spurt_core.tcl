# SPURT core layout

set core_dir [file dirname [file normalize [info script]]]
source [file join $core_dir draw.tcl]
source [file join $core_dir spurt_pump.tcl]
source [file join $core_dir spurt_buffer.tcl]
source [file join $core_dir spurt_comp.tcl]

# Height of a block's pin in the block
proc pin_y {cell net} {return [lindex [draw_pin $cell $net] 2]}

proc core_draw {} {
    load spurt_core
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Floorplan: comparator (mirrored) under the pump on the left, a routing channel, the buffer on the right
    set height 86.0
    set column 70.5
    set pump_x [expr {$column - 39.5}]
    set pump_y [expr {$height - 42.4}]
    set buffer_x 77.0
    set right [expr {$buffer_x + 170.0}]

    # Place the blocks; the comparator is mirrored, so its left-edge pins face the channel
    foreach {cell orient child_x x y} [list spurt_comp h $column 0 0 \
            spurt_pump 0 0 $pump_x $pump_y spurt_buffer 0 0 $buffer_x 0] {
        box values 0 0 0 0
        getcell $cell $orient child [draw_um $child_x] 0 parent [draw_um $x] [draw_um $y]
        select clear
    }

    # Run each channel trunk between its lowest and highest pin, with a Metal3 stub to every pin
    set trunks [list \
        vc 74.2 [list $column 13.1 $buffer_x 22.7 $column [expr {$pump_y + 16.7}]] \
        vcp 75.0 [list $buffer_x 4.2 $buffer_x 22.0 $column [expr {$pump_y + 16.1}]] \
        trip_h 73.4 [list $column 6.6 $column [expr {$pump_y + 17.3}]] \
        chg_h 72.6 [list $column 5.4 $column [expr {$pump_y + 17.9}]] \
        pd_hb 75.8 [list $column [pin_y spurt_comp pd_hb] $buffer_x [pin_y spurt_buffer pd_hb] \
                         $column [expr {$pump_y + [pin_y spurt_pump pd_hb]}]] \
        pd_h 76.6 [list $column [pin_y spurt_comp pd_h] $buffer_x [pin_y spurt_buffer pd_h]]]
    foreach {net x pins} $trunks {
        set heights {}
        foreach {x_pin y} $pins {
            draw_path metal3 $x_pin $y $x $y
            draw_via2 $x $y
            lappend heights $y
        }
        draw_path metal2 $x [tcl::mathfunc::min {*}$heights] $x [tcl::mathfunc::max {*}$heights]
        set trunk($net) $x
    }

    # Join vssa across the channel and up to the pump's rail, and to the comparator's upper rail
    draw_rect metal2 $column 0 $buffer_x 3.0
    draw_rect metal2 $column 36.5 72.0 39.5
    draw_rect metal2 71.0 0 72.0 [expr {$pump_y + 3.0}]
    draw_rect metal2 $column $pump_y 72.0 [expr {$pump_y + 3.0}]

    # Join vdda over the whole width and down to the comparator's rail
    draw_rect metal2 0 [expr {$height - 3.0}] $buffer_x $height
    draw_rect metal2 0 22.0 3.0 $height

    # Label the ports
    foreach net {vc vcp chg_h} {
        draw_port $net metal2 [expr {$trunk($net) - 0.15}] 30.0 [expr {$trunk($net) + 0.15}] 31.0
    }
    draw_vwire metal2 $trunk(pd_h) [pin_y spurt_buffer pd_h] 34.0
    foreach net {pd_h pd_hb} {
        draw_port $net metal2 [expr {$trunk($net) - 0.15}] 33.0 [expr {$trunk($net) + 0.15}] 34.0
    }
    draw_port vth metal3 0 4.05 0.3 4.35
    draw_port ibias_comp metal3 0 15.45 0.3 15.75
    draw_port csen metal3 0 13.25 0.3 13.55
    draw_port vddl metal2 0 20.2 0.3 21.2
    set y_iref [expr {$pump_y + 27.1}]
    draw_port iref_p metal3 0 [expr {$y_iref - 0.15}] [expr {$pump_x + 0.3}] [expr {$y_iref + 0.15}]
    draw_port ibias_buf metal3 [expr {$right - 0.3}] 56.75 $right 57.05
    draw_port vdda metal2 0 [expr {$height - 3.0}] $right $height
    draw_port vssa metal2 0 0 $right 3.0

    save spurt_core
    puts "spurt_core: drawn, $right um by $height um"
}

core_draw
