KADET tiehilo beside sg13g2_tiehi and sg13g2_tielo
* ----------------------------------------------------------------------
* tiehilo_kit.sp   tiehilo beside the kit's two tie cells
* ----------------------------------------------------------------------

* The figures come from the operating point.  A transient read at 2 ns
* gave 19 nW for a kit tie cell whose Liberty leakage is 58 pW, because
* a diode-connected gate node settles in subthreshold over microseconds.
* Vsweep drives nothing and only carries the DC analysis.

Vsweep sweep  0 0
Vdd_k  vdd_k  0 {vdd}
Xk     hi_k lo_k vdd_k 0 tiehilo

Vdd_h  vdd_h  0 {vdd}
Xh     hi_r vdd_h 0 sg13g2_tiehi

Vdd_l  vdd_l  0 {vdd}
Xl     lo_r vdd_l 0 sg13g2_tielo

.dc Vsweep 0 1 1

.meas dc idd_k avg i(Vdd_k)
.meas dc idd_h avg i(Vdd_h)
.meas dc idd_l avg i(Vdd_l)
.meas dc hi_k avg v(hi_k)
.meas dc lo_k avg v(lo_k)
.meas dc hi_r avg v(hi_r)
.meas dc lo_r avg v(lo_r)

* figures in mV and pW
.meas dc kadet_hi_drop_mv  param='(vdd - hi_k)*1e3'
.meas dc kit_hi_drop_mv    param='(vdd - hi_r)*1e3'
.meas dc kadet_lo_mv       param='lo_k*1e3'
.meas dc kit_lo_mv         param='lo_r*1e3'
.meas dc kadet_leakage_pw  param='-idd_k*vdd*1e12'
.meas dc kit_leakage_pw    param='-(idd_h + idd_l)*vdd*1e12'
.meas dc ratio_leakage     param='idd_k/(idd_h + idd_l)'

.end
