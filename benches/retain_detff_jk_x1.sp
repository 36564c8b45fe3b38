KADET detff_jk_x1 retention with the clock stopped high and low
* ----------------------------------------------------------------------
* retain_detff_jk_x1.sp   detff_jk_x1 retention over four 1 us holds
* ----------------------------------------------------------------------

* Each clock edge writes a value that is then held for 1 us with CK
* stopped.  D moves to the opposite value 5 ns after every edge and
* stays there through the hold, so that a leaking transmission gate
* shows at Q.  It returns to 0 5 ns before edge 3.
*
*   edge    time       CK     written   held with
*   1          5 ns    rise   1         CK high
*   2       1005 ns    fall   0         CK low
*   3       2005 ns    rise   0         CK high
*   4       3005 ns    fall   1         CK low
*
* Q is judged 1 ns before each hold ends, within 10% of the rail of
* the value written.

.param slew=50p

Vdd  vdd 0 {vdd}
Vck  ck  0 PWL(0 0 5n 0 {5n+slew} {vdd} 1005n {vdd} {1005n+slew} 0 2005n 0 {2005n+slew} {vdd} 3005n {vdd} {3005n+slew} 0)
Vd   d   0 PWL(0 {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2000n {vdd} 2000.05n 0 2010n 0 2010.05n {vdd} 3010n {vdd} 3010.05n 0)
Xdut d ck q vdd 0 detff_jk_x1
Cl   q 0 10f

* The 1 ns maximum step keeps the long holds short to run, and the
* edges still get fine steps from the sources' breakpoints.
.tran 1n 4006n 0 1n

* Q at the end of each hold
.meas tran q_high1 find v(q) at=1004n
.meas tran q_low0  find v(q) at=2004n
.meas tran q_high0 find v(q) at=3004n
.meas tran q_low1  find v(q) at=4004n

* pass marks, within 10% of the rail
.meas tran ok_high1 param='q_high1 > 0.9*vdd'
.meas tran ok_low0  param='q_low0  < 0.1*vdd'
.meas tran ok_high0 param='q_high0 < 0.1*vdd'
.meas tran ok_low1  param='q_low1  > 0.9*vdd'

.meas tran retained param='ok_high1*ok_low0*ok_high0*ok_low1'

.end
