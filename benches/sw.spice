* sw: on-resistance of the cell-side switches of ag_sw at a 0.9 V cell

.param vpvx=0.9 vscx={vsc} dv=10m rg=2k

Vsc vsc 0 {vscx}
Vpv pv 0 {vpvx}

* gate levels, each gate fed through its own source resistance as from ag_drv
Vhi hi 0 {vscx}
Vlo lo 0 0

* phase 1: S1 and S3 to the cell, S2 and S4 to ground
Ra1 hi ga1 {rg}
Ra1b lo ga1b {rg}
Ra2 lo ga2 {rg}
Ra2b hi ga2b {rg}
Ra3b hi ga3b {rg}
Ra4 lo ga4 {rg}
Ra4b hi ga4b {rg}
Xa pv vsc 0 nwa a1t a1b a2t a2b ga1 ga1b ga2 ga2b ga3b ga4 ga4b ag_sw
Va1t a1t 0 {vpvx+dv}
Va2t a2t 0 {vpvx+dv}
Va1b a1b 0 {dv}
Va2b a2b 0 {dv}

* phase 2, 3x: S5 to the cell, S6 and S7 carrying the stack
Rb1 lo gb1 {rg}
Rb1b hi gb1b {rg}
Rb2 hi gb2 {rg}
Rb2b lo gb2b {rg}
Rb3b lo gb3b {rg}
Rb4 lo gb4 {rg}
Rb4b hi gb4b {rg}
Xb pv vsc 0 nwb b1t b1b b2t b2b gb1 gb1b gb2 gb2b gb3b gb4 gb4b ag_sw
Vb1b b1b 0 {vpvx+dv}
Vb1t b1t 0 {2*vpvx+dv}
Vb2b b2b 0 {2*vpvx}
Vb2t b2t 0 {vscx-dv}

* phase 2, 2x: S8 to the cell, S9 to the output
Rc1 lo gc1 {rg}
Rc1b hi gc1b {rg}
Rc2 hi gc2 {rg}
Rc2b lo gc2b {rg}
Rc3b hi gc3b {rg}
Rc4 hi gc4 {rg}
Rc4b lo gc4b {rg}
Xc pv vsc 0 nwc c1t c1b c2t c2b gc1 gc1b gc2 gc2b gc3b gc4 gc4b ag_sw
Vc2b c2b 0 {vpvx+dv}
Vc1t c1t 0 {vscx-dv}
Vc1b c1b 0 0
Vc2t c2t 0 {vscx}

.control
set num_threads=1
op
let r1 = 0.01/abs(i(va1t))
let r2 = 0.01/abs(i(va1b))
let r3 = 0.01/abs(i(va2t))
let r4 = 0.01/abs(i(va2b))
let r5 = 0.01/abs(i(vb1b))
let r8 = 0.01/abs(i(vc2b))
let r_cell_max = max(max(max(r1, r2), max(r3, r4)), max(r5, r8))
echo "r_s1_ohm = $&r1"
echo "r_s2_ohm = $&r2"
echo "r_s3_ohm = $&r3"
echo "r_s4_ohm = $&r4"
echo "r_s5_ohm = $&r5"
echo "r_s8_ohm = $&r8"
echo "r_cell_max_ohm = $&r_cell_max"
.endc
.end
