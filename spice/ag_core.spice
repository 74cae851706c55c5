* ag_core: converter, clocking, comparator and bias

.subckt ag_core VPV VSC VSCA VSCD VDD VSS VH VL PD RSEL F0 F1 F2
+ C0 C1 C2 C3 C4 C5 C6 DUMP

* bias and comparator
XBIAS VDD VSS VSCA PD IBO IBC ag_bias
XCOMP VSCA VDD VSS VH VL IBC PD DUMP ag_comp

* clocking
XOSC VDD VSS IBO PD F0 F1 F2 CK ag_osc
XNOV VDD VSS CK RSEL PD PH1 PH2 PH2_3X PH2_2X ag_nov

* capacitance code held in latches that are transparent while ph2 is high, so a
* bank unit never changes while the banks are being charged in parallel (DR5); PD
* clears the held code, so every latch of the core has a defined power-down state.
* ag_lat is a pass gate and a clocked keeper (nine devices) on one shared ph2
* inverter, in place of seven sg13g2_dlhrq_1 (twenty devices each, two clock inverters
* of their own): the code is static between search steps, and every device is
* evaluated at every time point of a transient whether it switches or not.
XPH2B PH2B PH2 VDD VSS sg13g2_inv_1
XR0 VDD VSS C0 PH2 PH2B PD CE0 ag_lat
XR1 VDD VSS C1 PH2 PH2B PD CE1 ag_lat
XR2 VDD VSS C2 PH2 PH2B PD CE2 ag_lat
XR3 VDD VSS C3 PH2 PH2B PD CE3 ag_lat
XR4 VDD VSS C4 PH2 PH2B PD CE4 ag_lat
XR5 VDD VSS C5 PH2 PH2B PD CE5 ag_lat
XR6 VDD VSS C6 PH2 PH2B PD CE6 ag_lat

* power stage
XCONV VPV VSC VSCD VDD VSS PH1 PH2 PH2_3X PH2_2X CE0 CE1 CE2 CE3 CE4 CE5 CE6 ag_conv
.ends ag_core
