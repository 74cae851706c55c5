# ag_ls: cross-coupled level shifter, 1.2 V to VSC, both polarities

snap internal
units internal

# Start from an empty cell: load would read the ag_ls.mag of an earlier run.
file delete -force ag_ls.mag
load ag_ls -silent
cellname delete (UNNAMED)

# Coordinates are internal units of 5 nm. Devices are placed by their centre.
source [file join [file dirname [info script]] common.tcl]

# via1 inside a horizontal metal1 track of 42 units starting at y
proc trackvia {x y} {
    rect metal2 [expr {$x - 20}] [expr {$y - 8}] [expr {$x + 20}] [expr {$y + 50}]
    rect via1 [expr {$x - 20}] [expr {$y + 1}] [expr {$x + 20}] [expr {$y + 41}]
}

# Floorplan. NMOS diffusion ends at y = 0 and PMOS diffusion starts at
# y = 320. The latch pair MN1/MP1 (X) and MN2/MP2 (Y) mirror about x = 0
# with the drains inside, then the OUTB and OUT inverters at xc and xd.
# The 1.2 V inverters sit on the left in their own VDD well, 1.8 um of
# pwell away from the VSC well (NW.b1).
set xi -1010
set xj -1250
set xc 560
set xd 860
set xv -680

# 1.2 V inverters: MPI/MNI make INB at xi, MPD/MND make IND at xj
device sg13_lv_pmos MPI $xi 420 w 1 l 0.13
device sg13_lv_nmos MNI $xi -100 w 1 l 0.13
device sg13_lv_pmos MPD $xj 420 w 1 l 0.13
device sg13_lv_nmos MND $xj -100 w 1 l 0.13

# latch
device sg13_hv_nmos MN1 -150 -200 w 2 l 0.45
device sg13_hv_nmos MN2 150 -200 w 2 l 0.45
device sg13_hv_pmos MP1 -205 350 w 0.3 l 1
device sg13_hv_pmos MP2 205 350 w 0.3 l 1

# output inverters, drawn alike
device sg13_hv_pmos MPOB $xc 380 w 0.6 l 0.45
device sg13_hv_nmos MNOB $xc -30 w 0.3 l 0.45
device sg13_hv_pmos MPO $xd 380 w 0.6 l 0.45
device sg13_hv_nmos MNO $xd -30 w 0.3 l 0.45

# wells, taps and rails
rect nwell [expr {$xj - 143}] 258 [expr {$xi + 143}] 760
rect ntap [expr {$xj - 81}] 640 [expr {$xi + 81}] 708
rect ptap [expr {$xj - 81}] -588 [expr {$xi + 81}] -520
rect nwell -497 196 1097 832
rect hvntap -373 640 973 708
rect hvptap -373 -588 973 -520

rect metal1 -1400 640 [expr {$xv + 20}] 708
rect metal1 -420 640 1120 708
rect metal1 -1400 -588 1120 -520

rect ntapc [expr {$xj - 63}] 658 [expr {$xi + 63}] 690
rect ptapc [expr {$xj - 63}] -570 [expr {$xi + 63}] -538
rect hvntapc -355 658 955 690
rect hvptapc -355 -570 955 -538

# sources to the rails
foreach x [list $xi $xj] {
    rect metal1 [expr {$x - 77}] 334 [expr {$x - 25}] 708
    rect metal1 [expr {$x - 77}] -588 [expr {$x - 25}] -186
}
rect metal1 -369 334 -317 708
rect metal1 317 334 369 708
foreach x [list $xc $xd] {
    rect metal1 [expr {$x - 109}] 334 [expr {$x - 57}] 708
    rect metal1 [expr {$x - 109}] -588 [expr {$x - 57}] -14
}

# IN to the MPI/MNI gate
foreach x [list $xi $xj] {
    rect poly [expr {$x - 13}] 10 [expr {$x + 13}] 310
}
rect poly [expr {$xi - 30}] 166 [expr {$xi + 30}] 226
rect metal1 -1400 180 [expr {$xi + 26}] 212
rect polycont [expr {$xi - 16}] 180 [expr {$xi + 16}] 212

# INB: MPI/MNI drains, the MPD/MND gate and the MN1 source
via1 [expr {$xi + 51}] 420
via1 [expr {$xi + 51}] -60
rect metal2 [expr {$xi + 31}] -280 [expr {$xi + 71}] 449
rect metal1 [expr {$xj - 26}] 60 [expr {$xi + 80}] 102
trackvia [expr {$xi + 51}] 60
rect poly [expr {$xj - 30}] 51 [expr {$xj + 30}] 111
rect polycont [expr {$xj - 16}] 65 [expr {$xj + 16}] 97
rect metal2 [expr {$xi + 31}] -280 -204 -240
via1 -233 -260

# IND: MPD/MND drains to the MN2 source
via1 [expr {$xj + 51}] 420
via1 [expr {$xj + 51}] -60
rect metal2 [expr {$xj + 31}] -373 [expr {$xj + 71}] 449
rect metal2 [expr {$xj + 31}] -373 262 -333
via1 233 -353

# VDD to the pull-down gates, joined in poly under the latch
rect metal1 [expr {$xv - 20}] 50 [expr {$xv + 20}] 708
rect metal1 [expr {$xv - 20}] 50 26 92
rect poly -195 10 -105 100
rect poly 105 10 195 100
rect poly -195 40 195 100
rect polycont -16 54 16 86

# X and Y: drains on metal2, each across to the other side's PMOS gate
# on metal1. Both PMOS gates reach down to the X track, so the two gate
# stubs are the same.
foreach side {-1 1} {
    set x [expr {$side * 67}]
    via1 $x -50
    rect metal1 [expr {$x - 26}] 306 [expr {$x + 26}] 394
    via1 $x 350
    rect metal2 [expr {$x - 20}] -79 [expr {$x + 20}] 379
    set g [expr {$side * 205}]
    rect poly [expr {$g - 100}] 136 [expr {$g + 100}] 310
}
rect metal1 -96 145 231 187
trackvia -67 145
rect polycont 189 150 221 182
rect metal1 -231 223 [expr {$xc + 26}] 265
trackvia 67 223
rect polycont -221 228 -189 260

# OUTB and OUT: drains on metal2, OUTB on to the OUT inverter's gate
foreach x [list $xc $xd] {
    rect poly [expr {$x - 45}] 10 [expr {$x + 45}] 310
    rect metal1 [expr {$x + 57}] -89 [expr {$x + 109}] -1
    via1 [expr {$x + 83}] 380
    via1 [expr {$x + 83}] -30
    rect metal2 [expr {$x + 63}] -59 [expr {$x + 103}] 409
}
rect polycont [expr {$xc - 16}] 228 [expr {$xc + 16}] 260
rect metal1 [expr {$xc + 54}] 145 [expr {$xd + 26}] 187
trackvia [expr {$xc + 83}] 145
rect polycont [expr {$xd - 16}] 150 [expr {$xd + 16}] 182

# ports in the schematic's order
pin VDD metal1 1 -1400 640 -1300 708 power
pin VSC metal1 2 1020 640 1120 708 power
pin VSS metal1 3 -1400 -588 -1300 -520 ground
pin IN metal1 4 -1400 180 -1340 212 signal
pin OUT metal2 5 [expr {$xd + 63}] 150 [expr {$xd + 103}] 250 signal
pin OUTB metal2 6 [expr {$xc + 63}] 250 [expr {$xc + 103}] 350 signal

select top cell
writeall force
gds write ag_ls.gds
quit -noprompt
