# SPURT charge pump layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc pump_draw {} {
    # Clear the cell, because load reads any spurt_pump.mag left in the current directory
    load spurt_pump
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set width 39.5
    set height 42.4
    set top [expr {$height - 3.0}]
    set edge [expr {$width - 0.15}]

    # Rail centre lines and Metal3 tracks between the rows, by channel and net
    array set t {
        vdda 40.9  vssa 1.5
        c1,m0 33.15    c1,s0 33.75
        c2,steer 25.3  c2,steer_b 25.9  c2,x 26.5  c2,iref_p 27.1  c2,vdda 27.7
        c3,vcp 16.1    c3,vc 16.7  c3,nb 17.3  c3,ncas 17.9  c3,pcas 18.5  c3,vdda 19.1
        c4,pcas 8.15   c4,d0 8.75  c4,vssa 9.35  c4,steer 9.95
        pd_hb 31.6
    }
    foreach {net same} {c2,trip_hb c2,iref_p c3,trip_h c3,nb c3,x c3,ncas c3,chg_h c3,ncas
                        c4,trip_hb c4,pcas c4,nand_mid c4,d0 c4,steer_b c4,steer} {set t($net) $t($same)}

    # Metal2 trunks along the left edge
    array set trunk {iref_p 0.8 pcas 1.5 ncas 2.2 nb 2.9}

    # Place the rows by gate centre at a fixed pitch, each matched row closed by dummies with their gate contact below;
    # the narrower MN2 and MN3 fill the gaps (-) of the dump mirror row, level with its top
    foreach {type w l y x pitch pads names} {
        pmos 4 4     36.4  7.5  5.2 top    {dummy_p1_left XMP0_a XMP1_a XMP1_b XMP0_b dummy_p1_right}
        pmos 4 1     30.4  14.0 2.6 top    {dummy_p2_left XMP0C_a XMP1C_a XMP1C_b XMP0C_b dummy_p2_right}
        pmos 1 4     20.7  7.5  5.2 top    {XMP5 XMP2}
        pmos 1 3     20.7  17.4 0   top    {XMP4}
        pmos 4 0.45  22.2  21.0 1.6 top    {dummy_p3_left XMPSC XMPSD dummy_p3_right}
        pmos 1 0.45  20.7  30.5 2.0 bottom {XMPI1 XMPN1 XMPN2 XMPI2}
        nmos 1 6     14.5  8.0  0   top    {XMN5}
        nmos 4 1     13.0  14.0 2.6 top    {dummy_n2_left XMN4C_a XMN4C_b dummy_n2_right}
        nmos 0.5 0.45 14.75 30.5 6.0 top   {XMNI1 XMNI2}
        nmos 1 0.45  14.5  32.5 2.0 top    {XMNN1 XMNN2}
        nmos 4 4     5.4   10.0 5.2 top    {dummy_n1_left XMN4_a - - XMN4_b dummy_n1_right}
        nmos 1 4     6.9   20.4 5.2 top    {XMN2 XMN3}
    } {
        foreach name $names {
            if {[string match dummy* $name]} {
                draw_mos $name $type $w $l 1 $x $y bottom
                lappend dummies $name
            } elseif {$name ne "-"} {
                draw_mos $name $type $w $l 1 $x $y $pads
            }
            set x [expr {$x + $pitch}]
        }
    }

    # Place the power-down pull MD1 beside the cascode row, iref_p to vdda while pd_hb is low, its gate on the pd_hb track
    draw_mos XMD1 pmos 1 1 1 8.5 30.0 top
    draw_lift XMD1 [draw_gx XMD1 0] $t(pd_hb)
    draw_path metal3 [draw_gx XMD1 0] $t(pd_hb) $edge $t(pd_hb)

    # Tie each dummy's gate to both its strips, and each diode's gate to its left strip
    foreach name $dummies {draw_bridge $name 0 [draw_sd $name 1]}
    foreach name {XMP4 XMN5 XMN2} {draw_bridge $name 0 [expr {[draw_sd $name 0] + 0.14}]}

    # Draw the well, its ties on the vdda rail and under the steering pair, and the substrate tie on the vssa rail
    draw_rect nwell 4.3 18.1 37.8 [expr {$top + 1.6}]
    draw_tie n 5.0 [expr {$top + 0.3}] 37.1 [expr {$top + 0.9}]
    draw_tie n 5.0 18.8 27.5 19.4
    draw_tie p 0.6 1.2 38.9 1.8
    for {set x 1.0} {$x < 38.6} {set x [expr {$x + 2.0}]} {draw_via1 $x $t(vssa)}
    for {set x 6.0} {$x < 37.0} {set x [expr {$x + 2.0}]} {draw_via1 $x [expr {$top + 0.6}]}

    # Strap the gates of each mirror and cascode row on Metal1 to its trunk, and run the trunk on Metal2 to its net
    foreach {x first last to} [list $trunk(iref_p) XMP0_a XMP0_b [draw_pad XMP0_a] \
            $trunk(iref_p) XMP5 XMP2 [draw_pad XMP0_a] $trunk(pcas) XMP0C_a XMP0C_b $t(c4,pcas) \
            $trunk(ncas) XMN5 XMN4C_b $t(c3,ncas) $trunk(nb) XMN4_a XMN4_b $t(c3,nb)] {
        set y [draw_pad $first]
        draw_hwire metal1 $x [draw_gx $last 0] $y 0.16
        draw_via1 $x $y
        draw_path metal2 $x $y $x $to
    }

    # Run vdda down from the left dummy of the mirror row to the tracks over and under the bias PMOS, and into the
    # well tie under them
    set column [draw_sd dummy_p1_left 0]
    draw_run dummy_p1_left 0 $t(c3,vdda) draw_via2 0.2
    foreach x [list $column [draw_sd XMP2 0] [draw_sd XMP4 1]] {draw_via1 $x $t(c3,vdda)}

    # Lift the steering gates to their logic tracks
    draw_lift XMPSC [draw_gx XMPSC 0] $t(c2,steer_b) draw_via2 0.28
    draw_lift XMPSD [draw_gx XMPSD 0] $t(c2,steer) draw_via2 0.28

    # Join each logic PMOS gate to the NMOS gate below it, and bring trip_h and chg_h in on Metal3
    foreach {p n} {XMPI1 XMNI1 XMPN1 XMNN1 XMPN2 XMNN2 XMPI2 XMNI2} {
        draw_vwire metal1 [draw_gx $p 0] [expr {[draw_pad $n] - 0.08}] [expr {[draw_pad $p] + 0.08}]
    }
    draw_stack [draw_gx XMPI1 0] $t(c3,trip_h)
    draw_stack [draw_gx XMPN1 0] $t(c3,chg_h)

    # Run each strip on Metal2 to its rail or to its track, each trunk or column through a via, and each track
    # on Metal3 across its strips, vias and ends
    foreach {net pins} [subst {
        vdda        {dummy_p1_left 0 dummy_p1_left 1 dummy_p1_right 0 dummy_p1_right 1 XMP0_a 1 XMP1_a 1 XMP1_b 1
                     XMP0_b 1}
        c1,m0       {XMP0_a 0 XMP0_b 0 XMP0C_a 1 XMP0C_b 1}
        c1,s0       {XMP1_a 0 XMP1_b 0 XMP1C_a 1 XMP1C_b 1 to [draw_sd XMP1_b 1]}
        c2,steer    {to [draw_gx XMPSD 0] XMPI2 0 via 37.5}
        c2,steer_b  {to [draw_gx XMPSC 0] XMPN1 0 XMPN2 1 via 35.5}
        c2,x        {XMP1C_a 0 XMP1C_b 0 via 19.8}
        c2,iref_p   {to 0.15 via $trunk(iref_p) XMP0C_a 0 XMP0C_b 0 XMD1 0}
        c2,trip_hb  {XMPI1 1 via 31.5}
        c2,vdda     {via $column XMD1 1 dummy_p2_left 0 dummy_p2_left 1 dummy_p2_right 0 dummy_p2_right 1
                     XMPI1 0 XMPN1 1 XMPN2 0 XMPI2 1}
        c3,vdda     {via $column XMP2 0 XMP4 1 dummy_p3_left 0 dummy_p3_left 1 dummy_p3_right 0 dummy_p3_right 1}
        c3,pcas     {via $trunk(pcas) XMP4 0}
        c3,ncas     {via $trunk(ncas) XMP5 1}
        c3,nb       {via $trunk(nb) XMP2 1}
        c3,x        {via 19.8 XMPSC 1 XMPSD 0}
        c3,vc       {XMPSC 0 to $edge}
        c3,vcp      {XMPSD 1 XMN4C_a 1 XMN4C_b 0 to $edge}
        c3,trip_h   {to [draw_gx XMPI1 0] to $edge}
        c3,chg_h    {to [draw_gx XMPN1 0] to $edge}
        c4,vssa     {XMN5 1 dummy_n2_left 0 dummy_n2_left 1 dummy_n2_right 0 dummy_n2_right 1
                     XMNI1 0 XMNN2 1 XMNI2 1 dummy_n1_right 1}
        c4,d0       {XMN4C_a 0 XMN4C_b 1 XMN4_a 1 XMN4_b 0}
        c4,nand_mid {XMNN1 1 XMNN2 0}
        c4,pcas     {via $trunk(pcas) XMN3 0}
        c4,trip_hb  {XMNI1 1 via 31.5}
        c4,steer_b  {XMNN1 0 via 35.5}
        c4,steer    {XMNI2 0 via 37.5}
        vssa        {dummy_n1_left 0 dummy_n1_left 1 XMN4_a 0 XMN2 1 XMN3 1 XMN4_b 1 dummy_n1_right 0 dummy_n1_right 1}
    }] {
        set y $t($net)
        set rail [expr {$net in {vdda vssa}}]
        set xs {}
        foreach {name j} $pins {
            if {$name eq "via"} {draw_via2 $j $y}
            if {$name ni {via to}} {
                draw_run $name $j $y [expr {$rail ? "none" : "draw_via2"}] 0.2 0.13
                set j [draw_sd $name $j]
            }
            lappend xs $j
        }
        if {!$rail} {draw_path metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y}
    }

    # Join the c4 and c2 tracks of x and the logic nets by Metal2 columns, and the logic columns to the gates
    foreach {x a b} {19.8 c3,x c2,x 31.5 c4,trip_hb c2,trip_hb 35.5 c4,steer_b c2,steer_b 37.5 c4,steer c2,steer} {
        draw_path metal2 $x $t($a) $x $t($b)
    }
    foreach {x name} {31.5 XMPN2 35.5 XMPI2} {
        draw_path metal2 $x $t(c3,vdda) [draw_gx $name 0] $t(c3,vdda)
        draw_via1 [draw_gx $name 0] $t(c3,vdda)
    }

    # Label the ports
    set y $t(c2,iref_p)
    draw_port iref_p metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    set y $t(pd_hb)
    draw_port pd_hb metal3 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    foreach net {vc vcp chg_h trip_h} {
        set y $t(c3,$net)
        draw_port $net metal3 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    draw_port vdda metal2 0 $top $width $height
    draw_port vssa metal2 0 0 $width 3.0
}

pump_draw
save spurt_pump
