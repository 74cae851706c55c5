# ag_nov: non-overlap clock generator, one PMOS row over one NMOS row

file delete -force ag_nov.mag ag_nov.gds
drc off
snap internal
load ag_nov -silent

proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {inst name} {
    findlabel $inst/$name
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# place a device with its bbox centred on x and its bottom or top edge at y
proc device {inst type w l x y edge} {
    if {$type eq "pmos"} {
        set options {topc 0 botc 1}
    } else {
        set options {topc 1 botc 0}
    }

    # Source and drain vias are left out: on the narrow devices their pads come
    # closer than the metal rules allow to the gate pad, so they are dropped
    # on the far side of the diffusion instead.
    lappend options viasrc 0 viadrn 0
    if {$inst in $::own_gate_via} {
        lappend options viagate 0
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$type $inst w $w l $l nf 1 m 1 {*}$options
    select clear
    select cell $inst
    set b [box values]
    move e [um [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    if {$edge eq "bottom"} {
        move n [um [expr {$y - [lindex $b 1]}]]
    } else {
        move n [um [expr {$y - [lindex $b 3]}]]
    }
    select clear
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

# The 0.15/0.5 NMOS gate pad with its via comes 0.17 um from the contacts,
# so these two take a bare poly contact and a via1 placed above it.
set own_gate_via {MNFB1 MNFB2}

# rows and channels
set pitch 0.5
set track_w 0.24
set low_tracks 4
set mid_tracks 4
set up_tracks 4
set rail_h 0.6
set low_base 1.0
set n_top [expr {$low_base + ($low_tracks - 1) * $pitch + 0.45 + 1.15}]
set mid_base [expr {$n_top + 0.45}]
set p_bottom [expr {$mid_base + ($mid_tracks - 1) * $pitch + 0.45}]
set up_base [expr {$p_bottom + 1.88 + 0.35}]
set vdd_bottom [expr {$up_base + ($up_tracks - 1) * $pitch + 0.5}]
set vdd_top [expr {$vdd_bottom + $rail_h}]

# columns: PMOS, NMOS, gate net, PMOS w l left right, NMOS w l left right;
# the delay halves mirror about the middle of MPDL1 and MPDL2
set columns {
    MPPH12 MNPH12 VSS  {1.0 0.13 PH1 ph1_p1}     {0.3 0.13 PH1 VSS}
    MPPH11 MNPH11 PD   {1.0 0.13 ph1_p1 ph1_p0}  {0.3 0.13 PH1 VSS}
    MPPH10 MNPH10 N1B  {1.0 0.13 ph1_p0 VDD}     {0.3 0.13 PH1 VSS}
    MPO1   MNO1   N1   {0.6 0.13 VDD N1B}        {0.3 0.13 VSS N1B}
    MPCK   MNCK   CLK  {0.3 0.13 VDD CKB}        {0.15 0.13 VSS CKB}
    MPN1P  MNN1P  PD   {1.2 0.13 VDD n1_pq}      {0.15 0.13 VSS N1}
    MPN10  MNN10  CKB  {0.6 0.13 n1_pq n1_p0}    {0.15 0.13 N1 VSS}
    MPN11  MNN11  FB2  {0.6 0.13 n1_p0 N1}       {0.15 0.13 VSS N1}
    MPFB1  MNFB1  dl1  {0.3 0.5 VDD FB1}         {0.15 0.5 VSS FB1}
    MPDL1  MNDL1  N1   {0.15 3 VDD dl1}          {0.15 6 VSS dl1}
    MPDL2  MNDL2  N2   {0.15 3 dl2 VDD}          {0.15 6 dl2 VSS}
    MPFB2  MNFB2  dl2  {0.3 0.5 FB2 VDD}         {0.15 0.5 FB2 VSS}
    MPN21  MNN21  FB1  {0.6 0.13 N2 n2_p0}       {0.15 0.13 N2 VSS}
    MPN20  MNN20  CLK  {0.6 0.13 n2_p0 n2_pq}    {0.15 0.13 VSS N2}
    MPN2P  MNN2P  PD   {1.2 0.13 n2_pq VDD}      {0.15 0.13 N2 VSS}
    MPRS   MNRS   RSEL {0.3 0.13 RSELB VDD}      {0.15 0.13 RSELB VSS}
    MPO2   MNO2   N2   {1.2 0.13 N2B VDD}        {0.6 0.13 N2B VSS}
    MPPH20 MNPH20 N2B  {1.0 0.13 VDD ph2_p0}     {0.3 0.13 VSS PH2}
    MPPH21 MNPH21 PD   {1.0 0.13 ph2_p0 ph2_p1}  {0.3 0.13 VSS PH2}
    MPPH22 MNPH22 VSS  {1.0 0.13 ph2_p1 PH2}     {0.3 0.13 VSS PH2}
    MPP3X0 MNP3X0 N2B  {1.0 0.13 VDD p3x_p0}     {0.3 0.13 VSS PH2_3X}
    MPP3X1 MNP3X1 PD   {1.0 0.13 p3x_p0 p3x_p1}  {0.3 0.13 VSS PH2_3X}
    MPP3X2 MNP3X2 RSEL {1.0 0.13 p3x_p1 PH2_3X}  {0.3 0.13 VSS PH2_3X}
    MPP2X0 MNP2X0 N2B  {1.0 0.13 VDD p2x_p0}     {0.3 0.13 VSS PH2_2X}
    MPP2X1 MNP2X1 PD   {1.0 0.13 p2x_p0 p2x_p1}  {0.3 0.13 VSS PH2_2X}
    MPP2X2 MNP2X2 RSELB {1.0 0.13 p2x_p1 PH2_2X} {0.3 0.13 VSS PH2_2X}
}

# devices, column by column, each generated clear of the row and moved in
set gap 0.4
set cursor 0.0
set column_x {}
set pins {}
set gate_index 0
foreach {pname nname gate pdev ndev} $columns {
    lassign $pdev pw pl pleft pright
    lassign $ndev nw nl nleft nright
    set probe [expr {$cursor + 50.0}]
    set width_p [device $pname pmos $pw $pl $probe $p_bottom bottom]
    set width_n [device $nname nmos $nw $nl $probe $n_top top]
    set width [expr {max($width_p, $width_n)}]
    set x [expr {$cursor + $width / 2.0}]
    select cell $pname
    move w [um [expr {$probe - $x}]]
    select cell $nname
    move w [um [expr {$probe - $x}]]
    select clear
    lappend column_x $x
    set cursor [expr {$cursor + $width + $gap}]

    # gate strap from the PMOS gate pad down to the NMOS gate pad
    set pg [pin $pname G]
    set ng [pin $nname G]
    if {$nname in $own_gate_via} {
        set y [lindex $ng 1]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.55}]
        via via1 $x [expr {$y + 0.4}]
        set ng [list $x [expr {$y + 0.25}]]
    }
    rect metal2 [expr {$x - 0.1}] [lindex $ng 1] [expr {$x + 0.1}] [lindex $pg 1]
    if {$gate eq "VSS"} {
        lappend pins [list VSS_gate$gate_index mid $x 0 VSS]
        incr gate_index
    } else {
        lappend pins [list $gate mid $x 0 $gate]
    }
    set reach_p [expr {max($pw, 0.3) / 2.0 + 0.3}]
    set reach_n [expr {-max($nw, 0.3) / 2.0 - 0.3}]
    lappend pins [list $pleft up {*}[pin $pname D] $reach_p]
    lappend pins [list $pright up {*}[pin $pname S] $reach_p]
    lappend pins [list $nleft low {*}[pin $nname D] $reach_n]
    lappend pins [list $nright low {*}[pin $nname S] $reach_n]
}
set x_left -0.6
set x_right [expr {$cursor - $gap + 0.6}]

# series nodes in the PMOS row: metal1 bridge between facing contacts
set bridges {}
foreach entry $pins {
    lassign $entry net channel x y
    if {$channel ne "up" || ![string match {*_p[0-9q]} $net]} {
        continue
    }
    dict lappend bridges $net [list $x $y]
}
dict for {net ends} $bridges {
    lassign [lindex $ends 0] x0 y0
    lassign [lindex $ends 1] x1 y1
    set y [expr {min($y0, $y1)}]
    rect metal1 [expr {min($x0, $x1) - 0.1}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.1}] [expr {$y + 0.1}]
}

# supply rails with substrate and well taps
rect metal1 $x_left 0 $x_right $rail_h
rect ptap [expr {$x_left + 0.1}] 0.1 [expr {$x_right - 0.1}] 0.5
rect ptapc [expr {$x_left + 0.2}] 0.22 [expr {$x_right - 0.2}] 0.38
rect nwell [expr {$x_left - 0.2}] [expr {$p_bottom - 0.05}] [expr {$x_right + 0.2}] [expr {$vdd_top + 0.35}]
rect metal1 $x_left $vdd_bottom $x_right $vdd_top
rect ntap [expr {$x_left + 0.1}] [expr {$vdd_bottom + 0.1}] [expr {$x_right - 0.1}] [expr {$vdd_top - 0.1}]
rect ntapc [expr {$x_left + 0.2}] [expr {$vdd_bottom + 0.22}] [expr {$x_right - 0.2}] [expr {$vdd_bottom + 0.38}]

# supply contacts straight to the rails in metal1
foreach entry $pins {
    lassign $entry net channel x y
    if {$net eq "VDD"} {
        rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$vdd_bottom + 0.1}]
    } elseif {$net eq "VSS"} {
        rect metal1 [expr {$x - 0.1}] [expr {$rail_h - 0.1}] [expr {$x + 0.1}] $y
    }
}

# MIM delay capacitors over the long-channel columns. The top plate (TopMetal1) is
# the first terminal of cap_cmim, so it goes to dl through TopVia1 onto a Metal5
# island beside the plate; the Metal5 bottom plate goes to VSS.
set x_dl1 [lindex $column_x 9]
set x_dl2 [lindex $column_x 10]
set cap_y [expr {($p_bottom + $up_base) / 2.0}]
set caps [list CDL1 $x_dl1 [lindex $column_x 8] CDL2 $x_dl2 [lindex $column_x 11]]
set vss_straps [list [expr {$x_dl1 + 1.2}] [expr {$x_dl2 - 1.2}]]
foreach {cname cx island_x} $caps {
    box [um [expr {$cx - 2.1}]] [um [expr {$cap_y - 2.1}]] [um [expr {$cx - 2.1}]] [um [expr {$cap_y - 2.1}]]
    magic::gencell sg13g2::cap_cmim $cname w 3 l 3
    rect metal6 [expr {min($cx, $island_x) - 0.9}] [expr {$cap_y - 0.9}] [expr {max($cx, $island_x) + 0.9}] [expr {$cap_y + 0.9}]
    rect metal5 [expr {$island_x - 0.45}] [expr {$cap_y - 0.45}] [expr {$island_x + 0.45}] [expr {$cap_y + 0.45}]
    via via5 $island_x $cap_y 0.62
    via via4 $island_x $cap_y
}
foreach x $vss_straps {
    via via4 $x $cap_y
    lappend pins [list VSS_cap$x cap $x $cap_y VSS]
    lappend pins [list VSS_cap$x rail $x [expr {$rail_h / 2.0}] VSS]
}
lappend pins [list dl1 cap [lindex $column_x 8] $cap_y dl1]
lappend pins [list dl2 cap [lindex $column_x 11] $cap_y dl2]

# nets to route: everything off the rails and bridges
set nets {}
foreach entry $pins {
    lassign $entry net channel x y
    if {$net in {VDD VSS} || [dict exists $bridges $net]} {
        continue
    }
    if {$channel in {up low}} {
        set reach [lindex $entry 4]
        set via_y [expr {$y + $reach}]
        if {$reach > 0} {
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$via_y + 0.15}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$via_y - 0.15}] [expr {$x + 0.13}] $y
        }
        via via1 $x $via_y
        set y $via_y
    }
    dict lappend nets $net [list $channel $x $y]
}
dict for {net list} $nets {
    if {[string match VSS_gate* $net]} {
        lassign [lindex $list 0] channel x y
        dict lappend nets $net [list rail $x [expr {$rail_h / 2.0}]]
    }
}

set x_middle [expr {($x_dl1 + $x_dl2) / 2.0}]

# one metal4 link a net, at its pin column nearest the middle that is clear of the
# others and of the capacitor plates; the capacitor nets go first because their
# columns are fixed, then the mirrored pairs of the delay core
set used {}
set links {}
set first {}
set rest {}
dict for {net list} $nets {
    if {"cap" in [lmap p $list {lindex $p 0}]} {
        lappend first $net
    } else {
        lappend rest $net
    }
}
set core {FB1 FB2 N1 N2}
set order [concat $first $core [lmap net $rest {expr {$net in $core ? [continue] : $net}}]]
foreach net $order {
    set list [dict get $nets $net]
    set channels [lsort -unique [lmap p $list {lindex $p 0}]]
    if {[llength $channels] < 2} {
        continue
    }
    set fixed {}
    set loose {}
    foreach p $list {
        lassign $p channel x y
        if {$channel in {mid cap rail}} {
            lappend fixed [list $x [expr {abs($x - $x_middle)}]]
        } else {
            lappend loose [list $x [expr {abs($x - $x_middle)}]]
        }
    }
    set candidates [lmap c [concat [lsort -real -index 1 $fixed] [lsort -real -index 1 $loose]] {lindex $c 0}]
    foreach offset {0.75 -0.75 1.5 -1.5} {
        lappend candidates {*}[lmap x [lrange $candidates 0 0] {expr {$x + $offset}}]
    }
    set chosen {}
    foreach x $candidates {
        set clear 1
        if {![string match VSS_cap* $net]} {
            foreach plate [list $x_dl1 $x_dl2] {
                if {abs($x - $plate) < 2.4} {
                    set clear 0
                }
            }
        }
        foreach u $used {
            if {abs($x - $u) < 0.7} {
                set clear 0
            }
        }
        if {$clear} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        error "no link column for $net"
    }
    lappend used $chosen
    dict set links $net $chosen
}

# metal3 tracks a channel, first fit. Spans across the middle go first and the
# rest from the middle outwards, so the two delay halves get mirrored tracks.
proc pack {spans count base pitch middle} {
    set across {}
    set others {}
    foreach span $spans {
        lassign $span net x0 x1
        if {$x0 < $middle && $x1 > $middle} {
            lappend across [list {*}$span [expr {$x0 - $x1}]]
        } else {
            lappend others [list {*}$span [expr {abs(($x0 + $x1) / 2.0 - $middle) + $x0 * 1e-6}]]
        }
    }
    set taken [lrepeat $count {}]
    set result {}
    set used 0
    foreach span [concat [lsort -real -index 3 $across] [lsort -real -index 3 $others]] {
        lassign $span net x0 x1
        set placed 0
        for {set k 0} {$k < $count} {incr k} {
            set free 1
            foreach {a b} [lindex $taken $k] {
                if {$x0 < $b + 0.35 && $x1 > $a - 0.35} {
                    set free 0
                }
            }
            if {$free} {
                lset taken $k [concat [lindex $taken $k] $x0 $x1]
                dict set result $net [expr {$base + $k * $pitch}]
                set used [expr {max($used, $k + 1)}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "channel at $base is full at $net"
        }
    }
    puts "tracks at $base: $used of $count"
    return $result
}
set bases [dict create low $low_base mid $mid_base up $up_base]
set counts [dict create low $low_tracks mid $mid_tracks up $up_tracks]
set track_y {}
foreach channel {low mid up} {
    set spans {}
    dict for {net list} $nets {
        set xs [lmap p $list {expr {[lindex $p 0] eq $channel ? [lindex $p 1] : [continue]}}]
        if {$xs eq ""} {
            continue
        }
        if {[dict exists $links $net]} {
            lappend xs [dict get $links $net]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$x1 - $x0 < 0.8} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$middle - 0.4}]
            set x1 [expr {$middle + 0.4}]
        }
        lappend spans [list $net $x0 $x1]
    }
    foreach {net y} [pack $spans [dict get $counts $channel] [dict get $bases $channel] $pitch $x_middle] {
        dict set track_y $net $channel $y
        foreach span $spans {
            if {[lindex $span 0] eq $net} {
                set h [expr {$track_w / 2.0}]
                rect metal3 [lindex $span 1] [expr {$y - $h}] [lindex $span 2] [expr {$y + $h}]
            }
        }
    }
}

# pin stubs in metal2, links in metal4
dict for {net list} $nets {
    set ys {}
    foreach p $list {
        lassign $p channel x y
        if {$channel in {cap rail}} {
            lappend ys $y
            continue
        }
        set ty [dict get $track_y $net $channel]
        lappend ys $ty
        if {$channel ne "mid"} {
            set low_end [expr {min($y, $ty) - 0.15}]
            set high_end [expr {max($y, $ty) + 0.15}]
            set short [expr {0.8 - ($high_end - $low_end)}]
            if {$short > 0} {
                if {$channel eq "up"} {
                    set low_end [expr {$low_end - $short}]
                } else {
                    set high_end [expr {$high_end + $short}]
                }
            }
            rect metal2 [expr {$x - 0.1}] $low_end [expr {$x + 0.1}] $high_end
        }
        via via2 $x $ty
    }
    if {![dict exists $links $net]} {
        continue
    }
    set x [dict get $links $net]
    foreach p $list {
        lassign $p channel px py
        if {$channel eq "rail"} {
            rect metal2 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$x + 0.2}] [expr {$py + 0.2}]
            rect metal3 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$x + 0.2}] [expr {$py + 0.2}]
            via via1 $x $py
            via via2 $x $py
            via via3 $x $py
        }
    }
    if {[dict exists $track_y $net]} {
        foreach ty [lsort -unique [dict values [dict get $track_y $net]]] {
            via via3 $x $ty
        }
    }
    rect metal4 [expr {$x - 0.12}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.12}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ports in the schematic's order
set index 1
foreach {name layer x y} [list \
    VDD metal1 [expr {$x_left + 0.4}] [expr {($vdd_bottom + $vdd_top) / 2.0}] \
    VSS metal1 [expr {$x_left + 0.4}] [expr {$rail_h / 2.0}] \
    CLK metal3 [lindex $column_x 4] [dict get $track_y CLK mid] \
    RSEL metal3 [lindex $column_x 15] [dict get $track_y RSEL mid] \
    PD metal3 [lindex $column_x 1] [dict get $track_y PD mid] \
    PH1 metal3 [lindex $column_x 1] [dict get $track_y PH1 low] \
    PH2 metal3 [lindex $column_x 18] [dict get $track_y PH2 low] \
    PH2_3X metal3 [lindex $column_x 21] [dict get $track_y PH2_3X low] \
    PH2_2X metal3 [lindex $column_x 24] [dict get $track_y PH2_2X low]] {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "ag_nov bbox [box values]"
writeall force
gds write ag_nov.gds
quit -noprompt
