KADET detff_jk_x1 hold trials with D returning after the clock edge
* ----------------------------------------------------------------------
* hold_detff_jk_x1.sp   detff_jk_x1 hold trials on both clock edges
* ----------------------------------------------------------------------

* Three instances see the same clock.  D moves to 1 2.5 ns before edge
* 3 (rise) and edge 6 (fall), each time from a stored 0.  In the late
* instance it returns to 0 300 ps after the 50% point of the edge, in
* the early one 800 ps after it, and in the reference instance it stays
* until 2.5 ns after the edge.  The pulse is still open 300 ps after the
* edge at typ, so Q switches on time and then follows D back to 0.  The
* trial is judged from the printed figures: the first and second
* crossings of Q and Q at the end of the half period.
*
*   edge   time    CK     D     trial
*   1       5 ns   rise   0     init
*   2      10 ns   fall   0
*   3      15 ns   rise   1     rise
*   4      20 ns   fall   0     stores 0 again
*   5      25 ns   rise   0
*   6      30 ns   fall   1     fall

.param slew=50p
.param late=300p
.param early=800p

Vdd   vdd   0 {vdd}
Vck   ck    0 PULSE(0 {vdd} 5n {slew} {slew} {5n-slew} 10n)

* reference, D stable for 2.5 ns after each trial edge
Vd_r   d_ref   0 PWL(0 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd} 32.5n {vdd} 32.55n 0)
Xref   d_ref ck q_ref vdd 0 detff_jk_x1
Cl_r   q_ref 0 10f

* D returns late
Vd_l   d_late  0 PWL(0 0 12.5n 0 12.55n {vdd} {15n+0.5*slew+late} {vdd} {15.05n+0.5*slew+late} 0
+                  27.5n 0 27.55n {vdd} {30n+0.5*slew+late} {vdd} {30.05n+0.5*slew+late} 0)
Xlate  d_late ck q_late vdd 0 detff_jk_x1
Cl_l   q_late 0 10f

* D returns early
Vd_e   d_early 0 PWL(0 0 12.5n 0 12.55n {vdd} {15n+0.5*slew+early} {vdd} {15.05n+0.5*slew+early} 0
+                  27.5n 0 27.55n {vdd} {30n+0.5*slew+early} {vdd} {30.05n+0.5*slew+early} 0)
Xearly d_early ck q_early vdd 0 detff_jk_x1
Cl_e   q_early 0 10f

.tran 1p 35n 0 10p

* ps from the 50% point of edges 3 and 6
Brise rise 0 V='(time - 15n - 0.5*slew)*1e12'
Bfall fall 0 V='(time - 30n - 0.5*slew)*1e12'

* first and second crossings of Q, and Q at the end of the half period
.meas tran tcq_ref_rise_ps   find v(rise) when v(q_ref)={0.5*vdd}   rise=1 from=15n to=19.5n
.meas tran back_ref_rise_ps  find v(rise) when v(q_ref)={0.5*vdd}   fall=1 from=15n to=19.5n
.meas tran q_ref_rise        find v(q_ref) at=19.5n
.meas tran tcq_ref_fall_ps   find v(fall) when v(q_ref)={0.5*vdd}   rise=1 from=30n to=34.5n
.meas tran back_ref_fall_ps  find v(fall) when v(q_ref)={0.5*vdd}   fall=1 from=30n to=34.5n
.meas tran q_ref_fall        find v(q_ref) at=34.5n

.meas tran tcq_late_rise_ps  find v(rise) when v(q_late)={0.5*vdd}  rise=1 from=15n to=19.5n
.meas tran back_late_rise_ps find v(rise) when v(q_late)={0.5*vdd}  fall=1 from=15n to=19.5n
.meas tran q_late_rise       find v(q_late) at=19.5n
.meas tran tcq_late_fall_ps  find v(fall) when v(q_late)={0.5*vdd}  rise=1 from=30n to=34.5n
.meas tran back_late_fall_ps find v(fall) when v(q_late)={0.5*vdd}  fall=1 from=30n to=34.5n
.meas tran q_late_fall       find v(q_late) at=34.5n

.meas tran tcq_early_rise_ps  find v(rise) when v(q_early)={0.5*vdd} rise=1 from=15n to=19.5n
.meas tran back_early_rise_ps find v(rise) when v(q_early)={0.5*vdd} fall=1 from=15n to=19.5n
.meas tran q_early_rise       find v(q_early) at=19.5n
.meas tran tcq_early_fall_ps  find v(fall) when v(q_early)={0.5*vdd} rise=1 from=30n to=34.5n
.meas tran back_early_fall_ps find v(fall) when v(q_early)={0.5*vdd} fall=1 from=30n to=34.5n
.meas tran q_early_fall       find v(q_early) at=34.5n

.end
