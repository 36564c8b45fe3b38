KADET detff_pe_x1 retention with the clock stopped high and low
* ----------------------------------------------------------------------
* retain_detff_pe_x1.sp   detff_pe_x1 retention over four 1 ms holds
* ----------------------------------------------------------------------

* Four judged edges each write a value from the opposite stored value,
* which is then held for 1 ms with CK stopped.  D moves to the opposite
* value 5 ns after every judged edge and stays there through the hold,
* so that a floating B shows at Q.  Two unjudged edges 10 ns apart
* before edges 1 and 3 store the opposite value first.
*
*   edge    time                 CK           written   held with
*   prep          5 and 15 ns    rise, fall   0
*   1            25 ns           rise         1         CK high
*   2      1 000 025 ns          fall         0         CK low
*   prep   2 000 025 and 035 ns  rise, fall   1
*   3      2 000 045 ns          rise         0         CK high
*   4      3 000 045 ns          fall         1         CK low
*
* Q is judged 1 ns before each hold ends, within 10% of the rail of
* the value written.  Q 1, 10 and 100 us into each hold is printed and
* not judged.

.param slew=50p
.param hold=1m
.param t1=25n
.param t2={t1+hold}
.param t3={t2+hold+20n}
.param t4={t3+hold}
.param tend={t4+hold}

Vdd  vdd 0 {vdd}
Vck  ck  0 PWL(0 0 5n 0 {5n+slew} {vdd} 15n {vdd} {15n+slew} 0
+              {t1} 0 {t1+slew} {vdd} {t2} {vdd} {t2+slew} 0
+              {t2+hold} 0 {t2+hold+slew} {vdd} {t3-10n} {vdd} {t3-10n+slew} 0
+              {t3} 0 {t3+slew} {vdd} {t4} {vdd} {t4+slew} 0)
Vd   d   0 PWL(0 0 20n 0 {20n+slew} {vdd} {t1+5n} {vdd} {t1+5n+slew} 0
+              {t2+5n} 0 {t2+5n+slew} {vdd} {t3-5n} {vdd} {t3-5n+slew} 0
+              {t3+5n} 0 {t3+5n+slew} {vdd} {t4+5n} {vdd} {t4+5n+slew} 0)
Xdut d ck q vdd 0 detff_pe_x1
Cl   q 0 10f

* The 1 us maximum step keeps the long holds short to run, and the
* edges still get fine steps from the sources' breakpoints.
.tran 1n {tend} 0 1u

* Q at the end of each hold
.meas tran q_high1 find v(q) at={t2-1n}
.meas tran q_low0  find v(q) at={t2+hold-1n}
.meas tran q_high0 find v(q) at={t4-1n}
.meas tran q_low1  find v(q) at={tend-1n}

* Q 1, 10 and 100 us into each hold, for the leakage time scale
.meas tran q_high1_1us   find v(q) at={t1+1u}
.meas tran q_high1_10us  find v(q) at={t1+10u}
.meas tran q_high1_100us find v(q) at={t1+100u}
.meas tran q_low0_1us    find v(q) at={t2+1u}
.meas tran q_low0_10us   find v(q) at={t2+10u}
.meas tran q_low0_100us  find v(q) at={t2+100u}
.meas tran q_high0_1us   find v(q) at={t3+1u}
.meas tran q_high0_10us  find v(q) at={t3+10u}
.meas tran q_high0_100us find v(q) at={t3+100u}
.meas tran q_low1_1us    find v(q) at={t4+1u}
.meas tran q_low1_10us   find v(q) at={t4+10u}
.meas tran q_low1_100us  find v(q) at={t4+100u}

* pass marks, within 10% of the rail
.meas tran ok_high1 param='q_high1 > 0.9*vdd'
.meas tran ok_low0  param='q_low0  < 0.1*vdd'
.meas tran ok_high0 param='q_high0 < 0.1*vdd'
.meas tran ok_low1  param='q_low1  > 0.9*vdd'

.meas tran retained param='ok_high1*ok_low0*ok_high0*ok_low1'

.end
