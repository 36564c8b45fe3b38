KADET inv_x2 beside sg13g2_inv_2
* ----------------------------------------------------------------------
* inv_x2_kit.sp   inv_x2 beside sg13g2_inv_2 on one bench
* ----------------------------------------------------------------------

* Every instance has its own supply and input source, so that each
* source's current belongs to one cell.  The input rises at 1 ns and
* falls at 3 ns, rail to rail in 50 ps (30 ps from 20% to 80%).  The
* output rise delay is taken from the input's fall.

.param edge=50p

* 5 fF load
Vdd_k5  vdd_k5  0 {vdd}
Va_k5   a_k5    0 PULSE(0 {vdd} 1n {edge} {edge} 1.95n 10n)
Xk5     a_k5 x_k5 vdd_k5 0 inv_x2
Cl_k5   x_k5 0 5f

Vdd_r5  vdd_r5  0 {vdd}
Va_r5   a_r5    0 PULSE(0 {vdd} 1n {edge} {edge} 1.95n 10n)
Xr5     x_r5 a_r5 vdd_r5 0 sg13g2_inv_2
Cl_r5   x_r5 0 5f

* 20 fF load
Vdd_k20 vdd_k20 0 {vdd}
Va_k20  a_k20   0 PULSE(0 {vdd} 1n {edge} {edge} 1.95n 10n)
Xk20    a_k20 x_k20 vdd_k20 0 inv_x2
Cl_k20  x_k20 0 20f

Vdd_r20 vdd_r20 0 {vdd}
Va_r20  a_r20   0 PULSE(0 {vdd} 1n {edge} {edge} 1.95n 10n)
Xr20    x_r20 a_r20 vdd_r20 0 sg13g2_inv_2
Cl_r20  x_r20 0 20f

.tran 0.5p 5n

* delays, 50% to 50%, output edge named
.meas tran rise_k5  trig v(a_k5)  val={0.5*vdd} fall=1 targ v(x_k5)  val={0.5*vdd} rise=1
.meas tran fall_k5  trig v(a_k5)  val={0.5*vdd} rise=1 targ v(x_k5)  val={0.5*vdd} fall=1
.meas tran rise_r5  trig v(a_r5)  val={0.5*vdd} fall=1 targ v(x_r5)  val={0.5*vdd} rise=1
.meas tran fall_r5  trig v(a_r5)  val={0.5*vdd} rise=1 targ v(x_r5)  val={0.5*vdd} fall=1
.meas tran rise_k20 trig v(a_k20) val={0.5*vdd} fall=1 targ v(x_k20) val={0.5*vdd} rise=1
.meas tran fall_k20 trig v(a_k20) val={0.5*vdd} rise=1 targ v(x_k20) val={0.5*vdd} fall=1
.meas tran rise_r20 trig v(a_r20) val={0.5*vdd} fall=1 targ v(x_r20) val={0.5*vdd} rise=1
.meas tran fall_r20 trig v(a_r20) val={0.5*vdd} rise=1 targ v(x_r20) val={0.5*vdd} fall=1

* output slews, 20% to 80%
.meas tran srise_k5  trig v(x_k5)  val={0.2*vdd} rise=1 targ v(x_k5)  val={0.8*vdd} rise=1
.meas tran sfall_k5  trig v(x_k5)  val={0.8*vdd} fall=1 targ v(x_k5)  val={0.2*vdd} fall=1
.meas tran srise_r5  trig v(x_r5)  val={0.2*vdd} rise=1 targ v(x_r5)  val={0.8*vdd} rise=1
.meas tran sfall_r5  trig v(x_r5)  val={0.8*vdd} fall=1 targ v(x_r5)  val={0.2*vdd} fall=1
.meas tran srise_k20 trig v(x_k20) val={0.2*vdd} rise=1 targ v(x_k20) val={0.8*vdd} rise=1
.meas tran sfall_k20 trig v(x_k20) val={0.8*vdd} fall=1 targ v(x_k20) val={0.2*vdd} fall=1
.meas tran srise_r20 trig v(x_r20) val={0.2*vdd} rise=1 targ v(x_r20) val={0.8*vdd} rise=1
.meas tran sfall_r20 trig v(x_r20) val={0.8*vdd} fall=1 targ v(x_r20) val={0.2*vdd} fall=1

* input charge over the rising edge, supply charge over one cycle
.meas tran qin_k  integ i(Va_k5)  from=0.9n to=2.9n
.meas tran qin_r  integ i(Va_r5)  from=0.9n to=2.9n
.meas tran qdd_k  integ i(Vdd_k5) from=0.9n to=4.9n
.meas tran qdd_r  integ i(Vdd_r5) from=0.9n to=4.9n

* leakage with the input low, then high
.meas tran ilow_k  find i(Vdd_k5) at=0.95n
.meas tran ihigh_k find i(Vdd_k5) at=2.95n
.meas tran ilow_r  find i(Vdd_r5) at=0.95n
.meas tran ihigh_r find i(Vdd_r5) at=2.95n

* figures in ps, fF, fJ and pW
.meas tran kadet_rise_5f_ps   param='rise_k5*1e12'
.meas tran kit_rise_5f_ps     param='rise_r5*1e12'
.meas tran kadet_fall_5f_ps   param='fall_k5*1e12'
.meas tran kit_fall_5f_ps     param='fall_r5*1e12'
.meas tran kadet_rise_20f_ps  param='rise_k20*1e12'
.meas tran kit_rise_20f_ps    param='rise_r20*1e12'
.meas tran kadet_fall_20f_ps  param='fall_k20*1e12'
.meas tran kit_fall_20f_ps    param='fall_r20*1e12'
.meas tran kadet_srise_5f_ps  param='srise_k5*1e12'
.meas tran kit_srise_5f_ps    param='srise_r5*1e12'
.meas tran kadet_sfall_5f_ps  param='sfall_k5*1e12'
.meas tran kit_sfall_5f_ps    param='sfall_r5*1e12'
.meas tran kadet_srise_20f_ps param='srise_k20*1e12'
.meas tran kit_srise_20f_ps   param='srise_r20*1e12'
.meas tran kadet_sfall_20f_ps param='sfall_k20*1e12'
.meas tran kit_sfall_20f_ps   param='sfall_r20*1e12'
.meas tran kadet_cin_ff       param='-qin_k/vdd*1e15'
.meas tran kit_cin_ff         param='-qin_r/vdd*1e15'
.meas tran kadet_energy_fj    param='(-qdd_k*vdd - 5f*vdd*vdd)*1e15'
.meas tran kit_energy_fj      param='(-qdd_r*vdd - 5f*vdd*vdd)*1e15'
.meas tran kadet_leakage_pw   param='-(ilow_k + ihigh_k)/2*vdd*1e12'
.meas tran kit_leakage_pw     param='-(ilow_r + ihigh_r)/2*vdd*1e12'

* KADET over kit
.meas tran ratio_rise_5f   param='rise_k5/rise_r5'
.meas tran ratio_fall_5f   param='fall_k5/fall_r5'
.meas tran ratio_rise_20f  param='rise_k20/rise_r20'
.meas tran ratio_fall_20f  param='fall_k20/fall_r20'
.meas tran ratio_srise_5f  param='srise_k5/srise_r5'
.meas tran ratio_sfall_5f  param='sfall_k5/sfall_r5'
.meas tran ratio_srise_20f param='srise_k20/srise_r20'
.meas tran ratio_sfall_20f param='sfall_k20/sfall_r20'
.meas tran ratio_cin       param='qin_k/qin_r'
.meas tran ratio_energy    param='kadet_energy_fj/kit_energy_fj'
.meas tran ratio_leakage   param='kadet_leakage_pw/kit_leakage_pw'

.end
