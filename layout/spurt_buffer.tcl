# SPURT buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc buffer_draw {} {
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

    # Rails, and Metal3 tracks of the input block, of the NMOS channel (n) and of the PMOS channel (p)
    array set t [list vssa 3.0 vdda $vdda_bottom tie 26.5]
    array set t {
        vout 4.2  tailn 7.2  vinn 22.0  vinp 22.7  fa1 23.4  fa2 24.1  b1 24.8  b2 25.5  swd 26.2
        ga 43.2  gb 43.9  tailp 44.6  vsw 45.3
        n,vsw 34.4  n,vbn 35.1  n,vbnc 35.8  n,vabn 36.5  n,vbpc 37.2  n,vabp 37.9
        n,d1 38.6  n,c1 39.3  n,d2 40.0  n,c2 40.7  n,vout 41.4
        p,fa1 50.6  p,fa2 51.3  p,vdda 52.0  p,vabn 52.7  p,vsw 53.4  p,vbn 54.1
        p,vbnc 54.8  p,vbpc 55.5  p,vabp 56.2  ibias 56.9
        pd_h 32.6  pd_hb 46.6
    }

    # Draw the supply rails and their ties
    draw_rect metal1 0 0 $width 3.0
    draw_rect metal1 0 $vdda_bottom $width $height
    draw_rect via1 50.0 1.3 [expr {$width - 1.0}] 1.7
    draw_rect via1 3.5 [expr {$vdda_tie - 0.2}] [expr {$width - 1.0}] [expr {$vdda_tie + 0.2}]
    draw_tie p 50.0 1.0 [expr {$width - 1.0}] 2.0 0.2
    draw_rect nwell 2.5 77.58 $width $height
    draw_tie n 3.5 [expr {$vdda_tie - 0.5}] [expr {$width - 1.0}] [expr {$vdda_tie + 0.5}] 0.2

    # Place the input pairs in matched order, a dummy (D) at each end: NMOS D, MNI1 MNI2 MNI2 MNI1, D
    # and PMOS D, MPI1 MPI2 MPI2 MPI1 MPI1 MPI2 MPI2 MPI1, D. Short each dummy to its rail or to the tail, and
    # list units A and B for their gate and drain tracks, all sources for the tail
    foreach {prefix type w l x y roles dummy tail gate_A gate_B drain_A drain_B} {
        xni nmos 12.5 4 7.7 8.5 {D A B B A D} vssa tailn vinn vinp fa1 fa2
        xpi pmos 10 1 12.18 32.3 {D A B B A A B B A D} tailp tailp ga gb b1 b2
    } {
        set devices {}
        foreach role $roles {lappend devices $prefix[expr {[llength $devices] / 6}] $type $w $l 1 top}
        draw_row $x $y 1.0 $devices
        foreach {name type w l nf pads} $devices role $roles {
            if {$role eq "D"} {
                draw_bridge $name 0
                lappend pins($dummy) $name 0 $name 1
            } else {
                lappend pins([set gate_$role]) gate $name
                lappend pins($tail) $name 0
                lappend pins([set drain_$role]) $name 1
            }
        }
    }

    # Place the switch MSW before the PMOS pair, and the pair's well with a tie at each end on the tail
    draw_row 9.5 32.3 0 {xsw pmos 10 1 1 top}
    draw_rect nwell 6.98 31.68 40.7 42.92
    foreach x {8.1 39.5} {
        draw_tie n [expr {$x - 0.5}] 32.3 [expr {$x + 0.5}] 42.3 0.2
        draw_via1 $x 42.0
        draw_drop $x 42.0 $t(tailp) draw_via2w
        lappend pins(tailp) to $x
    }

    # Tie the PMOS pair gates to the inputs
    foreach {x from to} [list 6.0 $t(ga) $t(vinn) 6.8 $t(gb) $t(vinp)] {
        draw_drop $x $from $to draw_via2w
        draw_via2w $x $from
    }

    # Surround both input pairs with a substrate-tie ring, joined to the vssa rail below it
    draw_ring p 3.0 5.0 45.0 47.5
    draw_rect metal1 3.0 3.0 4.0 5.0
    draw_rect metal1 44.0 3.0 45.0 5.0

    # Place the tail source MT under the vdda rail, its drains between the pair's source strips,
    # and the keep-alive source MKA beside it
    draw_row 8.5 78.2 0.98 {xmt pmos 4 4 4 bottom  xka pmos 1 16 1 bottom}

    # Place the folding rows: the NMOS mirror (dummy, MN1 MN2 MN2 MN1, dummy) and the tail mirror MNT1 MNT2
    set end [draw_row 52.0 9.2 1.0 {
        xmn0 nmos 10 10 1 bottom  xmn1 nmos 10 10 1 top  xmn2 nmos 10 10 1 top
        xmn3 nmos 10 10 1 top  xmn4 nmos 10 10 1 top  xmn5 nmos 10 10 1 bottom
    }]
    set x_tie [expr {$end + 0.8}]
    draw_row [expr {$end + 1.6}] 9.2 1.2 {xnt1 nmos 4 4 2 top  xnt2 nmos 4 4 2 top}

    # Place the second NMOS row: bias, cascodes, class-AB control, output
    draw_row 52.0 27.6 1.2 {
        xbsw nmos 1 10 1 top  xbnc nmos 1 15 1 top  xnbn nmos 1 4 1 top  xnpc nmos 1 4 1 top
        xnap nmos 2 4 1 top  xnb1 nmos 2 1 1 top  xnb2 nmos 2 1 1 top  xn3 nmos 6 1 1 top
        xn4 nmos 6 1 1 top  xf2 nmos 2 1 1 top  xb nmos 2 1 1 top  xno nmos 4 1 2 top
    }

    # and after it, past the tie column, the power-down pulls of vabn and d2 to vssa
    draw_row 122.4 27.6 1.0 {xmd5 nmos 1 1 1 top  xmd3 nmos 1 1 1 top}

    # Place the second PMOS row in its well: cascodes, floating control, output
    draw_row 119.5 44.0 1.2 {
        xp3 pmos 6 1 2 bottom  xp4 pmos 6 1 2 bottom  xf1 pmos 6 1 2 bottom
        xa pmos 4 1 1 bottom  xpo pmos 5 1 4 bottom
    }

    # Place the power-down pulls of vabp, ibias and c2 to vdda after the output device, closer together
    draw_row 142.1 44.0 0.9 {xmd4 pmos 1 1 1 bottom  xmd1 pmos 1 1 1 bottom  xmd2 pmos 1 1 1 bottom}
    draw_rect nwell [expr {[draw_sd xp3 0] - 0.77}] 43.38 [expr {[draw_sd xmd2 1] + 0.77}] 57.58

    # Place the PMOS current sources (dummy, MP1 MP2 MP2 MP1, dummy), then the bias mirrors, in one well
    set end [draw_row 52.0 58.2 1.0 {
        xmp0 pmos 24 8 1 top  xmp1 pmos 24 8 1 bottom  xmp2 pmos 24 8 1 bottom
        xmp3 pmos 24 8 1 bottom  xmp4 pmos 24 8 1 bottom  xmp5 pmos 24 8 1 top
    }]
    set x_feed [expr {$end + 1.7}]
    set end [draw_row [expr {$end + 3.42}] 58.2 1.0 {
        xb0 pmos 4 4 2 bottom  xpan pmos 4 4 2 bottom  xpsw pmos 4 4 1 bottom
        xpbn pmos 4 4 1 bottom  xpnc pmos 4 4 1 bottom
    }]
    draw_row [expr {$end + 1.2}] 58.2 1.0 {xbpc pmos 1.5 8 1 bottom  xab1 pmos 3 1 1 bottom  xab2 pmos 4 1 1 bottom}
    draw_rect nwell 51.38 55.38 [expr {[draw_sd xab2 1] + 0.77}] $height
    draw_tie n 52.0 56.0 [expr {[draw_sd xab2 1] - 0.5}] 57.0 0.2

    # Tie the second NMOS row, fed from the vssa rail between the first row's arrays
    draw_tie p 51.5 26.0 [expr {[draw_sd xmd3 1] + 0.5}] 27.0 0.2
    draw_drop $x_tie 3.0 $t(tie) draw_via1

    # Feed vdda to the output stage on a wide column beside the current sources
    draw_drop $x_feed $t(vdda) $t(p,vdda) draw_via2w 0.6
    draw_via1 $x_feed 56.5

    # Strap the gates of each mirror on Metal1, and short the dummies and diodes
    foreach {first k last k_last} {xmt 0 xmt 3 xmn1 0 xmn4 0 xnt1 0 xnt1 1 xnt2 0 xnt2 1 xno 0 xno 1
                                  xp3 0 xp4 1 xf1 0 xa 0 xpo 0 xpo 3 xmp1 0 xpnc 0} {
        draw_hwire metal1 [draw_gx $first $k] [draw_gx $last $k_last] [draw_pad $first] 0.16
    }
    foreach {name j} {xmn0 0 xmn5 0 xmp0 0 xmp5 0 xnt1 1 xbsw 1 xbnc 1 xnbn 1 xnb1 1 xnb2 1 xbpc 1 xab1 1 xab2 1} {
        draw_bridge $name $j
    }
    foreach {left right y} {xnb1 xnb2 28.6 xab1 xab2 59.6} {
        draw_hwire metal1 [expr {[draw_sd $left 1] - 0.15}] [expr {[draw_sd $right 0] + 0.15}] $y 0.5
    }

    # Lift the MN1 MN2 gate strap between the bias and cascode arrays to d1
    set x_d1 [expr {([draw_sd xnb2 1] + [draw_sd xn3 0]) / 2.0}]
    draw_lift xmn4 $x_d1 $t(n,d1) draw_via2w

    # Bring the bias nets down from the PMOS channel to the NMOS channel, and run the gap column between
    # the input block and the folding rows
    foreach {x from to} {63.5 p,vabn n,vabn 64.3 p,vsw n,vsw 65.1 p,vbn n,vbn 65.9 p,vbnc n,vbnc 66.7 p,vbpc n,vbpc
                         67.5 p,vabp n,vabp 46.2 vout n,vout 47.0 fa1 p,fa1 47.8 fa2 p,fa2 48.6 vsw p,vsw} {
        draw_drop $x $t($from) $t($to) draw_via2w
        draw_via2w $x $t($from)
        lappend pins($from) to $x
        lappend pins($to) to $x
    }

    # Run each strip (name j) on Metal2 and each gate contact (gate name) through a lift to its rail, tie or
    # track, and each track on Metal3 across its strips, gates, columns and ends
    foreach {net list} [subst {
        vssa   {xmn0 0 xmn0 1 xmn1 0 xmn2 0 xmn3 0 xmn4 0 xmn5 0 xmn5 1 xnt1 0 xnt1 2 xnt2 0 xnt2 2}
        tie    {xbsw 0 xbnc 0 xnbn 0 xnpc 0 xnap 0 xnb1 0 xno 0 xno 2 xmd5 1 xmd3 1}
        vdda   {xmt 0 xmt 2 xmt 4 xka 0 xmp0 0 xmp0 1 xmp1 0 xmp2 0 xmp3 0 xmp4 0 xmp5 0 xmp5 1
                xb0 0 xb0 2 xpan 0 xpan 2 xpsw 0 xpbn 0 xpnc 0 xbpc 0 xab1 0}
        pd_h   {to 0.15 gate xmd5 gate xmd3}
        pd_hb  {to 0.15 gate xmd4 gate xmd1 gate xmd2}
        vout   {to 0.15}
        vinn   {to 0.15}
        vinp   {to 0.15}
        tailn  {xnt2 1}
        b1     {xmn1 1 xmn4 1 xn3 0}
        b2     {xmn2 1 xmn3 1 xn4 0}
        swd    {xsw 1 xka 1 xnt1 1 gate xnt2}
        ga     {to 6.0}
        gb     {to 6.8}
        tailp  {xsw 0 xmt 1 xmt 3}
        vsw    {gate xsw}
        n,vsw  {xbsw 1}
        n,vbn  {xnbn 1 gate xnpc gate xnap}
        n,vbnc {xbnc 1 gate xn3 gate xn4}
        n,vabn {xnb2 1 gate xf2 gate xb xmd5 0}
        n,vbpc {xnpc 1 gate xp3}
        n,vabp {xnap 1 gate xf1 xmd4 0}
        n,d1   {to $x_d1 xn3 1 xf2 0 xf1 1}
        n,c1   {xf2 1 xp3 1 xf1 0 xf1 2}
        n,d2   {xn4 1 xb 0 gate xno xa 1 xmd3 0 to 144.0}
        n,c2   {xb 1 gate xpo xp4 1 xa 0 xmd2 0 to 146.4}
        n,vout {xno 1 xpo 1 xpo 3}
        p,fa1  {xmp1 1 xmp4 1 xp3 0 xp3 2}
        p,fa2  {xmp2 1 xmp3 1 xp4 0 xp4 2}
        p,vdda {to $x_feed xpo 0 xpo 2 xpo 4 xmd4 1 xmd1 1 xmd2 1}
        p,vabn {xpan 1}
        p,vbn  {xpbn 1}
        p,vbnc {xpnc 1}
        p,vbpc {xbpc 1}
        p,vabp {xab2 1}
        p,vsw  {xpsw 1}
        ibias  {gate xmt gate xka gate xb0 xb0 1 xmd1 0 to [expr {$width - 0.15}]}
    }] {lappend pins($net) {*}$list}
    foreach net [array names pins] {
        set y $t($net)
        set via [expr {$net in {vssa vdda} ? "none" : $net eq "tie" ? "draw_via1" : "draw_via2w"}]
        set xs {}
        foreach {name j} $pins($net) {
            switch $name {
                to {lappend xs $j}
                gate {
                    draw_lift $j [draw_gx $j 0] $y $via
                    lappend xs [draw_gx $j 0]
                }
                default {
                    draw_run $name $j $y $via
                    lappend xs [draw_sd $name $j]
                }
            }
        }
        if {$via eq "draw_via2w"} {draw_path metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y}
    }
    foreach net {vinn vinp vout pd_h pd_hb} {
        draw_port $net metal3 0 [expr {$t($net) - 0.15}] 1.0 [expr {$t($net) + 0.15}]
    }
    draw_port ibias metal3 [expr {$width - 1.0}] [expr {$t(ibias) - 0.15}] $width [expr {$t(ibias) + 0.15}]

    # Lay the Miller resistors along the vssa rail, with their vout ends on the gap column
    set x_rz [expr {46.2 + 50.0 + 0.24}]
    foreach name {xrz1 xrz2} y {4.75 6.75} {
        draw_place $name sg13g2::rppd $x_rz $y 90 w 1 l 100 m 1 bar 0 guard 0
    }
    set x_cz [expr {$x_rz + 50.0 + 0.24}]

    # Place the Miller capacitors at the right end, and stack their top plates on c2 and d2 up to TopMetal1
    draw_place xcc1 sg13g2::cap_cmim 159.0 39.2 0 w 18 l 18 m 1
    draw_place xcc2 sg13g2::cap_cmim 159.0 18.8 0 w 18 l 18 m 1
    foreach {x y top} [list 146.4 $t(n,c2) 1 144.0 26.3 1 169.2 39.2 0 158.5 8.5 0] {
        foreach {layer side} {metal3 0.8 via3 0.4 metal4 0.8 via4 0.4 metal5 1.6} {draw_path $layer $x $y $x $y $side}
        if {$top} {draw_path via5 $x $y $x $y 1.0}
    }
    draw_rect metal6 145.4 39.6 150.6 41.8
    draw_rect metal6 143.0 25.2 150.6 27.4
    draw_rect metal3 143.85 26.3 144.15 $t(n,d2)

    # Join the bottom plates to the resistors
    draw_rect metal5 168.4 38.0 169.8 40.4
    draw_rect metal3 169.05 4.6 169.35 39.2
    draw_rect metal5 157.7 7.7 159.3 9.6
    draw_rect metal3 158.35 6.6 158.65 8.5
    foreach {x y} {169.2 4.75 158.5 6.75} {
        draw_path metal3 $x_cz $y $x $y
        draw_path via2 $x_cz $y $x_cz $y 0.2
    }

    # Label the supply ports
    draw_port vdda metal2 0 $vdda_bottom $width $height
    draw_port vssa metal2 0 0 $width 3.0

    select clear
    save spurt_buffer
    puts "spurt_buffer: drawn, $width um by $height um"
}

buffer_draw
