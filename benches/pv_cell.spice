* pv_cell: bench solar cell, photocurrent with a parallel diode, shunt and series resistance
* I_ph = 0.1 uA per lux; n N V_T = 0.3102 V at 27 C with I_S = 119 nA; R_S 2 kohm; R_SH 20 Mohm
.subckt pv_cell PLUS MINUS lux=300
Iph MINUS junction {lux*0.1u}
Dcell junction MINUS pv_diode
Rsh junction MINUS 20meg
Rs junction PLUS 2k
.model pv_diode D(is=119n n=11.993)
.ends pv_cell
