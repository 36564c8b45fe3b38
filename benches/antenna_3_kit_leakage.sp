KADET antenna_3 leakage beside sg13g2_antennanp
* ----------------------------------------------------------------------
* antenna_3_kit_leakage.sp   antenna_3 leakage beside sg13g2_antennanp
* ----------------------------------------------------------------------

* One input source drives both cells, each through its own zero-volt
* source, so that the sweep sets both inputs and each input current
* belongs to one cell.  Leakage is the mean static power of the input
* low and high, from the supply and the input source together.

Va      a     0     0
Vm_k    a     a_k   0
Vdd_k   vdd_k 0     {vdd}
Xk      a_k   vdd_k 0 antenna_3

Vm_r    a     a_r   0
Vdd_r   vdd_r 0     {vdd}
Xr      a_r   vdd_r 0 sg13g2_antennanp

.dc Va 0 {vdd} {vdd}

.meas dc ia_high_k  find i(Vm_k)  at={vdd}
.meas dc idd_low_k  find i(Vdd_k) at=0
.meas dc idd_high_k find i(Vdd_k) at={vdd}
.meas dc ia_high_r  find i(Vm_r)  at={vdd}
.meas dc idd_low_r  find i(Vdd_r) at=0
.meas dc idd_high_r find i(Vdd_r) at={vdd}

* figures in pW
.meas dc kadet_leakage_pw param='0.5*(-idd_low_k - idd_high_k + ia_high_k)*vdd*1e12'
.meas dc kit_leakage_pw   param='0.5*(-idd_low_r - idd_high_r + ia_high_r)*vdd*1e12'
.meas dc ratio_leakage    param='(-idd_low_k - idd_high_k + ia_high_k)/(-idd_low_r - idd_high_r + ia_high_r)'

.end
