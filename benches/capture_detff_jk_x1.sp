KADET detff_jk_x1 capture of each value on each clock edge
* ----------------------------------------------------------------------
* capture_detff_jk_x1.sp   detff_jk_x1 capture on both clock edges
* ----------------------------------------------------------------------

* CK has a 10 ns period and starts an edge every 5 ns from 5 ns, of
* 50 ps (0% to 100%) for the 10 fF instance and of max_transition for
* the max_capacitance instance.  D moves 2.5 ns before each edge.  The
* edges write, in turn:
*
*   edge   time    CK     D    stored before   case
*   1       5 ns   rise   0    unknown         init
*   2      10 ns   fall   1    0               fall1
*   3      15 ns   rise   0    1               rise0
*   4      20 ns   fall   0    0               hold
*   5      25 ns   rise   1    0               rise1
*   6      30 ns   fall   0    1               fall0
*
* Q is judged 0.5 ns before the next edge starts, within 10% of the
* rail of the value written.  The judgement uses find ... at= only, so
* that a failed capture still gives captured = 0 and not a void run.

* max_capacitance is the largest load that captured at the slow corner
* on the extracted netlist (380 fF) less 30%, rounded down to 5 fF,
* and max_transition the slowest clock edge that captured at that load
* at every corner (1600 ps) less 30%, rounded down to 50 ps.  `tclsh
* kadet.tcl size` stops when max_capacitance and its own result differ.
.param max_capacitance=265f
.param max_transition=1100p
.param slew=50p

* 10 fF load
Vdd_10  vdd_10 0 {vdd}
Vck_10  ck_10  0 PULSE(0 {vdd} 5n {slew} {slew} {5n-slew} 10n)
Vd_10   d_10   0 PWL(0 0 7.5n 0 7.55n {vdd} 12.5n {vdd} 12.55n 0 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0)
X10     d_10 ck_10 q_10 vdd_10 0 detff_jk_x1
Cl_10   q_10 0 10f

* max_capacitance load, max_transition clock
Vdd_max vdd_max 0 {vdd}
Vck_max ck_max  0 PULSE(0 {vdd} 5n {max_transition} {max_transition} {5n-max_transition} 10n)
Vd_max  d_max   0 PWL(0 0 7.5n 0 7.55n {vdd} 12.5n {vdd} 12.55n 0 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0)
Xmax    d_max ck_max q_max vdd_max 0 detff_jk_x1
Cl_max  q_max 0 {max_capacitance}

.tran 1p 35n 0 10p

* Q at the end of each half period
.meas tran q_init_10   find v(q_10)  at=9.5n
.meas tran q_fall1_10  find v(q_10)  at=14.5n
.meas tran q_rise0_10  find v(q_10)  at=19.5n
.meas tran q_hold_10   find v(q_10)  at=24.5n
.meas tran q_rise1_10  find v(q_10)  at=29.5n
.meas tran q_fall0_10  find v(q_10)  at=34.5n
.meas tran q_init_max  find v(q_max) at=9.5n
.meas tran q_fall1_max find v(q_max) at=14.5n
.meas tran q_rise0_max find v(q_max) at=19.5n
.meas tran q_hold_max  find v(q_max) at=24.5n
.meas tran q_rise1_max find v(q_max) at=29.5n
.meas tran q_fall0_max find v(q_max) at=34.5n

* pass marks, within 10% of the rail
.meas tran ok_init_10   param='q_init_10   < 0.1*vdd'
.meas tran ok_fall1_10  param='q_fall1_10  > 0.9*vdd'
.meas tran ok_rise0_10  param='q_rise0_10  < 0.1*vdd'
.meas tran ok_hold_10   param='q_hold_10   < 0.1*vdd'
.meas tran ok_rise1_10  param='q_rise1_10  > 0.9*vdd'
.meas tran ok_fall0_10  param='q_fall0_10  < 0.1*vdd'
.meas tran ok_init_max  param='q_init_max  < 0.1*vdd'
.meas tran ok_fall1_max param='q_fall1_max > 0.9*vdd'
.meas tran ok_rise0_max param='q_rise0_max < 0.1*vdd'
.meas tran ok_hold_max  param='q_hold_max  < 0.1*vdd'
.meas tran ok_rise1_max param='q_rise1_max > 0.9*vdd'
.meas tran ok_fall0_max param='q_fall0_max < 0.1*vdd'

.meas tran captured param='ok_init_10*ok_fall1_10*ok_rise0_10*ok_hold_10*ok_rise1_10*ok_fall0_10*ok_init_max*ok_fall1_max*ok_rise0_max*ok_hold_max*ok_rise1_max*ok_fall0_max'

* pulse on PB, 50% fall to 50% rise, after the edges at 15 and 10 ns
.meas tran pulse_rise trig v(x10.pb) val={0.5*vdd} td=15n fall=1 targ v(x10.pb) val={0.5*vdd} td=15n rise=1
.meas tran pulse_fall trig v(x10.pb) val={0.5*vdd} td=10n fall=1 targ v(x10.pb) val={0.5*vdd} td=10n rise=1
.meas tran pulse_rise_ps param='pulse_rise*1e12'
.meas tran pulse_fall_ps param='pulse_fall*1e12'

* end of the pulse from the 50% point of CK, the least hold time that
* the pulse allows
.meas tran closed_rise trig v(ck_10) val={0.5*vdd} td=15n rise=1 targ v(x10.pb) val={0.5*vdd} td=15n rise=1
.meas tran closed_fall trig v(ck_10) val={0.5*vdd} td=10n fall=1 targ v(x10.pb) val={0.5*vdd} td=10n rise=1
.meas tran closed_rise_ps param='closed_rise*1e12'
.meas tran closed_fall_ps param='closed_fall*1e12'

* clock-to-Q, 50% to 50%
*
* Each ramp counts ps from the 50% point of one clock edge, and Q's
* crossing is looked for in that half period only.  A Q that never
* crosses then fails its own figure and no figure computed from it.
Bclock_fall1 clock_fall1 0 V='(time - 10n - 0.5*slew)*1e12'
Bclock_rise0 clock_rise0 0 V='(time - 15n - 0.5*slew)*1e12'
Bclock_rise1 clock_rise1 0 V='(time - 25n - 0.5*slew)*1e12'
Bclock_fall0 clock_fall0 0 V='(time - 30n - 0.5*slew)*1e12'
Bmax_fall1   max_fall1   0 V='(time - 10n - 0.5*max_transition)*1e12'
Bmax_rise0   max_rise0   0 V='(time - 15n - 0.5*max_transition)*1e12'
Bmax_rise1   max_rise1   0 V='(time - 25n - 0.5*max_transition)*1e12'
Bmax_fall0   max_fall0   0 V='(time - 30n - 0.5*max_transition)*1e12'

.meas tran tcq_fall1_10_ps  find v(clock_fall1) when v(q_10)={0.5*vdd}  rise=1 from=10n to=14.5n
.meas tran tcq_rise0_10_ps  find v(clock_rise0) when v(q_10)={0.5*vdd}  fall=1 from=15n to=19.5n
.meas tran tcq_rise1_10_ps  find v(clock_rise1) when v(q_10)={0.5*vdd}  rise=1 from=25n to=29.5n
.meas tran tcq_fall0_10_ps  find v(clock_fall0) when v(q_10)={0.5*vdd}  fall=1 from=30n to=34.5n
.meas tran tcq_fall1_max_ps find v(max_fall1)   when v(q_max)={0.5*vdd} rise=1 from=10n to=14.5n
.meas tran tcq_rise0_max_ps find v(max_rise0)   when v(q_max)={0.5*vdd} fall=1 from=15n to=19.5n
.meas tran tcq_rise1_max_ps find v(max_rise1)   when v(q_max)={0.5*vdd} rise=1 from=25n to=29.5n
.meas tran tcq_fall0_max_ps find v(max_fall0)   when v(q_max)={0.5*vdd} fall=1 from=30n to=34.5n

.end
