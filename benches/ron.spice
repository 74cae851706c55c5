* ron: on-resistance of each switch type over the cell range (DR6)

.param vpvx=0.9 vscx={vsc} dv=10m
Vsc vsc 0 {vscx}
Vpv pv 0 {vpvx}
Vzero zero 0 0

* phase 1 on: S1, S3 to the cell, S2, S4 to ground
Xa pv vsc 0 nwa a1t a1b a2t a2b vsc zero zero vsc vsc zero vsc ag_sw
Va1t a1t 0 {vpvx+dv}
Va2t a2t 0 {vpvx+dv}
Va1b a1b 0 {dv}
Va2b a2b 0 {dv}

* phase 2, 3x: S5 to the cell, S6 stacking, S7 to the output
Xb pv vsc 0 nwb b1t b1b b2t b2b zero vsc vsc zero zero zero vsc ag_sw
Vb1b b1b 0 {vpvx+dv}
Vb1t b1t 0 {2*vpvx+dv}
Vb2b b2b 0 {2*vpvx}
Vb2t b2t 0 {vscx-dv}

* phase 2, 2x: S8 to the cell, S9 to the output
Xc pv vsc 0 nwc c1t c1b c2t c2b zero vsc zero vsc vsc vsc zero ag_sw
Vc2b c2b 0 {vpvx+dv}
Vc1t c1t 0 {vscx-dv}
Vc1b c1b 0 0
Vc2t c2t 0 {vscx}

* bank unit switches, measured at 1 MHz as the admittance one unit adds
Vnode node 0 dc {vpvx} ac 1
Vcom com 0 0
Xu1 com node 0 vsc vsc zero zero zero zero zero zero zero vsc vsc vsc vsc vsc vsc ag_capbank
Xu0 com0 node0 0 vsc zero zero zero zero zero zero zero vsc vsc vsc vsc vsc vsc vsc ag_capbank
Vnode0 node0 0 dc {vpvx} ac 1
Vcom0 com0 0 0

.control
set num_threads=1
foreach vscv 2.4 2.6
  foreach vpvv 0.9 1.15 1.3 1.4
    alterparam vpvx=$vpvv
    alterparam vscx=$vscv
    reset
    op
    let r1 = 0.01/abs(i(va1t))
    let r2 = 0.01/abs(i(va1b))
    let r3 = 0.01/abs(i(va2t))
    let r5 = 0.01/abs(i(vb1b))
    let r6 = 0.01/abs(i(vb2b))
    let r7 = 0.01/abs(i(vb2t))
    let r8 = 0.01/abs(i(vc2b))
    echo "at vsc $vscv vpv $vpvv: s1 $&r1 s2 $&r2 s3 $&r3 s5 $&r5 s6 $&r6 s7 $&r7 s8 $&r8"
    echo "r_s1_ohm = $&r1"
    echo "r_s3_ohm = $&r3"
    echo "r_s5_ohm = $&r5"
    echo "r_s6_ohm = $&r6"
    echo "r_s7_ohm = $&r7"
    echo "r_s8_ohm = $&r8"
    ac lin 1 1meg 1meg
    let runit = real(1/(i(vnode0) - i(vnode)))
    echo "r_unit_ohm = $&runit"
    alter vnode dc=$vpvv*2
    alter vnode0 dc=$vpvv*2
    ac lin 1 1meg 1meg
    let runit2 = real(1/(i(vnode0) - i(vnode)))
    echo "r_unit_ohm = $&runit2"
    alter vnode dc=$vpvv
    alter vnode0 dc=$vpvv
  end
end
.endc
.end
