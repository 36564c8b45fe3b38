KADET antenna_3 input capacitance beside sg13g2_antennanp
* ----------------------------------------------------------------------
* antenna_3_kit.sp   antenna_3 input capacitance beside sg13g2_antennanp
* ----------------------------------------------------------------------

* The input capacitance is charge over swing from 0 to vdd, taken as
* Simpson's sum of the small-signal capacitance at five input biases.
* A transient can't give it here: the kit's diode models carry tt=700 ns
* with a soft breakdown, and in a transient at a steady 1.2 V reverse bias
* ngspice 45 gives a dantenna of 0.6 um2 a constant 3.1 uA, against
* 89 pA at the operating point.
*
* Each input current i(Va_*) drives a 1 F capacitor through Fq_*, so that
* the real part of v(q_*) is the cell's capacitance in farads.  Rq_* only
* gives the node a DC path.

* antenna_3 at 0, 1/4, 1/2, 3/4 and 1 of vdd
Vdd_k   vdd_k 0 {vdd}
Va_k0   a_k0  0 dc 0            ac 1
Va_k1   a_k1  0 dc {0.25*vdd}   ac 1
Va_k2   a_k2  0 dc {0.50*vdd}   ac 1
Va_k3   a_k3  0 dc {0.75*vdd}   ac 1
Va_k4   a_k4  0 dc {vdd}        ac 1
Xk0     a_k0  vdd_k 0 antenna_3
Xk1     a_k1  vdd_k 0 antenna_3
Xk2     a_k2  vdd_k 0 antenna_3
Xk3     a_k3  vdd_k 0 antenna_3
Xk4     a_k4  vdd_k 0 antenna_3

* sg13g2_antennanp at the same biases
Vdd_r   vdd_r 0 {vdd}
Va_r0   a_r0  0 dc 0            ac 1
Va_r1   a_r1  0 dc {0.25*vdd}   ac 1
Va_r2   a_r2  0 dc {0.50*vdd}   ac 1
Va_r3   a_r3  0 dc {0.75*vdd}   ac 1
Va_r4   a_r4  0 dc {vdd}        ac 1
Xr0     a_r0  vdd_r 0 sg13g2_antennanp
Xr1     a_r1  vdd_r 0 sg13g2_antennanp
Xr2     a_r2  vdd_r 0 sg13g2_antennanp
Xr3     a_r3  vdd_r 0 sg13g2_antennanp
Xr4     a_r4  vdd_r 0 sg13g2_antennanp

* current to capacitance
Fq_k0   q_k0 0 Va_k0 1
Fq_k1   q_k1 0 Va_k1 1
Fq_k2   q_k2 0 Va_k2 1
Fq_k3   q_k3 0 Va_k3 1
Fq_k4   q_k4 0 Va_k4 1
Fq_r0   q_r0 0 Va_r0 1
Fq_r1   q_r1 0 Va_r1 1
Fq_r2   q_r2 0 Va_r2 1
Fq_r3   q_r3 0 Va_r3 1
Fq_r4   q_r4 0 Va_r4 1
Cq_k0   q_k0 0 1
Cq_k1   q_k1 0 1
Cq_k2   q_k2 0 1
Cq_k3   q_k3 0 1
Cq_k4   q_k4 0 1
Cq_r0   q_r0 0 1
Cq_r1   q_r1 0 1
Cq_r2   q_r2 0 1
Cq_r3   q_r3 0 1
Cq_r4   q_r4 0 1
Rq_k0   q_k0 0 1meg
Rq_k1   q_k1 0 1meg
Rq_k2   q_k2 0 1meg
Rq_k3   q_k3 0 1meg
Rq_k4   q_k4 0 1meg
Rq_r0   q_r0 0 1meg
Rq_r1   q_r1 0 1meg
Rq_r2   q_r2 0 1meg
Rq_r3   q_r3 0 1meg
Rq_r4   q_r4 0 1meg

.ac lin 3 0.5meg 1.5meg

.meas ac ck0 find v(q_k0) at=1meg
.meas ac ck1 find v(q_k1) at=1meg
.meas ac ck2 find v(q_k2) at=1meg
.meas ac ck3 find v(q_k3) at=1meg
.meas ac ck4 find v(q_k4) at=1meg
.meas ac cr0 find v(q_r0) at=1meg
.meas ac cr1 find v(q_r1) at=1meg
.meas ac cr2 find v(q_r2) at=1meg
.meas ac cr3 find v(q_r3) at=1meg
.meas ac cr4 find v(q_r4) at=1meg

* figures in fF
.meas ac kadet_c0_ff  param='ck0*1e15'
.meas ac kit_c0_ff    param='cr0*1e15'
.meas ac kadet_cin_ff param='(ck0 + 4*ck1 + 2*ck2 + 4*ck3 + ck4)/12*1e15'
.meas ac kit_cin_ff   param='(cr0 + 4*cr1 + 2*cr2 + 4*cr3 + cr4)/12*1e15'
.meas ac ratio_cin    param='(ck0 + 4*ck1 + 2*ck2 + 4*ck3 + ck4)/(cr0 + 4*cr1 + 2*cr2 + 4*cr3 + cr4)'

.end
