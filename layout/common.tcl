# drawing procedures shared by the cell scripts

# Coordinates are internal units of 5 nm. Devices are placed by their centre.
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc device {kind name x y args} {
    box values $x y $x y
    magic::gencell sg13g2::$kind $name {*}$args nf 1 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0
    select cell $name
    set b [box values]
    move e [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2}]
    move n [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2}]
    select clear
}

proc pin {name layer index x1 y1 x2 y2 use} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# via1 with its metal1 and metal2 pads, centred on x y. Magic's via1 area
# is the 0.19 um cut plus 5 nm on every side.
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 29}] [expr {$x + 26}] [expr {$y + 29}]
    rect metal2 [expr {$x - 20}] [expr {$y - 29}] [expr {$x + 20}] [expr {$y + 29}]
    rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}
