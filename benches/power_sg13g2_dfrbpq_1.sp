KADET sg13g2_dfrbpq_1 energy per captured bit at 20 Mb/s
* ----------------------------------------------------------------------
* power_sg13g2_dfrbpq_1.sp   sg13g2_dfrbpq_1 energy per captured bit
* ----------------------------------------------------------------------

* One bit is captured every 50 ns from 50 ns, on the rising edges of a
* 50 ns clock, and D moves 25 ns before its capture edge, as the clock
* falls.  The figures cover the 32 captures after two settling bits.

* The energy is the cell's own supply, the 10 fF load included, and
* VDD times the charge that each driver's pull-up gives CK and D, from
* the start of a rise to the start of the next fall.  Charge that a pin
* pushes back while it is high returns to the supply and is taken off.

.param edge=50p

* supply and load
Vdd  vdd 0 {vdd}
Xdut q ck d vdd vdd 0 sg13g2_dfrbpq_1
Cl   q   0 10f

* clock, 20 MHz, and the gate of its driver's pull-up
Vck      ck      0 PULSE(0 {vdd} 50n {edge} {edge} {25n-edge} 50n)
Vck_gate ck_gate 0 PULSE(0 1 {50n-1p} 1p 1p {25n-1p} 50n)

* data
* tclsh benches/prbs.tcl --seed 0x7f --skip 10 --settle 2 --bits 32 wrote the lines below
* PRBS7 bits 10 to 43: 00 settling, then 11000010100011110010001011001110
.param bits=32 toggles=16 window_from=112.5n window_to=1712.5n
Vd      d      0 PWL(0 0
+ 125n 0 125.05n {vdd} 225n {vdd} 225.05n 0
+ 425n 0 425.05n {vdd} 475n {vdd} 475.05n 0
+ 525n 0 525.05n {vdd} 575n {vdd} 575.05n 0
+ 725n 0 725.05n {vdd} 925n {vdd} 925.05n 0
+ 1025n 0 1025.05n {vdd} 1075n {vdd} 1075.05n 0
+ 1225n 0 1225.05n {vdd} 1275n {vdd} 1275.05n 0
+ 1325n 0 1325.05n {vdd} 1425n {vdd} 1425.05n 0
+ 1525n 0 1525.05n {vdd} 1675n {vdd} 1675.05n 0)
Vd_gate d_gate 0 PWL(0 0
+ 124.999n 0 125n 1 224.999n 1 225n 0
+ 424.999n 0 425n 1 474.999n 1 475n 0
+ 524.999n 0 525n 1 574.999n 1 575n 0
+ 724.999n 0 725n 1 924.999n 1 925n 0
+ 1024.999n 0 1025n 1 1074.999n 1 1075n 0
+ 1224.999n 0 1225n 1 1274.999n 1 1275n 0
+ 1324.999n 0 1325n 1 1424.999n 1 1425n 0
+ 1524.999n 0 1525n 1 1674.999n 1 1675n 0)

* 19 ps and not 20: with a 20 ps step ngspice reaches a clock edge one
* rounding error short of it and stops with "timestep too small".
.tran 1p 1720n 0 19p

* driver currents in uA, so that the 1 uV node tolerance is 1 pA
Bck_drive ck_drive 0 V='-1e6*i(Vck)*v(ck_gate)'
Bd_drive  d_drive  0 V='-1e6*i(Vd)*v(d_gate)'

* charges over the window
.meas tran qdd integ i(Vdd)      from={window_from} to={window_to}
.meas tran qck integ v(ck_drive) from={window_from} to={window_to}
.meas tran qd  integ v(d_drive)  from={window_from} to={window_to}

* figures in fJ a bit
.meas tran cell_fj_per_bit   param='-qdd*vdd*1e15/bits'
.meas tran clock_fj_per_bit  param='qck*vdd*1e9/bits'
.meas tran data_fj_per_bit   param='qd*vdd*1e9/bits'
.meas tran energy_fj_per_bit param='cell_fj_per_bit + clock_fj_per_bit + data_fj_per_bit'
.meas tran activity          param='toggles/bits'

.end
