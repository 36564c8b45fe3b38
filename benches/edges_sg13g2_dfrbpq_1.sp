KADET sg13g2_dfrbpq_1 clock-to-Q under a VDD ramp
* ----------------------------------------------------------------------
* edges_sg13g2_dfrbpq_1.sp   kit flip-flop supply slope, rising edge
* ----------------------------------------------------------------------

* The kit's flip-flop has rising-edge arcs only, so only the 20 rising
* edges of the DETFF benches' 40 are measured, with the same clock,
* ramp and load.  RESET_B is tied to the supply.  benches/edges.tcl
* fits each arc against VDD from the lines written to edges.txt.

.param slew=50p
.param ramp_start=17.5n
.param ramp_end=217.5n

* supply and clock
Vdd  vdd 0 PWL(0 {vdd+0.05} {ramp_start} {vdd+0.05} {ramp_end} {vdd-0.05} 220n {vdd-0.05})
Vcku cku 0 PULSE(0 1 5n {slew} {slew} {5n-slew} 10n)
Bck  ck  0 V = v(vdd)*v(cku)

* D toggles halfway between rising edges, so Q rises and falls on
* alternate rising edges, and the two instances take opposite turns
Vdau dau 0 PULSE(0 1 10n {slew} {slew} {10n-slew} 20n)
Bda  d_a 0 V = v(vdd)*v(dau)
Xa   q_a ck d_a vdd vdd 0 sg13g2_dfrbpq_1
Cla  q_a 0 10f

Bdb  d_b 0 V = v(vdd)*(1-v(dau))
Xb   q_b ck d_b vdd vdd 0 sg13g2_dfrbpq_1
Clb  q_b 0 10f

.control
tran 1p 220n 0 5p
echo "# arc edge vdd_v tcq_s" > edges.txt

* rising edges only, the odd ones of the DETFF benches' count
let k = 1
while k < 40
  let t = 20n + k*5n
  let from = t - 1n
  meas tran vk find v(vdd) at=$&t
  let th = 0.5*vk
  meas tran ta trig v(ck) val=$&th td=$&from rise=1 targ v(q_a) val=$&th td=$&from cross=1
  meas tran tb trig v(ck) val=$&th td=$&from rise=1 targ v(q_b) val=$&th td=$&from cross=1
  meas tran qa find v(q_a) at=$&t
  if qa < th
    echo "rr $&k $&vk $&ta" >> edges.txt
    echo "rf $&k $&vk $&tb" >> edges.txt
  else
    echo "rf $&k $&vk $&ta" >> edges.txt
    echo "rr $&k $&vk $&tb" >> edges.txt
  end
  let k = k + 2
end
.endc

.end
