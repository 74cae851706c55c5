* ctrl raw file with known answers for the control-power tests
* CLK at 1 MHz; VDD draws 20 uA until 7.5 us, then 4 uA for a quarter of each period (1.2 uW)
Vck ck 0 pulse(0 1.2 0.2u 1n 1n 249n 1u)
Vdd vdd 0 1.2
Idd_wake vdd 0 pwl(0 20u 7.5u 20u 7.501u 0)
Idd vdd 0 pulse(0 4u 0.2u 1n 1n 249n 1u)
* VSC 0.32 uW, VH sources 0.26 uW, VL sinks 0.24 uW
Vsc vsc 0 2.5
Isc vsc 0 0.128u
Vvh vhs 0 2.6
Ivh vhs 0 0.1u
Vvl vlsrc 0 2.4
Ivl 0 vlsrc 0.1u
Vdump dump 0 0
.tran 2n 30u 0 5n
.control
set num_threads=1
run
write $outfile v(vdd) v(vsc) v(vhs) v(vlsrc) v(ck) v(dump) i(vdd) i(vsc) i(vvh) i(vvl)
.endc
.end
