* ag_top: ag_core with the synthesised ag_search, co-simulated in Icarus through d_cosim

.subckt ag_top VPV VSC VSCA VSCD VDD VSS VH VL CLK RST_N TRIG PD RSEL DUMP BUSY

* analog core
XCORE VPV VSC VSCA VSCD VDD VSS VH VL PD RSEL F0 F1 F2 C0 C1 C2 C3 C4 C5 C6 DUMP ag_core

* logic inputs, one threshold at half the supply
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(TRIG VSS) %vd(PD VSS) %vd(DUMP VSS)]
+ [DCLK DRST_N DTRIG DPD DDUMP] ag_top_in
.model ag_top_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Gate-level ag_search in Icarus, most significant bit first on both vectors. The deck
* gives the d_cosim model ag_top_search, because only the deck knows where the compiled
* image is.
ASEARCH [DCLK DRST_N DTRIG DPD DDUMP]
+ [DC6 DC5 DC4 DC3 DC2 DC1 DC0 DF2 DF1 DF0 DBUSY] ag_top_search

* logic outputs at the corner's supply
AOUT [DC6 DC5 DC4 DC3 DC2 DC1 DC0 DF2 DF1 DF0 DBUSY]
+ [%vd(OC6 VSS) %vd(OC5 VSS) %vd(OC4 VSS) %vd(OC3 VSS) %vd(OC2 VSS) %vd(OC1 VSS) %vd(OC0 VSS)
+ %vd(OF2 VSS) %vd(OF1 VSS) %vd(OF0 VSS) %vd(OBUSY VSS)] ag_top_out
.model ag_top_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* Each output leaves through 4 kohm, the drive of an sg13g2_dfrbpq_1 or sg13g2_buf_1 output:
* their 50% delay grows by 2.8 ns a pF rising and 2.2 ns a pF falling in the typical library,
* which is 0.69 R C with R of 4.0 and 3.2 kohm.
RC0 OC0 C0 4k
RC1 OC1 C1 4k
RC2 OC2 C2 4k
RC3 OC3 C3 4k
RC4 OC4 C4 4k
RC5 OC5 C5 4k
RC6 OC6 C6 4k
RF0 OF0 F0 4k
RF1 OF1 F1 4k
RF2 OF2 F2 4k
RBUSY OBUSY BUSY 4k
.ends ag_top
