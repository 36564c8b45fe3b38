KADET detff_pe_x1 clock-to-Q on both edges under a VDD ramp
* ----------------------------------------------------------------------
* edges_detff_pe_x1.sp   detff_pe_x1 edge match and supply slope
* ----------------------------------------------------------------------

* CK has a 10 ns period and starts an edge every 5 ns from 5 ns.  VDD
* stays 50 mV high for the first three edges, then falls linearly by
* 100 mV over the 40 measured edges (20 ns to 215 ns), 2.5 mV an edge.
* CK and D are scaled by VDD, so that each edge sees the swing of the
* supply it is measured at, as in a static run.  benches/edges.tcl
* fits each arc against VDD from the lines written to edges.txt.

.param slew=50p
.param ramp_start=17.5n
.param ramp_end=217.5n

* supply and clock
Vdd  vdd 0 PWL(0 {vdd+0.05} {ramp_start} {vdd+0.05} {ramp_end} {vdd-0.05} 220n {vdd-0.05})
Vcku cku 0 PULSE(0 1 5n {slew} {slew} {5n-slew} 10n)
Bck  ck  0 V = v(vdd)*v(cku)

* instance a: Q rises on CK rise and falls on CK fall
Vdau dau 0 PULSE(0 1 2.5n {slew} {slew} {5n-slew} 10n)
Bda  d_a 0 V = v(vdd)*v(dau)
Xa   d_a ck q_a vdd 0 detff_pe_x1
Cla  q_a 0 10f

* instance b: Q falls on CK rise and rises on CK fall
Bdb  d_b 0 V = v(vdd)*(1-v(dau))
Xb   d_b ck q_b vdd 0 detff_pe_x1
Clb  q_b 0 10f

.control
tran 1p 220n 0 5p
echo "# arc edge vdd_v tcq_s" > edges.txt

* even edges fall, odd edges rise; thresholds at half the local VDD
let k = 0
while k < 40
  let t = 20n + k*5n
  let from = t - 1n
  meas tran vk find v(vdd) at=$&t
  let th = 0.5*vk
  if k % 2 = 0
    meas tran ta trig v(ck) val=$&th td=$&from fall=1 targ v(q_a) val=$&th td=$&from fall=1
    meas tran tb trig v(ck) val=$&th td=$&from fall=1 targ v(q_b) val=$&th td=$&from rise=1
    echo "ff $&k $&vk $&ta" >> edges.txt
    echo "fr $&k $&vk $&tb" >> edges.txt
  else
    meas tran ta trig v(ck) val=$&th td=$&from rise=1 targ v(q_a) val=$&th td=$&from rise=1
    meas tran tb trig v(ck) val=$&th td=$&from rise=1 targ v(q_b) val=$&th td=$&from fall=1
    echo "rr $&k $&vk $&ta" >> edges.txt
    echo "rf $&k $&vk $&tb" >> edges.txt
  end
  let k = k + 1
end
.endc

.end
