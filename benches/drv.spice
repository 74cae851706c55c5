* drv: ag_drv edges and delay into the G1 switch gates of ag_sw

* supplies, the source stage on its own VSC source
Vsc vsc 0 {vsc}
Vscs vscs 0 {vsc}

* source: a copy of ag_ls's output stage (OUTB then OUT inverter), fed with 1 ns edges
Vstim stim_src 0 pulse(0 {vsc} 20n 1n 1n 99n 200n)
Rstim stim_src stim 1k
XPB inb stim vscs vscs sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNB inb stim 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XPO in inb vscs vscs sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNO in inb 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* wire load estimate, as in the ls bench
Cin in 0 2f

Xdrv vsc 0 in g1 ag_drv

* G1 load: the four NMOS switches of ag_sw that it drives, drains and sources grounded
XMN1 0 g1 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMN2 0 g1 0 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XMN3 0 g1 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMN4 0 g1 0 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* ag_sw's own wire load estimate on G1
Cg1 g1 0 20f

.option method=gear reltol=1e-4
.tran 10p 420n

.control
set num_threads=1
save in g1 vsc
run

meas tran vsc_v avg v(vsc) from=0 to=10n
let half = vsc_v / 2
let low = 0.1 * vsc_v
let high = 0.9 * vsc_v

* second period, after the first edges have settled everything
meas tran t_rise_10 when v(g1)=$&low rise=1 td=200n
meas tran t_rise_90 when v(g1)=$&high rise=1 td=200n
meas tran t_fall_90 when v(g1)=$&high fall=1 td=300n
meas tran t_fall_10 when v(g1)=$&low fall=1 td=300n
meas tran t_in_up when v(in)=$&half rise=1 td=200n
meas tran t_out_up when v(g1)=$&half rise=1 td=200n
meas tran t_in_down when v(in)=$&half fall=1 td=300n
meas tran t_out_down when v(g1)=$&half fall=1 td=300n

let rise_ns = 1e9 * (t_rise_90 - t_rise_10)
let fall_ns = 1e9 * (t_fall_10 - t_fall_90)
let edge_ns = max(rise_ns, fall_ns)
let delay_rise_ns = 1e9 * (t_out_up - t_in_up)
let delay_fall_ns = 1e9 * (t_out_down - t_in_down)
let delay_ns = max(delay_rise_ns, delay_fall_ns)

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "edge_ns = $&edge_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
