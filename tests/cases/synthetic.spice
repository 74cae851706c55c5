* synthetic waveforms with known answers for the measurement tests
* DUMP high 5 us in every 50 us, load 250 uW while high: 25.05 uW mean with the 10 ns edges
Vdump dump 0 pulse(0 1.2 10u 10n 10n 5u 50u)
Bload pload 0 v = v(dump) > 0.6 ? 250u : 0
Vpv ppv 0 dc 30u
* VDD draws 1 uW and 3 uW in turn, 2 uW mean
Vdd pvdd 0 pulse(1u 3u 0 1n 1n 25u 50u)
.tran 20n 300u 0 20n
.control
set num_threads=1
run
write $outfile v(dump) v(pload) v(ppv) v(pvdd)
.endc
.end
