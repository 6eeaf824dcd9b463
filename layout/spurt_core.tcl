# SPURT core layout

set core_dir [file dirname [file normalize [info script]]]
source [file join $core_dir draw.tcl]
source [file join $core_dir spurt_pump.tcl]
source [file join $core_dir spurt_buffer.tcl]
source [file join $core_dir spurt_comp.tcl]

# Join a block's Metal3 pin to a Metal2 trunk in the channel
proc core_stub {x_pin x_trunk y} {
    set x0 [expr {min($x_pin, $x_trunk) - 0.15}]
    set x1 [expr {max($x_pin, $x_trunk) + 0.15}]
    draw_rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    draw_via2 $x_trunk $y
}

proc core_trunk {x y0 y1} {
    draw_rect metal2 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

proc core_place {cell orient child_x x y} {
    box values 0 0 0 0
    getcell $cell $orient child [format %.3fum $child_x] 0 parent [format %.3fum $x] [format %.3fum $y]
    select clear
}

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

    # The comparator is mirrored, so its left-edge pins face the channel at x = column
    core_place spurt_comp h $column 0 0
    core_place spurt_pump 0 0 $pump_x $pump_y
    core_place spurt_buffer 0 0 $buffer_x 0

    # Channel trunks
    set x_vssa0 71.0
    set x_vssa1 72.0
    set x_chg 72.6
    set x_trip 73.4
    set x_vc 74.2
    set x_vcp 75.0

    # Pin heights in the core
    set comp_vinp 13.1
    set comp_chg 5.4
    set comp_trip 6.6
    set buffer_vinp 22.7
    set buffer_vinn 22.0
    set buffer_vout 4.2
    set pump_vcp [expr {$pump_y + 16.1}]
    set pump_vc [expr {$pump_y + 16.7}]
    set pump_trip [expr {$pump_y + 17.3}]
    set pump_chg [expr {$pump_y + 17.9}]

    # vc: comparator input, buffer input and pump output
    core_trunk $x_vc $comp_vinp $pump_vc
    core_stub $column $x_vc $comp_vinp
    core_stub $buffer_x $x_vc $buffer_vinp
    core_stub $column $x_vc $pump_vc

    # vcp: buffer output and inverting input, pump dump output
    core_trunk $x_vcp $buffer_vout $pump_vcp
    core_stub $buffer_x $x_vcp $buffer_vout
    core_stub $buffer_x $x_vcp $buffer_vinn
    core_stub $column $x_vcp $pump_vcp

    # trip_h and chg_h between comparator and pump
    core_trunk $x_trip $comp_trip $pump_trip
    core_stub $column $x_trip $comp_trip
    core_stub $column $x_trip $pump_trip
    core_trunk $x_chg $comp_chg $pump_chg
    core_stub $column $x_chg $comp_chg
    core_stub $column $x_chg $pump_chg

    # vssa: bottom rail across the channel, and a trunk up to the pump's rail
    draw_rect metal2 $column 0 $buffer_x 3.0
    draw_rect metal2 $x_vssa0 0 $x_vssa1 [expr {$pump_y + 3.0}]
    draw_rect metal2 $column $pump_y $x_vssa1 [expr {$pump_y + 3.0}]

    # vdda: top rail over the whole width, and a strap down to the comparator's rail
    draw_rect metal2 0 [expr {$height - 3.0}] $buffer_x $height
    draw_rect metal2 0 22.0 3.0 $height

    # Ports
    set right [expr {$buffer_x + 170.0}]
    draw_port vc metal2 [expr {$x_vc - 0.15}] 30.0 [expr {$x_vc + 0.15}] 31.0
    draw_port vcp metal2 [expr {$x_vcp - 0.15}] 30.0 [expr {$x_vcp + 0.15}] 31.0
    draw_port chg_h metal2 [expr {$x_chg - 0.15}] 30.0 [expr {$x_chg + 0.15}] 31.0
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
