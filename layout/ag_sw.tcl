# ag_sw: the converter's power switches and the NW2 well selector

units microns
snap internal
drc off
# Start from an empty cell: a .mag left by an earlier run must not be loaded and drawn over.
cellname rename (UNNAMED) ag_sw

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# Place a device with its diffusion centred on x and its lower diffusion edge on y0.
# The bounding box starts at the gate pad (NMOS) or at the device's own nwell (PMOS).
proc device {name type w nf x y0 gate_side} {
    box values 0 0 0 0
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    magic::gencell sg13g2::$type $name w $w l 0.45 nf $nf m 1 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set below [expr {[string match *pmos $type] ? 0.62 : 0.37}]
    shift [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y0 - ($y1 + $below)}]
    select clear
}

# Device row
# name type finger-width fingers gate-side gate-net column-nets (left to right) gap-before lift
# The shorter NMOS and the selector are lifted to the tap strip above them, so that the
# thick-oxide marker of each group is one piece without holes.
set row {
    MN1 sg13_hv_nmos 5 2 bottom G1  {C1T VPV C1T} 0   1.0
    MN2 sg13_hv_nmos 6 1 bottom G1  {C1B VSS}     1.2 0
    MN3 sg13_hv_nmos 5 2 bottom G1  {C2T VPV C2T} 1.2 1.0
    MN4 sg13_hv_nmos 6 1 bottom G1  {C2B VSS}     1.2 0
    MN5 sg13_hv_nmos 5 2 bottom G2  {C1B VPV C1B} 1.2 1.0
    MN8 sg13_hv_nmos 5 2 bottom G4  {C2B VPV C2B} 1.2 1.0
    MP1 sg13_hv_pmos 5 1 bottom G1B {C1T VPV}     3.0 0
    MP5 sg13_hv_pmos 5 1 bottom G2B {C1B VPV}     1.2 0
    MP6 sg13_hv_pmos 8 2 bottom G3B {C1T C2B C1T} 1.2 0
    MP8 sg13_hv_pmos 5 1 bottom G4B {C2B VPV}     1.2 0
    MP9 sg13_hv_pmos 5 2 bottom G4B {C1T VSC C1T} 1.2 0
    MP3 sg13_hv_pmos 5 1 bottom G1B {C2T VPV}     4.0 0
    MP7 sg13_hv_pmos 5 2 bottom G2B {C2T VSC C2T} 1.2 0
    MWA sg13_hv_pmos 2 1 top    C2T {NW2 VSC}     2.4 3.0
    MWB sg13_hv_pmos 2 1 top    VSC {NW2 C2T}     2.4 3.0
}

# Power buses on metal3 above the row, gate buses below
set power_buses {VSS VPV C1B C1T C2B C2T VSC NW2}
set gate_buses {G1 G2 G4 G1B G2B G3B G4B}
set bus_base 11.0
set bus_width 2.0
set bus_pitch 2.5
set gate_top -1.5
set gate_width 0.5
set gate_pitch 1.0

proc bus_y {net} {
    global power_buses bus_base bus_width bus_pitch gate_buses gate_top gate_width gate_pitch
    set k [lsearch $power_buses $net]
    if {$k >= 0} {
        set y1 [expr {$bus_base + $k * $bus_pitch}]
        return [list $y1 [expr {$y1 + $bus_width}]]
    }
    set k [lsearch $gate_buses $net]
    set y2 [expr {$gate_top - $k * $gate_pitch}]
    return [list [expr {$y2 - $gate_width}] $y2]
}

# Vertical metal2 from y to a bus, with a via2 stack on the bus
proc riser {x half y net} {
    lassign [bus_y $net] b1 b2
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    if {$b1 > $y} {
        rect metal2 $x1 $y $x2 [expr {$b2 - 0.05}]
    } else {
        rect metal2 $x1 [expr {$b1 + 0.05}] $x2 $y
    }
    set cut [expr {$half - 0.05}]
    rect via2 [expr {$x - $cut}] [expr {$b1 + 0.05}] [expr {$x + $cut}] [expr {$b2 - 0.05}]
}

# Place the devices
set x 0.0
set last_edge 0.0
set placed {}
foreach {name type w nf side gate nets gap lift} $row {
    set half [expr {$nf == 2 ? 0.98 : 0.565}]
    if {$placed eq {}} {
        set x $half
    } else {
        set x [expr {$last_edge + $gap + $half}]
    }
    device $name $type $w $nf $x $lift $side
    lappend placed [list $name $type $w $nf $x $lift $side $gate $nets]
    set last_edge [expr {$x + $half}]
    set edge($name) [list [expr {$x - $half}] [expr {$x + $half}]]
}
set cell_left -1.5
set cell_right [expr {$last_edge + 1.5}]

# Source and drain risers, gate drops
foreach entry $placed {
    lassign $entry name type w nf x lift side gate nets
    if {$nf == 2} {
        set columns [list [expr {$x - 0.83}] $x [expr {$x + 0.83}]]
        set pads [list [expr {$x - 0.415}] [expr {$x + 0.415}]]
    } else {
        set columns [list [expr {$x - 0.415}] [expr {$x + 0.415}]]
        set pads [list $x]
    }

    if {$side eq "bottom"} {
        foreach column $columns net $nets {
            riser $column 0.25 [expr {$lift + 0.3}] $net
        }
        # both fingers' gate pads joined on metal1, one drop to the gate bus
        if {$nf == 2} {
            rect metal1 [expr {$x - 0.63}] [expr {$lift - 0.325}] [expr {$x + 0.63}] [expr {$lift - 0.115}]
            set stub [lindex $pads 1]
            rect metal2 [expr {$stub - 0.115}] [expr {$lift - 0.9}] [expr {$stub + 0.115}] [expr {$lift - 0.2}]
        }
        set pad [lindex $pads 0]
        set gate_end($gate) [expr {$pad + 0.5}]
        rect metal2 [expr {$pad - 0.115}] -1.0 [expr {$pad + 0.115}] [expr {$lift - 0.2}]
        riser $pad 0.2 -1.0 $gate
    } else {
        # Selector: the gate pad sits on top, so the source and drain step out
        # sideways on metal2 before they rise.
        lassign $columns left right
        lassign $nets left_net right_net
        set out_left [expr {$left - 0.6}]
        set out_right [expr {$right + 0.6}]
        set y1 [expr {$lift + 0.3}]
        set y2 [expr {$lift + 1.5}]
        rect metal2 [expr {$out_left - 0.15}] $y1 [expr {$left + 0.1}] $y2
        rect metal2 [expr {$right - 0.1}] $y1 [expr {$out_right + 0.15}] $y2
        riser $out_left 0.2 $y1 $left_net
        riser $out_right 0.2 $y1 $right_net
        set top [expr {$lift + $w + 0.36}]
        rect metal2 [expr {$x - 0.115}] [expr {$lift + $w + 0.1}] [expr {$x + 0.115}] [expr {$top + 0.6}]
        riser $x 0.2 [expr {$top + 0.6}] $gate
    }
}

# Substrate and well taps: a strip over each group, tied to its bus between devices
proc tap_strip {diff cont x1 x2 y net ties} {
    rect $diff $x1 $y $x2 [expr {$y + 0.6}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y + 0.22}] [expr {$x2 - 0.2}] [expr {$y + 0.38}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.5}]
    foreach tie $ties {
        rect via1 [expr {$tie - 0.15}] [expr {$y + 0.15}] [expr {$tie + 0.15}] [expr {$y + 0.45}]
        riser $tie 0.2 [expr {$y + 0.15}] $net
    }
}

proc gap_centre {left right} {
    global edge
    return [expr {([lindex $edge($left) 1] + [lindex $edge($right) 0]) / 2.0}]
}

set n_left [lindex $edge(MN1) 0]
set n_right [lindex $edge(MN8) 1]
tap_strip hvpsd hvpsc [expr {$n_left - 0.3}] [expr {$n_right + 0.3}] 6.45 VSS \
    [list [gap_centre MN1 MN2] [gap_centre MN3 MN4] [gap_centre MN5 MN8]]

set v_left [lindex $edge(MP1) 0]
set v_right [lindex $edge(MP9) 1]
rect nwell [expr {$v_left - 1.0}] -0.8 [expr {$v_right + 1.0}] 10.1
tap_strip hvnsd hvnsc [expr {$v_left - 0.3}] [expr {$v_right + 0.3}] 8.8 VSC \
    [list [gap_centre MP1 MP5] [gap_centre MP8 MP9]]

set w_left [lindex $edge(MP3) 0]
set w_right [lindex $edge(MWB) 1]
rect nwell [expr {$w_left - 1.0}] -0.8 [expr {$w_right + 1.0}] 7.1
tap_strip hvnsd hvnsc [expr {$w_left - 0.3}] [expr {$w_right + 0.3}] 5.8 NW2 \
    [list [gap_centre MP3 MP7]]

# Buses and port labels
set index 1
foreach net {VPV VSC VSS NW2 C1T C1B C2T C2B} {
    lassign [bus_y $net] y1 y2
    rect metal3 $cell_left $y1 $cell_right $y2
    box values [expr {$cell_right - 1.0}]um ${y1}um ${cell_right}um ${y2}um
    label $net c metal3
    port make $index
    incr index
}
foreach net {G1 G1B G2 G2B G3B G4 G4B} {
    lassign [bus_y $net] y1 y2
    rect metal3 $cell_left $y1 $gate_end($net) $y2
    box values ${cell_left}um ${y1}um [expr {$cell_left + 1.0}]um ${y2}um
    label $net c metal3
    port make $index
    incr index
}

select top cell
writeall force
gds write ag_sw.gds
quit -noprompt
