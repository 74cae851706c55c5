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
* Latches rather than flip-flops, because the code is static between search steps
* and a flip-flop's clock tree is evaluated at every time point of a transient.
XPDN PDN PD VDD VSS sg13g2_inv_1
XR0 CE0 C0 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR1 CE1 C1 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR2 CE2 C2 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR3 CE3 C3 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR4 CE4 C4 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR5 CE5 C5 PH2 PDN VDD VSS sg13g2_dlhrq_1
XR6 CE6 C6 PH2 PDN VDD VSS sg13g2_dlhrq_1

* power stage
XCONV VPV VSC VSCD VDD VSS PH1 PH2 PH2_3X PH2_2X CE0 CE1 CE2 CE3 CE4 CE5 CE6 ag_conv
.ends ag_core
