* ag_conv: 2x/3x power stage with its banks, gate drive and code shifters

.subckt ag_conv VPV VSC VSCD VDD VSS PH1 PH2 PH2_3X PH2_2X
+ CE0 CE1 CE2 CE3 CE4 CE5 CE6

* phase shifters, 1.2 V to VSC
XLS1 VDD VSCD VSS PH1 L1 L1B ag_ls
XLS2 VDD VSCD VSS PH2 L2 L2B ag_ls
XLS3 VDD VSCD VSS PH2_3X L3 L3B ag_ls
XLS4 VDD VSCD VSS PH2_2X L4 L4B ag_ls

* gate drivers, one a gate net
XD1 VSCD VSS L1 G1 ag_drv
XD1B VSCD VSS L1B G1B ag_drv
XD2 VSCD VSS L2 G2 ag_drv
XD2B VSCD VSS L2B G2B ag_drv
XD3B VSCD VSS L3B G3B ag_drv
XD4 VSCD VSS L4 G4 ag_drv
XD4B VSCD VSS L4B G4B ag_drv

* power switches
XSW VPV VSC VSS NW2 C1T C1B C2T C2B G1 G1B G2 G2B G3B G4 G4B ag_sw

* gate wires from the drivers to ag_sw, estimated until this level is drawn
CW1 G1 VSS 20f
CW2 G1B VSS 8f
CW3 G2 VSS 8f
CW4 G2B VSS 10f
CW5 G3B VSS 10f
CW6 G4 VSS 8f
CW7 G4B VSS 10f

* banks: C1 switched on its bottom node, C2 on its top node (Metal5 plates there)
XB1 C1T C1B VSS VSC E0 E1 E2 E3 E4 E5 E6 EB0 EB1 EB2 EB3 EB4 EB5 EB6 ag_capbank
XB2 C2B C2T VSS NW2 E0 E1 E2 E3 E4 E5 E6 EB0 EB1 EB2 EB3 EB4 EB5 EB6 ag_capbank

* code shifters, static
XLC0 VDD VSCD VSS CE0 E0 EB0 ag_ls
XLC1 VDD VSCD VSS CE1 E1 EB1 ag_ls
XLC2 VDD VSCD VSS CE2 E2 EB2 ag_ls
XLC3 VDD VSCD VSS CE3 E3 EB3 ag_ls
XLC4 VDD VSCD VSS CE4 E4 EB4 ag_ls
XLC5 VDD VSCD VSS CE5 E5 EB5 ag_ls
XLC6 VDD VSCD VSS CE6 E6 EB6 ag_ls
.ends ag_conv
