KADET detff_jk_x1 beside sg13g2_dfrbpq_1
* ----------------------------------------------------------------------
* detff_jk_x1_kit.sp   detff_jk_x1 beside sg13g2_dfrbpq_1 on one bench
* ----------------------------------------------------------------------

* Both cells capture the same data at 100 Mb/s: the kit's flip-flop on
* every rising edge of a 10 ns clock, the DETFF on both edges of a 20 ns
* clock.  Edge k is at 5 + 10k ns and D changes half a bit earlier, so
* the DETFF captures on rising edges at even k and on falling edges at
* odd k.  The captured bits for k = 0 to 7 are 0 1 0 1 1 0 1 0, and both
* clocks stop low after edge 7.  Each instance has its own supply and
* sources, 50 ps edges, 10 fF on Q, and RESET_B of the kit's cell is
* tied to its supply.

.param edge=50p

* DETFF, clock 20 ns
Vdd_k vdd_k 0 {vdd}
Vck_k ck_k  0 PWL(0 0 5n 0 {5n+edge} {vdd} 15n {vdd} {15n+edge} 0
+                 25n 0 {25n+edge} {vdd} 35n {vdd} {35n+edge} 0
+                 45n 0 {45n+edge} {vdd} 55n {vdd} {55n+edge} 0
+                 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} 0)
Vd_k  d_k   0 PWL(0 0 10n 0 {10n+edge} {vdd} 20n {vdd} {20n+edge} 0 30n 0 {30n+edge} {vdd}
+                 50n {vdd} {50n+edge} 0 60n 0 {60n+edge} {vdd} 70n {vdd} {70n+edge} 0)
Xk    d_k ck_k q_k vdd_k 0 detff_jk_x1
Cl_k  q_k 0 10f

* kit flip-flop, clock 10 ns
Vdd_r vdd_r 0 {vdd}
Vck_r ck_r  0 PWL(0 0 5n 0 {5n+edge} {vdd} 10n {vdd} {10n+edge} 0
+                 15n 0 {15n+edge} {vdd} 20n {vdd} {20n+edge} 0
+                 25n 0 {25n+edge} {vdd} 30n {vdd} {30n+edge} 0
+                 35n 0 {35n+edge} {vdd} 40n {vdd} {40n+edge} 0
+                 45n 0 {45n+edge} {vdd} 50n {vdd} {50n+edge} 0
+                 55n 0 {55n+edge} {vdd} 60n {vdd} {60n+edge} 0
+                 65n 0 {65n+edge} {vdd} 70n {vdd} {70n+edge} 0
+                 75n 0 {75n+edge} {vdd} 80n {vdd} {80n+edge} 0)
Vd_r  d_r   0 PWL(0 0 10n 0 {10n+edge} {vdd} 20n {vdd} {20n+edge} 0 30n 0 {30n+edge} {vdd}
+                 50n {vdd} {50n+edge} 0 60n 0 {60n+edge} {vdd} 70n {vdd} {70n+edge} 0)
Xr    q_r ck_r d_r vdd_r vdd_r 0 sg13g2_dfrbpq_1
Cl_r  q_r 0 10f

.tran 1p 200n 0 5p

* clock to Q, 50% to 50%, counted from just before the edge: DETFF
* edges k6 (rise, Q rise), k2 (rise, Q fall), k1 (fall, Q rise) and k5
* (fall, Q fall); kit edges k1 and k2
.meas tran rr_k trig v(ck_k) val={0.5*vdd} td=60n rise=1 targ v(q_k) val={0.5*vdd} td=60n rise=1
.meas tran rf_k trig v(ck_k) val={0.5*vdd} td=20n rise=1 targ v(q_k) val={0.5*vdd} td=20n fall=1
.meas tran fr_k trig v(ck_k) val={0.5*vdd} td=10n fall=1 targ v(q_k) val={0.5*vdd} td=10n rise=1
.meas tran ff_k trig v(ck_k) val={0.5*vdd} td=50n fall=1 targ v(q_k) val={0.5*vdd} td=50n fall=1
.meas tran rr_r trig v(ck_r) val={0.5*vdd} td=10n rise=1 targ v(q_r) val={0.5*vdd} td=10n rise=1
.meas tran rf_r trig v(ck_r) val={0.5*vdd} td=20n rise=1 targ v(q_r) val={0.5*vdd} td=20n fall=1

* Q slews, 20% to 80%, on the same edges
.meas tran srise_k trig v(q_k) val={0.2*vdd} td=60n rise=1 targ v(q_k) val={0.8*vdd} td=60n rise=1
.meas tran sfall_k trig v(q_k) val={0.8*vdd} td=20n fall=1 targ v(q_k) val={0.2*vdd} td=20n fall=1
.meas tran srise_r trig v(q_r) val={0.2*vdd} td=10n rise=1 targ v(q_r) val={0.8*vdd} td=10n rise=1
.meas tran sfall_r trig v(q_r) val={0.8*vdd} td=20n fall=1 targ v(q_r) val={0.2*vdd} td=20n fall=1

* pin charge: CK on a rising edge that keeps Q (k4), D rising at 30 ns
* while the clock is still
.meas tran qck_k integ i(Vck_k) from=44.9n to=47n
.meas tran qck_r integ i(Vck_r) from=44.9n to=47n
.meas tran qd_k  integ i(Vd_k)  from=29.9n to=32n
.meas tran qd_r  integ i(Vd_r)  from=29.9n to=32n

* supply charge over bits k1 to k7, which leaves out the first capture
* from an unknown state, and leakage with D, Q and the clock low at the
* end
.meas tran qdd_k integ i(Vdd_k) from=9.9n to=79.9n
.meas tran qdd_r integ i(Vdd_r) from=9.9n to=79.9n
.meas tran idd_k avg i(Vdd_k) from=180n to=200n
.meas tran idd_r avg i(Vdd_r) from=180n to=200n

* figures in ps, fF, fJ and pW
.meas tran kadet_tcq_rr_ps  param='rr_k*1e12'
.meas tran kadet_tcq_rf_ps  param='rf_k*1e12'
.meas tran kadet_tcq_fr_ps  param='fr_k*1e12'
.meas tran kadet_tcq_ff_ps  param='ff_k*1e12'
.meas tran kit_tcq_rr_ps    param='rr_r*1e12'
.meas tran kit_tcq_rf_ps    param='rf_r*1e12'
.meas tran kadet_srise_ps   param='srise_k*1e12'
.meas tran kadet_sfall_ps   param='sfall_k*1e12'
.meas tran kit_srise_ps     param='srise_r*1e12'
.meas tran kit_sfall_ps     param='sfall_r*1e12'
.meas tran kadet_cin_ck_ff  param='-qck_k/vdd*1e15'
.meas tran kit_cin_ck_ff    param='-qck_r/vdd*1e15'
.meas tran kadet_cin_d_ff   param='-qd_k/vdd*1e15'
.meas tran kit_cin_d_ff     param='-qd_r/vdd*1e15'
.meas tran kadet_energy_fj  param='-qdd_k*vdd*1e15'
.meas tran kit_energy_fj    param='-qdd_r*vdd*1e15'
.meas tran kadet_leakage_pw param='-idd_k*vdd*1e12'
.meas tran kit_leakage_pw   param='-idd_r*vdd*1e12'

* DETFF over the kit's flip-flop
.meas tran ratio_tcq_rr     param='rr_k/rr_r'
.meas tran ratio_tcq_rf     param='rf_k/rf_r'
.meas tran ratio_srise      param='srise_k/srise_r'
.meas tran ratio_sfall      param='sfall_k/sfall_r'
.meas tran ratio_cin_ck     param='qck_k/qck_r'
.meas tran ratio_cin_d      param='qd_k/qd_r'
.meas tran ratio_energy     param='qdd_k/qdd_r'
.meas tran ratio_leakage    param='idd_k/idd_r'

.end
