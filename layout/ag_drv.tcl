# ag_drv: two-stage VSC-domain inverter chain

snap internal
units internal

# Start from an empty cell: load would read the ag_drv.mag of an earlier run.
file delete -force ag_drv.mag
load ag_drv -silent
cellname delete (UNNAMED)

# Coordinates are internal units of 5 nm. Devices are placed by their centre.
source [file join [file dirname [info script]] common.tcl]

# Stage 1 at x = 400, stage 2 at x = 700. Every source is on the left, every
# drain on the right. PMOS diffusion starts at y = 260, NMOS diffusion ends at y = 0.
set x1 400
set x2 700

device sg13_hv_pmos MP1 $x1 320 w 0.6 l 0.45
device sg13_hv_nmos MN1 $x1 -30 w 0.3 l 0.45
device sg13_hv_pmos MP2 $x2 440 w 1.8 l 0.45
device sg13_hv_nmos MN2 $x2 -80 w 0.8 l 0.45

# VSC nwell and tap
rect nwell 163 136 937 932
rect hvntap 287 740 813 808
rect metal1 150 740 1000 808
rect hvntapc 305 758 795 790

# VSS substrate tap
rect hvptap 287 -348 813 -280
rect metal1 150 -348 1000 -280
rect hvptapc 305 -330 795 -298

# sources to the rails
foreach x [list $x1 $x2] {
    rect metal1 [expr {$x - 109}] 274 [expr {$x - 57}] 808
    rect metal1 [expr {$x - 109}] -348 [expr {$x - 57}] -14
}

# gates joined in poly across the well edge
foreach x [list $x1 $x2] {
    rect poly [expr {$x - 45}] 10 [expr {$x + 45}] 250
}

# IN to the stage 1 gate
rect metal1 200 180 [expr {$x1 + 26}] 212
rect polycont [expr {$x1 - 16}] 180 [expr {$x1 + 16}] 212

# MID: drains of stage 1 on metal2, then to the stage 2 gate on metal1
rect metal1 [expr {$x1 + 57}] -89 [expr {$x1 + 109}] -1
via1 [expr {$x1 + 83}] 320
via1 [expr {$x1 + 83}] -30
rect metal2 [expr {$x1 + 63}] -59 [expr {$x1 + 103}] 349
rect metal1 [expr {$x1 + 54}] 40 [expr {$x2 + 26}] 82
rect via1 [expr {$x1 + 63}] 41 [expr {$x1 + 103}] 81
rect polycont [expr {$x2 - 16}] 45 [expr {$x2 + 16}] 77

# OUT: drains of stage 2 on metal2
via1 [expr {$x2 + 83}] 440
via1 [expr {$x2 + 83}] -80
rect metal2 [expr {$x2 + 63}] -109 [expr {$x2 + 103}] 469

# ports in the schematic's order
pin VSC metal1 1 150 740 250 808 power
pin VSS metal1 2 150 -348 250 -280 ground
pin IN metal1 3 200 180 260 212 signal
pin OUT metal2 4 [expr {$x2 + 63}] 150 [expr {$x2 + 103}] 250 signal

select top cell
writeall force
gds write ag_drv.gds
quit -noprompt
