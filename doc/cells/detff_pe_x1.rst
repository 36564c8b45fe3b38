.. ========================================================================
.. detff_pe_x1.rst   detff_pe_x1 pulsed DETFF datasheet
.. ========================================================================

==========================
detff_pe_x1 pulsed DETFF
==========================

-----------
1. Function
-----------

detff_pe_x1 is a pulse-triggered double-edge-triggered flip-flop (DETFF). A
short active-low pulse on the internal net pb follows every CK edge, rising
or falling, and D is written into the cell while the pulse lasts. Q takes
the value of D at both CK edges and holds it until the next edge. The cell is
the modified single-latch DETFF of "A low-energy double-edge-triggered
flip-flop with selective low-Vth transistors" (section 2.3), resized for the
1.2 V ``sg13_lv`` devices of IHP SG13G2.

The pins are listed in the following table.

=====  =========  ==========================================
Pin    Direction  Function
=====  =========  ==========================================
D      input      data, written at both CK edges
CK     input      clock, rising and falling edges active
Q      output     stored data
VDD    supply     1.2 V
VSS    ground     0 V
=====  =========  ==========================================

----------
2. Circuit
----------

The inverters I13 to I16 form a delay chain from CK through the nets n1, n2,
n3 and n4. I15 is the only stage with a long channel, and its delay sets the
pulse width. It follows I14 so that n1, which switches the XOR, stays lightly
loaded. The pass-transistor XOR M13 to M16 passes n4 while CK is low and n3
while CK is high, so its output p is high from each CK edge until the edge
has travelled through the chain. I18 inverts p into pb, which drives the
gates of M17 and M18.

M18 (PMOS) passes D into node b while pb is low. M17 (NMOS, same gate)
passes Q back into b while pb is high, so M17 and M18 form the paper's
floating inverter, which has no path to either rail. M19 and M20 invert b
into c, and I17 drives Q from c.

I18 is not in the paper's cell. It is added because the pass-transistor XOR
alone gives too slow an edge on the gates of M17 and M18 at 1.2 V.

The XOR's devices are unequal on purpose. While n1 lags CK, M15 fights M13
after a rising edge and M14 fights M16 after a falling one. M15 is an NMOS
passing a one, which is the weaker side, so M15 is wide and M13 narrow. M14
is narrow so that the pulse after a falling edge starts as late as after a
rising one, and I18 trips low so that the weak one on p is seen early. These
three sizes were set on the extracted netlist, where the wiring of n1, n3
and n4 delays the pulse after a rising edge more than after a falling one
(KADET design review, finding 17).

SG13G2 has no low-Vt device, so the paper's low-Vt M18 and M19 become
devices 1.4 times the base width, the current ratio that KADET architecture
(section 4) takes from the paper's Eq. 2. M17 keeps the base width, as the
paper keeps M17 at normal Vt so that I17 sees a small load. The base finger
width is 0.77 um, so M18 and M19 have fingers of 1.08 um.

Every device of the schematic is listed in the following table, without the
X that the netlist puts in front of each instance name. W is the width of
one finger.

======  ============  ====  ======  ======  =======
Device  Stage         Type  W (um)  L (um)  Fingers
======  ============  ====  ======  ======  =======
I13N    delay chain   n     0.80    0.13    1
I13P    delay chain   p     1.08    0.13    1
I14N    delay chain   n     0.30    0.13    1
I14P    delay chain   p     0.45    0.13    1
I15N    delay chain   n     0.30    1.00    1
I15P    delay chain   p     1.08    1.00    1
I16N    delay chain   n     0.80    0.13    1
I16P    delay chain   p     0.45    0.13    1
M13     XOR           n     0.30    0.13    1
M14     XOR           p     0.36    0.13    1
M15     XOR           n     0.80    0.13    1
M16     XOR           p     0.70    0.13    1
I18N    pulse buffer  n     0.80    0.13    1
I18P    pulse buffer  p     0.48    0.13    1
M18     write         p     1.08    0.13    2
M17     feedback      n     0.77    0.13    2
M19     inverter b    p     1.08    0.13    2
M20     inverter b    n     0.30    0.13    1
I17N    output        n     0.80    0.13    1
I17P    output        p     1.08    0.13    1
======  ============  ====  ======  ======  =======

---------------
3. Sizing study
---------------

The sizes were set by sweeps with the cell's own pulse generator. The study
is run by ``tclsh kadet.tcl size detff_pe_x1``, whose sweeps are data in the
cell's description, and its tables are kept with the SHA-256 of both
netlists in ``doc/cells/detff_pe_x1_sizing.txt``. The sweeps of sections 3.2
and 3.3 run on the schematic. The load and clock slew limits of sections 3.4
and 3.5 run on the netlist that ``signoff extract`` writes from the
committed layout as well, because that is the cell that is shipped. The
study runs ngspice through the library's ngspice runner, one thread a run,
and reuses the capture and retention testbenches of the sign-off.

The tables were last written by ``tclsh kadet.tcl size detff_pe_x1 --jobs 6``
(420 ngspice runs, 253 s) on the netlists whose SHA-256 the file gives.

The corners are given in the following table. The sign-off configuration
holds typ and slow only, so the fast corner is run by the study alone.
The combinations of supply and temperature of section 3.8 are run as well.

======  =======  =======  ===============
Corner  Process  VDD (V)  Temperature (C)
======  =======  =======  ===============
typ     tt       1.20     25
slow    ss       1.08     125
fast    ff       1.32     -40
======  =======  =======  ===============

3.1 Capture and retention testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capture testbench holds two instances, one with 10 fF on Q and 50 ps
clock edges, and one with ``max_capacitance`` on Q and clock edges of
``max_transition``, each with its own supply, clock and data sources. Edge
times are from 0 to VDD. CK has a 10 ns period, and D moves 2.5 ns before
each edge. The edges write the sequence in the following table, so that each
value is written on each edge from the opposite stored value.

====  =====  ====  =  =============
Edge  Time   CK    D  Stored before
====  =====  ====  =  =============
1     5 ns   rise  0  unknown
2     10 ns  fall  1  0
3     15 ns  rise  0  1
4     20 ns  fall  0  0
5     25 ns  rise  1  0
6     30 ns  fall  0  1
====  =====  ====  =  =============

Q is judged 0.5 ns before the next edge starts. It passes when it lies
within 10% of VDD from the rail of the value written. ``captured`` is 1 only
when all six half periods of both instances pass. The pulse width is taken
on pb of the 10 fF instance from its 50% fall to its 50% rise, and
clock-to-Q from the 50% point of CK to the 50% point of Q.

The retention testbench writes a 1 on a rising edge and holds it for 1 ms
with CK high, then a 0 on a falling edge held with CK low, a 0 held with CK
high and a 1 held with CK low. Two short edges before the first and the
third hold store the opposite value, so that each value is written from the
opposite stored value. D moves to the opposite value 5 ns after each
written edge and stays there through the hold. Q is judged 1 ns before each
hold ends, with the same 10% rule, and ``retained`` is 1 only when all four
holds pass. Q 1, 10 and 100 us into each hold is printed as well and is not
judged. The maximum time step is 1 us, and the sources' breakpoints still
give the edges fine steps. A run takes about 2 s. The sizing run of
sections 3.2 to 3.6 uses this testbench as it stands.

The study reads the Q values that each run prints and judges them again.
A run whose own ``captured`` or ``retained`` disagrees, an ngspice error or
a missing figure stops the study.

3.2 Pulse width
~~~~~~~~~~~~~~~

The channel length of I15 (I15N and I15P together) sets the pulse width. The
results on the schematic at 10 fF are given in the following table, with
pulse widths in ps.

======  ======  ================  ================  ==============
L (um)  Corner  Pulse after rise  Pulse after fall  Captured 10 fF
======  ======  ================  ================  ==============
0.6     typ     272               229               no
0.6     slow    443               363               no
0.6     fast    182               160               yes
0.8     typ     361               310               yes
0.8     slow    610               493               yes
0.8     fast    233               215               yes
1.0     typ     446               388               yes
1.0     slow    754               618               yes
1.0     fast    294               269               yes
1.2     typ     546               466               yes
1.2     slow    917               744               yes
1.2     fast    361               324               yes
1.4     typ     654               545               yes
1.4     slow    1101              870               yes
1.4     fast    434               379               yes
======  ======  ================  ================  ==============

Every failing case at L = 0.6 um was a write of 0. L = 0.8 um is the
shortest length that captures at every corner, and L = 1.0 um is chosen one
step above it for margin. A longer pulse also lengthens the hold time
(section 4), so the length is not raised further. On the schematic the pulse
after a falling edge is up to 18% shorter than after a rising one. That is
the price of sizing the XOR for the extracted netlist (section 2), where the
two pulses are within 10% at every corner (section 3.7).

3.3 Floating inverter and M20
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The base finger width was swept on the schematic with M17 at the base width
and M18 and M19 at 1.4 times it, all with two fingers and I15 at
L = 1.0 um. The largest load is the greatest load, searched from 10 fF to
300 fF in 10 fF steps with 50 ps clock edges, below which every load
captured. The results are given in the following table.

==========  ==================  ======  ==============  =================
M17 W (um)  M18 and M19 W (um)  Corner  Captured 10 fF  Largest load (fF)
==========  ==================  ======  ==============  =================
0.385       0.54                typ     yes             20
0.385       0.54                slow    no              none
0.385       0.54                fast    yes             100
0.54        0.755               typ     yes             60
0.54        0.755               slow    yes             30
0.54        0.755               fast    yes             150
0.77        1.08                typ     yes             110
0.77        1.08                slow    yes             70
0.77        1.08                fast    yes             180
==========  ==================  ======  ==============  =================

The largest base, 0.77 um with 1.08 um for M18 and M19, is chosen. It is the
widest that one finger of the template allows, and it gives the largest load
at every corner. No load passed above a failing one in any search.

The width of M20 (one finger) was swept at 10 fF with the results in the
following table.

==========  ======  ==============
M20 W (um)  Corner  Captured 10 fF
==========  ======  ==============
0.30        typ     yes
0.30        slow    yes
0.30        fast    yes
0.50        typ     yes
0.50        slow    yes
0.50        fast    yes
0.80        typ     yes
0.80        slow    yes
0.80        fast    yes
==========  ======  ==============

M20 stays at 0.30 um. The sweep shows no failure up to 0.80 um, and the
narrowest M20 keeps the trip point of M19 and M20 highest, which favours the
weak 0 on node b.

3.4 Maximum load
~~~~~~~~~~~~~~~~

The largest load that captures with the chosen sizes and 50 ps clock edges
is given in the following table for the schematic and for the extracted
netlist.

======  ==============  ==============
Corner  Schematic (fF)  Extracted (fF)
======  ==============  ==============
typ     110             180
slow    70              150
fast    180             210
======  ==============  ==============

The extracted netlist captures more than the schematic because its pulse
after a falling edge is longer (section 3.7 against section 3.2).
``max_capacitance`` on Q is 105 fF, the slow corner's 150 fF on the
extracted netlist less a margin of 30%, rounded down to a whole 5 fF. The
margin is kept because the extraction holds no wire resistance and the
sweep no mismatch. The schematic alone captures only 70 fF at slow, so the
limit holds for the layout as drawn, and a change to the layout must repeat
the search. The capture testbench holds this value. A second simulation
checks the search at its edge: ``signoff sim signoff/kadet.toml
capture_detff_pe_x1 --corner slow --at max_capacitance=150f,160f --at
max_transition=50p``, which runs the same deck through the sign-off's own
simulation of the extracted netlist, gave ``captured`` 1 at 150 fF and 0 at
160 fF, as the sizing run did. Every failing case
below 190 fF was a write of 0, and from 190 fF on, above the largest load
of every search, writes of 1 failed as well.

3.5 Clock slew
~~~~~~~~~~~~~~

The CK edge time (0% to 100%) of both instances was swept on the extracted
netlist at ``max_capacitance``, with the results in the following table.
Pulse widths are in ps.

=========  ======  ================  ================  ==============  ===============
Slew (ps)  Corner  Pulse after rise  Pulse after fall  Captured 10 fF  Captured 105 fF
=========  ======  ================  ================  ==============  ===============
50         typ     452               474               yes             yes
50         slow    776               762               yes             yes
50         fast    296               324               yes             yes
100        typ     450               475               yes             yes
100        slow    772               763               yes             yes
100        fast    292               323               yes             yes
200        typ     446               473               yes             yes
200        slow    769               763               yes             yes
200        fast    287               317               yes             yes
400        typ     441               460               yes             yes
400        slow    766               757               yes             yes
400        fast    281               300               yes             yes
800        typ     438               422               yes             yes
800        slow    762               729               yes             yes
800        fast    283               245               yes             yes
1600       typ     461               321               yes             no
1600       slow    765               652               yes             no
1600       fast    313               179               yes             no
=========  ======  ================  ================  ==============  ===============

The slowest edge that captures at ``max_capacitance`` at every corner is
800 ps, and 1600 ps fails at every corner. ``max_transition`` on CK is
550 ps, 800 ps less a margin of 30% rounded down to 50 ps, which is 330 ps
from 20% to 80%. The capture testbench drives its ``max_capacitance``
instance with edges of that length. A slow clock edge shortens the pulse
after a falling edge, which is what fails.

3.6 Retention
~~~~~~~~~~~~~

Q at the end of each 1 ms hold of the sizing run is given in the following
table, in V.

=========  ======  ==========  =========  ==========  =========  ========
Netlist    Corner  1, CK high  0, CK low  0, CK high  1, CK low  Retained
=========  ======  ==========  =========  ==========  =========  ========
schematic  typ     1.200       0.000      0.000       1.200      yes
schematic  slow    1.080       0.000      0.000       1.080      yes
schematic  fast    1.320       0.000      0.000       1.320      yes
extracted  typ     1.200       0.000      0.000       1.200      yes
extracted  slow    1.080       0.000      0.000       1.080      yes
extracted  fast    1.320       0.000      0.000       1.320      yes
=========  ======  ==========  =========  ==========  =========  ========

Q at the end of each 1 ms hold of the current retention testbench is given
in the following table, in V. Each line is one run of ``signoff sim
signoff/kadet.toml retain_detff_pe_x1 --corner CORNER``, with
``--schematic`` for the schematic. The fast corner is not in the sign-off
configuration yet, so ``signoff sim`` was not run there, and the sizing
run's table above is the only fast figure.

=========  ======  ==========  =========  ==========  =========  ========
Netlist    Corner  1, CK high  0, CK low  0, CK high  1, CK low  Retained
=========  ======  ==========  =========  ==========  =========  ========
schematic  typ     1.200       0.000      0.000       1.200      yes
schematic  slow    1.080       0.000      0.000       1.080      yes
extracted  typ     1.200       0.000      0.000       1.200      yes
extracted  slow    1.080       0.000      0.000       1.080      yes
=========  ======  ==========  =========  ==========  =========  ========

M17 holds node b to Q while PB is high, so the latch is static. With M17's
gate tied to VSS (the planted fault ``pe_m17_gate_low`` of section 6), node b
floats and the stored 0 is lost within 100 us at typ and within 10 us at
slow, so the 1 ms holds catch it at both corners (design review, finding
23).

3.7 Chosen sizing
~~~~~~~~~~~~~~~~~

With the chosen sizes the capture testbench passes on the extracted netlist
at every corner, with the results in the following table. Pulse widths are
in ps and are taken at 10 fF with 50 ps clock edges.

======  ==============  ===============  ================  ================
Corner  Captured 10 fF  Captured 105 fF  Pulse after rise  Pulse after fall
======  ==============  ===============  ================  ================
typ     yes             yes              452               474
slow    yes             yes              776               762
fast    yes             yes              296               324
======  ==============  ===============  ================  ================

The clock-to-Q delays of the capture testbench are given in the following
table, in ps, by the CK edge and the value written. The 10 fF rows have
50 ps clock edges and the 105 fF rows 550 ps edges.

======  =========  =========  =========  =========  =========
Corner  Load (fF)  1 on fall  0 on rise  1 on rise  0 on fall
======  =========  =========  =========  =========  =========
typ     10         277        364        280        364
typ     105        667        664        648        681
slow    10         446        652        452        652
slow    105        1003       1129       998        1124
fast    10         179        203        183        200
fast    105        454        407        429        433
======  =========  =========  =========  =========  =========

3.8 Supply and temperature range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capture testbench was run unchanged on the extracted netlist at the
combinations of supply and temperature in the following table, each with the
devices of one corner, inside the span of the three corners. They are the
combinations of the specification's row ``detff_pe_x1_capture_range`` at
which the cell fails, with fast devices at 1.08 V and -40 C added. Pulse
widths are in ps.

=======  =======  ===============  ==============  ===============  ================  ================
Process  VDD (V)  Temperature (C)  Captured 10 fF  Captured 105 fF  Pulse after rise  Pulse after fall
=======  =======  ===============  ==============  ===============  ================  ================
ss       1.08     25               no              no               638               685
ss       1.08     -40              no              no               568               628
ss       1.20     25               yes             no               546               546
ss       1.20     -40              no              no               464               492
ss       1.32     -40              yes             no               415               406
tt       1.08     25               yes             no               548               580
tt       1.08     -40              no              no               463               540
tt       1.20     -40              yes             no               407               431
ff       1.08     -40              yes             no               397               455
=======  =======  ===============  ==============  ===============  ================  ================

Every failing case is a write of 0, and every write of 1 passes. At
1.08 V with slow devices and 10 fF, b falls no lower than 0.55 V at 25 C
and 0.56 V at -40 C during the write of 0 on a rising edge. M19 is then
barely on, so c rises only to 0.38 V and 0.08 V before pb rises, I17 does
not move Q, and M17 returns the old Q to b. Wider M18 and M19, a longer
pulse and a narrower M20 were simulated on the extracted netlist. None of
them wrote a 0 at 1.08 V and -40 C with slow devices with pulses of up to
1.7 ns, and a 0 was written there only with pulses near 3 ns. The row is
therefore missed and held by the pending list (section 6).

----------
4. Hazards
----------

Weak 0 on node b. M18 is a PMOS, so it pulls b down only to about its
threshold plus body effect, close to the trip point of M19 and M20. A 0 is
written only when the pulse lasts long enough for b to fall below that trip
point. In the 420 runs of the study every failing case below 190 fF was a write
of 0, at short pulses (section 3.2), at small base widths (section 3.3), at
heavy loads (section 3.4), at slow clock edges (section 3.5) and at low
supply and temperature (section 3.8). Finding 1 of the Design review of the KADET plan
covers this hazard. The cell does not write a 0 over a stored 1 at the
combinations where the whole sign-off run of the CI run of a clean clone
at 6a2ec50 misses the row ``detff_pe_x1_capture_range``, named as that run
names them (typ with tt devices, slow with ss):
``typ temp=-40 vdd=1.08``, ``typ temp=-40 vdd=1.2``,
``typ temp=25 vdd=1.08``, ``slow temp=-40 vdd=1.08``,
``slow temp=-40 vdd=1.2``, ``slow temp=-40 vdd=1.32``,
``slow temp=25 vdd=1.08`` and ``slow temp=25 vdd=1.2``.

Load sharing through M17. When pb rises, M17 joins b to Q. If I17 has not
yet moved Q past the trip point, b shares charge with the old Q and takes its
value, so a heavy load on Q stops a capture. ``max_capacitance`` bounds the
load for this reason (finding 2 of the same review).

Hold time. The cell is transparent for the whole pulse, so D must stay
stable from the CK edge until pb rises again. The capture testbench prints
that time at 10 fF, from the 50% point of CK to the 50% rise of pb
(``closed_rise_ps`` and ``closed_fall_ps``). The whole sign-off run gave
579 and 603 ps after a rising and a falling edge at typ and 978 and
964 ps at slow, so the hold time is at least that long. A late D change passes to Q
on time and is then stored wrong, so a push-out criterion alone gives about
half the real hold time (finding 4 of the same review).

---------
5. Layout
---------

The cell is 26 sites wide, 12.48 x 5.04 um (62.899 um2), and is painted by
``mag/detff_pe_x1.tcl`` with the template procedures. Its device strips are
given in the following table, from left to right, with the x of each strip's
left edge.

========  ===========  ================================================
x (um)    Devices      Notes
========  ===========  ================================================
0.46      I13          CK pin bar and pads at x 0.48
1.48      I14
2.50      I15          gate length 1.00 um
4.39      I16
5.41      M13 to M16   stepped strips, the middle column shared by two
                       devices of unequal width
7.00      I18
8.02      M17, M18     pb pads under the pb bar, D pin on M18's right
                       source
9.55      M19, M20
11.08     I17          Q pin on the drain bar
========  ===========  ================================================

The XOR takes CK and n1 from the left end of the chain and n3 and n4 from
its right end, and its sources swap rows, so a Metal1 bar of one net would
cut another off. Those nets, and D and Q, which each join two columns, run
on the Metal2 straps of the following table (template specification,
section 5.3).

=====  =====  ===============  ============
Net    Track  x span (um)      LEF
=====  =====  ===============  ============
CK     band   0.48 to 5.56     port
n1     ring   1.12 to 6.64     obstruction
n3     n0     4.03 to 5.56     obstruction
n3     p0     4.03 to 6.64     obstruction
n4     n1     5.05 to 6.64     obstruction
n4     p1     5.05 to 5.56     obstruction
p      band   6.10 to 7.15     obstruction
D      p0     8.17 to 9.19     port
b      ring   8.68 to 9.70     obstruction
Q      n0     8.17 to 11.74    port
=====  =====  ===============  ============

The x spans run between via centres. Tap islands sit on both inner ring
sides at x 3.30, 8.19 and 12.15. The inner nets n1 to n4, p, pb, b and c are
labelled, so that the extracted netlist keeps their names and a testbench
can probe them (the capture testbench probes pb).

------------
6. Sign-off
------------

The cell was judged by the whole sign-off run
(``signoff run signoff/kadet.toml``) with the results in the following
table.

=========  =================================================================
Check      Result
=========  =================================================================
drc        no violation in the kit's deck, density and antenna rules not run
abutment   no violation beside itself and every drawn cell, in every flip
lvs        layout matches the schematic, ports in the order D CK Q VDD VSS
pex        extracted with capacitance, no wire resistance
lef        LEF true to the layout
original   equal to no kit cell
logic      the Verilog function at typ and slow, on the extracted netlist
rebuilt    committed .mag and LEF equal the rebuilt ones
capture    ``detff_pe_x1_capture`` met, 1 at typ and slow;
           ``detff_pe_x1_capture_range`` missed at the combinations of
           section 3.8 that the sign-off's corners hold, and pending
pulse      ``detff_pe_x1_pulse_width`` met, 1 at typ and slow: each CK level
           at the Liberty's ``min_pulse_width`` plus 5% writes both
           values at 10 fF and at 105 fF
retention  ``detff_pe_x1_retention`` met with 1 ms holds, 1 at typ and slow
faults     ``d_ck_swapped`` and ``xor_m18_node_cut`` caught by lvs,
           ``pe_m17_gate_low`` caught by ``detff_pe_x1_retention``
=========  =================================================================

The two planted faults of the cell are patches in ``tests/faults``.
``d_ck_swapped`` swaps D and CK in the subcircuit line of the schematic,
and lvs catches it because the port order no longer matches the
configuration. The logic check can't see it, because it simulates the
extracted netlist, which the patch does not touch. ``xor_m18_node_cut``
removes the Metal2 strap that carries the XOR output p to I18, and lvs
catches the extra net. ``pe_m17_gate_low`` ties the gates of M17 to VSS in
the schematic, the painter and the layout alike. The N-row poly of M17 gets
its own pad, joined by Metal1 to the middle ptap island, so lvs passes and
only the retention row can see the fault. With the patch applied in a copy,
``signoff sim`` gave ``retained`` 0 at typ and slow and ``captured`` 1 at
both. The specification's height row stays on the pending
list with a 'tool:' reason, as for every cell (template specification,
section 7), and ``tclsh kadet.tcl heights`` passes the LEF's 5.04 um. The
edge-match row is met and both supply rows are missed at typ and slow, as
reported in KADET DETFF comparison (sections 3 to 5). The supply rows are
held by the pending list.

---------------------------------
7. Beside sg13g2_dfrbpq_1
---------------------------------

The testbench ``benches/detff_pe_x1_kit.sp`` runs the cell beside the kit's
``sg13g2_dfrbpq_1``, both on the netlists that ``signoff extract`` writes
from their layouts, at the same data rate of 100 Mb/s: the DETFF with a
20 ns clock and the kit's flip-flop with a 10 ns clock, both with 50 ps
edges and 10 fF on Q. The figures below come from the whole sign-off run.
Delays and slews are in ps, capacitances in fF, energy in fJ, leakage in pW
and area in um2.

==================  ======  =======  =====  ======  ========  =====
Figure              typ     kit typ  ratio  slow    kit slow  ratio
==================  ======  =======  =====  ======  ========  =====
CK rise to Q rise   280.2   166.5    1.683  452.3   260.2     1.738
CK rise to Q fall   364.9   174.0    2.097  652.2   276.5     2.358
CK fall to Q rise   277.0                   445.6
CK fall to Q fall   364.1                   652.2
Q rise slew         63.2    50.1     1.260  99.1    77.8      1.274
Q fall slew         61.5    39.5     1.556  110.9   64.9      1.711
CK capacitance      7.97    3.32     2.403  7.78    3.20      2.434
D capacitance       2.32    2.05     1.131  2.41    2.00      1.208
energy, seven bits  404.8   368.4    1.099  323.7   298.6     1.084
leakage             578     521      1.110  3025    2284      1.324
area                62.899  48.989   1.284  62.899  48.989    1.284
==================  ======  =======  =====  ======  ========  =====

Clock-to-Q is measured from the rising edge only for the kit's cell, which
has no falling-edge arc. The DETFF's own edges differ by at most 3.2 ps at
typ and 6.7 ps at slow on this testbench, against the 10 ps of the
specification's mismatch row. That row is judged on the study's edges
testbench and is met at both corners (KADET DETFF comparison, sections 3
and 4). The energy is the supply energy over seven captured bits, five of
which change Q, and the leakage is the mean supply power over 20 ns with D,
Q and the clock low. Both energies leave out
the charge that the clock source puts into CK. Over the seven bits the
kit's clock makes seven cycles and the DETFF's three and a half, which at
the capacitances above adds 33 fJ to the kit's figure and 40 fJ to the
DETFF's at typ, a ratio of 1.11 with them. The DETFF's clock pin has 2.4
times the kit's capacitance, because CK drives I13 and two XOR gates, and
its clock-to-Q is 1.7 to 2.4 times the kit's. That is the price of a pulse
long enough to write a 0 through M18. The area ratio is 1.284.

-------------------
8. Characterisation
-------------------

``tclsh kadet.tcl char --corner typ,slow`` characterises the cell on its
extracted netlist (KADET characterisation, sections 2 to 4). It writes the
Liberty files ``kadet_typ_1p20V_25C`` and ``kadet_slow_1p08V_125C``, the
Verilog model with specify values from the typical results and the
datasheet with the figures of both corners. The Liberty holds detff_pe_x1
with the footprint ``detff_pe``, ``rising_edge`` and ``falling_edge`` arcs
from CK to Q, setup and hold for both edges of CK and both edges of D, a
``min_pulse_width`` on CK for each level, and ``max_capacitance`` of 105 fF
on Q.

The figures at a CK and D slew of 18.6 ps and a load of 8.2 fF are given in
the following table. They were written by the char run of the CI run of a
clean clone at commit 8362715, and a char run of the work tree with the
pulse-width searches gave every value of these tables unchanged. Setup is
negative because the latch is open for the whole pulse, so D may arrive
after the edge.

=============================  ======  ======
Figure                         typ     slow
=============================  ======  ======
CK rise to Q rise (ps)         269.7   438.5
CK rise to Q fall (ps)         354.0   636.5
CK fall to Q rise (ps)         267.7   434.0
CK fall to Q fall (ps)         354.4   637.9
setup, CK rise, D rise (ps)    -162.8  -268.1
setup, CK rise, D fall (ps)    -185.7  -305.0
hold, CK rise, D rise (ps)     480.3   811.2
hold, CK rise, D fall (ps)     359.9   551.5
hold, CK fall, D rise (ps)     534.3   862.2
hold, CK fall, D fall (ps)     410.8   604.2
CK capacitance (fF)            8.28    8.06
D capacitance (fF)             2.37    2.45
leakage, mean (pW)             1103    3855
leakage, greatest (pW)         2727    7869
=============================  ======  ======

The setup and hold figures above are the first point of each 3 by 3 table,
at the quickest D and CK slews. The datasheet lists the greatest entry of
each table instead, its worst case over the D and CK slews. For a setup
with CK and D rising that entry is +39.2 ps at typ and -80.1 ps at slow,
at a D slew of 330 ps and a CK slew of 18.6 ps, against the -162.8 and
-268.1 ps of the first point. In the whole sign-off run of the CI run at
8362715 the arcs check passed every item of the cell at both corners.

The ``min_pulse_width`` of a CK level is the shortest level at which the
edge that opens it still writes both values by the characteriser's trial
rule, at a CK slew of 18.6 ps, searched with 1 fF and with 105 fF
(``max_capacitance``) on Q; the Liberty holds the longer (KADET
characterisation, section 4). The figures of char run G of KADET
characterisation, section 6, are given in the following table, in ps. The
Verilog model checks both levels with ``$width``.

========  ======  =====  =====
CK level  Load    typ    slow
========  ======  =====  =====
high      1 fF    177.4  303.8
high      105 fF  213.4  350.1
low       1 fF    192.6  314.7
low       105 fF  202.1  331.2
========  ======  =====  =====

A level shorter than the limit narrows the pulse that its opening edge
makes, because the XOR of CK and the delayed CK ends with the level, so the
write comes late or is lost. The write of 0 through M18 is the one cut
short, and it slows with the load on Q, because M17 shares node b with Q
when the pulse ends, so the search at 105 fF sets both levels. The limits
lie well below the pulse of the delay chain, 452 ps after a rising edge and
474 ps after a falling one at typ (section 3.7), which finding 25 of the
KADET design review expected to set them. In the whole sign-off run H of
the same section, the arcs check passed the cell's four pulse items, and
the pulse-width bench, which tries each level plus 5% at 10 fF and at
105 fF, wrote both values at typ and slow. The second simulations
second-3.3 and second-3.4 of ``tests/runs/second.test`` try each level at
105 fF just past and just short of its typ figure, and both passed on the
results of run G.

The greatest leakage is a miss of this cell (design review, finding 19).
With Q at 1 and D at 0, M17 leaves node b a threshold below VDD and the idle
M18 leaks it lower, so the M19/M20 inverter conducts. The leakage in that
state settles over about 100 us at 2.7 nW at typ and 7.9 nW at slow, five
and three times the cell's other states, and it raises the mean leakage to
2.0 times detff_jk_x1's at typ. No change was made in this release.
