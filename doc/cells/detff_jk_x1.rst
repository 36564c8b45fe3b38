.. ========================================================================
.. detff_jk_x1.rst   detff_jk_x1 single-latch DETFF datasheet
.. ========================================================================

===================================
detff_jk_x1 single-latch DETFF
===================================

-----------
1. Function
-----------

detff_jk_x1 is a pulse-triggered double-edge-triggered flip-flop (DETFF)
with one static latch. A short pulse follows every CK edge, rising or
falling, and a transmission gate writes D into the latch while the pulse
lasts. Q takes the value of D at both CK edges and holds it until the next
edge. The cell is the single-latch DETFF of Johnson and Kourtev as described
in "A low-energy double-edge-triggered flip-flop with selective low-Vth
transistors" (section 2.3), resized for the 1.2 V ``sg13_lv`` devices of
IHP SG13G2.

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

The inverters I7 to I10 form a delay chain from CK through the nets n1, n2,
n3 and n4. I9 is the only stage with a long channel, and its delay sets the
pulse width. The pass-transistor XOR M7 to M10 passes n4 while CK is low and
n3 while CK is high, so its output p is high from each CK edge until the
edge has travelled through the chain. I19 inverts p into pb, and I20 inverts
pb into pp. The transmission gate M11 (NMOS, gate pp) and M12 (PMOS, gate
pb) joins D to the latch node a for the length of the pulse. I11 inverts a
into b, the weak inverter I12 feeds b back into a, and I21 drives Q from b,
so that Q equals a.

I19, I20 and I21 are not in the paper's cell. In the schematic trial of
KADET architecture (section 4) the pass-transistor XOR could not drive the
transmission gate directly, because the overlap of its select signals kept
p after a rising edge below VDD/2, so two inverters follow it and give the
pulse at full swing with its complement. I21 buffers Q from the
latch, so that the load on Q never reaches the stored node.

A write is a fight between the transmission gate and I12. A 1 is written
when M12 and M11 pull a above the trip point of I11 against the NMOS of
I12, and a 0 when M11 pulls a down against the PMOS of I12. The write of a 1
is the harder one, because the PMOS side of the gate has to beat an NMOS.
I12 therefore has the narrowest devices that the template contacts, and M12
has two fingers.

The XOR's devices are unequal on purpose. While n1 lags CK, M9 fights M7
after a rising edge and M10 fights M8 after a falling one. M9 passes a one
through an NMOS, which is the weaker side, so M9 is wide and M7 narrow. M8
is narrower than M10 (0.32 against 0.70 um) so that the pulse after a
falling edge starts as late as after a rising one. That width was set on the
extracted netlist, where the wiring of n1 delays the pulse after a rising
edge (section 3.4 and finding 18 of the KADET design review).

Every device of the schematic is listed in the following table, without the
X that the netlist puts in front of each instance name. W is the width of
one finger.

======  =================  ====  ======  ======  =======
Device  Stage              Type  W (um)  L (um)  Fingers
======  =================  ====  ======  ======  =======
I7N     delay chain        n     0.80    0.13    1
I7P     delay chain        p     1.08    0.13    1
I8N     delay chain        n     0.30    0.13    1
I8P     delay chain        p     0.45    0.13    1
I9N     delay chain        n     0.30    0.80    1
I9P     delay chain        p     1.08    0.80    1
I10N    delay chain        n     0.80    0.13    1
I10P    delay chain        p     0.45    0.13    1
M7      XOR                n     0.30    0.13    1
M8      XOR                p     0.32    0.13    1
M9      XOR                n     0.80    0.13    1
M10     XOR                p     0.70    0.13    1
I19N    pulse buffer pb    n     0.80    0.13    1
I19P    pulse buffer pb    p     0.48    0.13    1
I20N    pulse buffer pp    n     0.50    0.13    1
I20P    pulse buffer pp    p     0.80    0.13    1
M11     transmission gate  n     0.80    0.13    1
M12     transmission gate  p     0.75    0.13    2
I11N    latch              n     0.50    0.13    1
I11P    latch              p     0.70    0.13    1
I12N    latch feedback     n     0.30    0.13    1
I12P    latch feedback     p     0.30    0.13    1
I21N    output             n     0.80    0.13    1
I21P    output             p     1.08    0.13    1
======  =================  ====  ======  ======  =======

---------------
3. Sizing study
---------------

The sizes were set by sweeps with the cell's own pulse generator. The study
is run by ``tclsh kadet.tcl size detff_jk_x1``, whose sweeps are data in the
cell's description, and its tables are kept with the SHA-256 of both
netlists in ``doc/cells/detff_jk_x1_sizing.txt``. The sweeps of sections 3.2
and 3.3 run on the schematic. The edge balance, the load and clock slew
limits and the retention of sections 3.4 to 3.7 run on the netlist that
``signoff extract`` writes from the committed layout as well, because that
is the cell that is shipped.

The tables were written again by ``tclsh kadet.tcl size detff_jk_x1`` (305
ngspice runs, 232 s with 4 jobs) before the command was committed, and
every figure of sections 3.2 to 3.6 equals that of the earlier driver's run
(199 s with 7 jobs), which loaded only the kit's psp103 model. Only the
retention table differs, because it now holds the testbench's 1 ms holds.

The corners are given in the following table. The sign-off configuration
holds typ and slow only, so the fast corner is run by the study alone.

======  =======  =======  ===============
Corner  Process  VDD (V)  Temperature (C)
======  =======  =======  ===============
typ     tt       1.20     25
slow    ss       1.08     125
fast    ff       1.32     -40
======  =======  =======  ===============

3.1 Capture and retention testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capture and retention testbenches are those of detff_pe_x1 with the
cell name changed (detff_pe_x1 pulsed DETFF datasheet, section 3.1). The
capture testbench writes each value on each edge from the opposite stored
value, at 10 fF with 50 ps clock edges and at ``max_capacitance`` with clock
edges of ``max_transition``. Q must end each half period within 10% of VDD
from the rail of the value written. The retention testbench holds both
values for 1 ms with CK stopped high and then low, each written from the
opposite stored value. The pulse width is taken on pb from its 50% fall to its
50% rise.

3.2 Pulse width
~~~~~~~~~~~~~~~

The channel length of I9 (I9N and I9P together) sets the pulse width. The
results on the schematic are given in the following table, with pulse widths
in ps at 10 fF. The ``max_capacitance`` instance has 265 fF on Q and clock
edges of 800 ps.

======  ======  ================  ================  ==============  ===============
L (um)  Corner  Pulse after rise  Pulse after fall  Captured 10 fF  Captured 265 fF
======  ======  ================  ================  ==============  ===============
0.5     typ     220               195               yes             no
0.5     slow    366               307               yes             yes
0.5     fast    144               137               yes             no
0.6     typ     259               232               yes             yes
0.6     slow    432               367               yes             yes
0.6     fast    170               162               yes             no
0.8     typ     344               308               yes             yes
0.8     slow    575               488               yes             yes
0.8     fast    227               214               yes             yes
1.0     typ     438               386               yes             yes
1.0     slow    733               613               yes             yes
1.0     fast    289               268               yes             yes
1.2     typ     538               464               yes             yes
1.2     slow    904               738               yes             yes
1.2     fast    356               323               yes             yes
======  ======  ================  ================  ==============  ===============

Every length captures with 50 ps clock edges. A slow clock edge shortens the
pulse after a falling edge, because the XOR's select signals overlap for
longer. With 800 ps edges L = 0.5 um fails at typ and fast and 0.6 um at
fast, each time a write after a falling edge. L = 0.8 um is the shortest length that
captures at every corner with 800 ps edges and is chosen. A longer pulse
would raise the clock slew limit further but lengthens the hold time
(section 4).

3.3 Write margin
~~~~~~~~~~~~~~~~

The finger width of M12 (two fingers) was swept against the width of both
devices of I12 with M11 at 0.80 um. Both instances of the capture testbench
had 10 fF on Q, the first with 50 ps clock edges and the second with clock
edges of ``max_transition`` (1100 ps). The largest I12 width that still
writes at every corner is given in the following table for each M12 width,
with the clock-to-Q from a falling CK edge to a rising Q at the chosen I12
width of 0.30 um and 50 ps edges.

==========  ==================  ====================  ===================================
M12 W (um)  Largest I12 W (um)  Largest I12 W (um)    CK fall to Q rise, I12 0.30 um (ps)
            with 50 ps edges    with 1100 ps edges    typ / slow / fast
==========  ==================  ====================  ===================================
0.40        0.40                0.30                  293 / 457 / 185
0.54        0.60                0.40                  269 / 420 / 173
0.75        0.80 or more        0.50                  255 / 400 / 166
==========  ==================  ====================  ===================================

Every failure with 50 ps edges was a write of 1, where the PMOS side of the
transmission gate must beat the NMOS of I12. Where only the 1100 ps edges
failed, it was a write of 1 after a falling CK edge, whose pulse a slow
edge shortens most. The chosen M12 of two 0.75 um fingers writes with an I12 of
0.50 um at every corner with the slow edges, 1.67 times the chosen
0.30 um, and every I12 width holds the stored value in the retention
testbench. The width of 0.30 um is the narrowest that the template
contacts. A weaker I12 would need a channel longer than 0.13 um, which only
the delay chain uses. A write near its margin also lengthens clock-to-Q
(from 255 to 438 ps at typ as I12 goes from 0.30 to 0.80 um), so the wide
margin buys speed as well. The schematic of this sweep carries the M8 of
section 3.4, which shortens its pulse after a falling edge against the
layout's, so the table understates the drawn cell's margin.

3.4 Edge balance
~~~~~~~~~~~~~~~~

The widths of the XOR's PMOS devices M8 and M10 were swept at typ and slow
on both netlists, with the clock-to-Q of the 10 fF instance and the mismatch
of the plan, the greater of the differences between a rising and a falling
CK edge for one Q edge. The results for M10 at the chosen 0.70 um are given
in the following table, in ps.

=========  =========  ======  ============  ============  ============  ============  ========
Netlist    M8 W (um)  Corner  Rise to rise  Fall to rise  Rise to fall  Fall to fall  Mismatch
=========  =========  ======  ============  ============  ============  ============  ========
schematic  0.32       typ     230           255           231           255           25
schematic  0.32       slow    359           400           363           403           41
schematic  0.70       typ     232           233           233           235           1
schematic  0.70       slow    363           362           367           367           1
extracted  0.32       typ     288           289           289           290           1
extracted  0.32       slow    465           461           468           467           4
extracted  0.36       typ     288           282           289           284           6
extracted  0.36       slow    465           449           468           456           16
extracted  0.70       typ     289           253           290           256           36
extracted  0.70       slow    466           400           469           409           66
=========  =========  ======  ============  ============  ============  ============  ========

On the schematic M8 and M10 balance at equal widths. After extraction, with
both at 0.70 um, the rising CK edge is 36 ps late at typ. The largest
coupling capacitances of the extracted netlist are those of n1 to CK
(1.19 fF) and of n1 to the XOR output p (0.81 fF). After a rising edge n1
falls while p rises, so the coupling works against both, while after a
falling edge the two move together. The width of M10, which n1 switches on,
hardly moves the rising edge in the sweep, which points to n1 itself being
late. M8 is therefore narrowed to 0.32 um, which delays the pulse after a
falling edge by as much and leaves a mismatch of 1 ps at typ and 4 ps at
slow. The balance is steep: 0.04 um more on M8 gives 16 ps at slow. On the extracted netlist
only the width of the swept devices changes in this table, not their
diffusion areas, and the layout was redrawn with M8 at 0.32 um before the
other extracted runs of this section.

3.5 Maximum load
~~~~~~~~~~~~~~~~

The largest load that captures with the chosen sizes and 50 ps clock edges,
searched from 20 to 600 fF in 20 fF steps, is given in the following table.

======  ==============  ==============
Corner  Schematic (fF)  Extracted (fF)
======  ==============  ==============
typ     600 or more     600 or more
slow    400             380
fast    600 or more     600 or more
======  ==============  ==============

The latch never lost a value in these searches. At the slow corner a load
above 380 fF fails because Q can't settle in the half period: at 400 fF, Q
reaches 0.968 V 4.5 ns after a CK edge, against the 0.972 V that the 10%
rule asks at 1.08 V (a run of the capture deck with that load, outside the
study). ``max_capacitance`` on Q is 265 fF, the slow corner's 380 fF on the
extracted netlist less a margin of 30%, rounded down to a whole 5 fF, the
same rule as detff_pe_x1's. The capture testbench holds this value.

3.6 Clock slew
~~~~~~~~~~~~~~

The CK edge time (0% to 100%) of both instances was swept on the extracted
netlist at ``max_capacitance``, with the results in the following table.
Pulse widths are in ps.

=========  ======  ================  ================  ==============  ===============
Slew (ps)  Corner  Pulse after rise  Pulse after fall  Captured 10 fF  Captured 265 fF
=========  ======  ================  ================  ==============  ===============
50         typ     333               380               yes             yes
50         slow    566               610               yes             yes
50         fast    219               261               yes             yes
400        typ     324               365               yes             yes
400        slow    558               605               yes             yes
400        fast    206               235               yes             yes
800        typ     322               325               yes             yes
800        slow    556               573               yes             yes
800        fast    216               186               yes             yes
1600       typ     360               235               yes             yes
1600       slow    567               489               yes             yes
1600       fast    247               125               yes             yes
2400       typ     395               160               no              no
2400       slow    615               403               yes             no
2400       fast    268               83                no              no
3200       typ     422               100               no              no
3200       slow    660               330               no              no
3200       fast    286               52                no              no
=========  ======  ================  ================  ==============  ===============

The rows at 100 and 200 ps, which also capture, are in the generated tables.
The slowest edge that captures at every corner is 1600 ps. ``max_transition``
on CK is 1100 ps, 1600 ps less a margin of 30% rounded down to 50 ps, which
is 660 ps from 20% to 80%. The capture testbench drives its
``max_capacitance`` instance with edges of that length.

3.7 Retention
~~~~~~~~~~~~~

Q ended every 1 ms hold of the sizing run on its rail, to 1 mV, on the
schematic and on the extracted netlist at typ, slow and fast. In one run of
``signoff sim signoff/kadet.toml retain_detff_jk_x1 --corner CORNER`` for
each netlist and corner (``--schematic`` for the schematic), Q ended every
hold on its rail, to 0.1 mV, at typ and slow. The fast corner is not in the
sign-off configuration yet, so ``signoff sim`` was not run there.

3.8 Chosen sizing
~~~~~~~~~~~~~~~~~

With the chosen sizes the capture testbench passes on the extracted netlist
at every corner, with the results in the following table. Pulse widths are
in ps and are taken at 10 fF with 50 ps clock edges.

======  ==============  ===============  ================  ================
Corner  Captured 10 fF  Captured 265 fF  Pulse after rise  Pulse after fall
======  ==============  ===============  ================  ================
typ     yes             yes              333               380
slow    yes             yes              566               610
fast    yes             yes              219               261
======  ==============  ===============  ================  ================

The clock-to-Q delays of the capture testbench are given in the following
table, in ps, by the CK edge and the value written. The 10 fF rows have
50 ps clock edges and the 265 fF rows 1100 ps edges.

======  =========  =========  =========  =========  =========
Corner  Load (fF)  1 on fall  0 on rise  1 on rise  0 on fall
======  =========  =========  =========  =========  =========
typ     10         289        289        288        290
typ     265        1244       956        1169       1029
slow    10         461        468        465        467
slow    265        1861       1520       1805       1578
fast    10         184        188        185        187
fast    265        828        643        758        709
======  =========  =========  =========  =========  =========

----------
4. Hazards
----------

Hold time. The cell is transparent for the whole pulse, so D must stay
stable from the CK edge until pb rises again. The capture testbench prints
that time at 10 fF, from the 50% point of CK to the 50% rise of pb
(``closed_rise_ps`` and ``closed_fall_ps``). The whole sign-off run gave
470 and 518 ps after a rising and a falling edge at typ and 785 and 830 ps at
slow, so the hold time is at least that long. A late D change passes to Q on
time and is then stored wrong, so a push-out criterion alone gives about
half the real hold time (finding 4 of the Design review of the KADET plan).

The hold trial deck ``tests/cases/hold/hold_detff_jk_x1.sp`` shows this
case on the extracted netlist at typ. D moves to 1 well before a CK edge,
from a stored 0, and returns to 0 300 ps after the edge's 50% point. Its
generator ``tests/cases/hold/generate.tcl`` runs it with ngspice on the
netlist that ``make views`` writes and keeps the figures, with the
netlist's hash, in ``tests/cases/hold/detff_jk_x1_typ.out``. They are
given in the following table, in ps from the 50% point of CK. The verdicts,
labelled by reading each record against the trial rule of KADET
architecture (section 7), are kept beside them in
``tests/cases/hold/detff_jk_x1_typ.expected``. The unit test char-7.12
judges the stored figures with the characteriser's own rule, and
``make runs`` reruns the deck (``generate.tcl --check``) and fails when the
stored case no longer matches the current netlist.

==============  ====  ======  ============  ============  =======
D               Edge  Q rise  Q falls back  Q at the end  Trial
==============  ====  ======  ============  ============  =======
stays           rise  288     no            1.20 V        passes
stays           fall  289     no            1.20 V        passes
back at 300 ps  rise  288     438           0.00 V        fails
back at 300 ps  fall  289     439           0.00 V        fails
back at 800 ps  rise  288     no            1.20 V        passes
back at 800 ps  fall  289     no            1.20 V        passes
==============  ====  ======  ============  ============  =======

With D back at 300 ps, Q switches exactly on time and no push-out shows, but
Q crosses 50% a second time and ends at the wrong rail. The characteriser's
hold search must count such a trial as failed. The clock-to-Q of the reference
instance, 288 and 289 ps, agrees to 1 ps with the capture testbench's
figures for the same edges in the whole sign-off run (section 7).

Edge balance. The match of the two CK edges rests on the narrow M8, which
was set on the extracted netlist (section 3.4). A change to the wiring of
n1, CK or p must repeat the balance sweep.

Retention. I12 makes the latch static. Without it node a floats between
pulses, and the cell still captures every value, so only a long hold can
see it. With I12 removed (the planted fault ``jk_feedback_removed`` of
section 6) two held values were lost within 100 us and all four within
1 ms at typ, and all four within 100 us at slow (design review, finding
23).

Output settling. Q is driven by one inverter, I21, so a large load slows Q
but can't disturb the latch. The load limit is set by Q settling within a
half period of the 10 MHz clock at the slow corner (section 3.5).

---------
5. Layout
---------

The cell is 27 sites wide, 12.96 x 5.04 um (65.318 um2), and is painted by
``mag/detff_jk_x1.tcl`` with the template procedures. Its device strips are
given in the following table, from left to right, with the x of each strip's
left edge.

========  ============  ================================================
x (um)    Devices       Notes
========  ============  ================================================
0.46      I7            CK pin bar and pads at x 0.48
1.48      I8
2.50      I9            gate length 0.80 um
4.19      I10
5.21      M7 to M10     stepped strips in both rows
6.94      I19, I20      one strip with a shared source
8.53      M12, M11      M12 two fingers from 8.53, M11 from 9.04, D pin
                        on the middle column at x 9.19
10.06     I11
11.08     I12, I21      stepped strips, both gates on b, Q pin on the
                        drain bar at x 12.31
========  ============  ================================================

The transmission gate's devices have separate gates, so pb reaches M12 on
poly along the PMOS pad row and pp reaches M11 along the NMOS pad row. The
nets that would cut another net off on Metal1 run on the Metal2 straps of
the following table (template specification, section 5.3).

=====  =====  ========================  ============
Net    Track  x of the vias (um)        LEF
=====  =====  ========================  ============
CK     band   0.48 to 5.36              port
p      band   5.90 to 6.725             obstruction
n1     ring   1.12 to 6.27              obstruction
n3     n0     3.83 to 5.36              obstruction
n3     p0     3.83 to 6.44              obstruction
n4     n1     4.85 to 6.44              obstruction
n4     p1     4.85 to 5.36              obstruction
a      n0     9.70 to 11.23             obstruction
a      p0     8.68, 9.70 and 11.23      obstruction
=====  =====  ========================  ============

The D, CK and Q pins hold Via1 landings on the Metal2 tracks at x 9.12,
0.48 and 12.48. Tap islands sit on the inner ptap side at x 3.40 and 11.245
and on the inner ntap side at x 3.40 and 8.62. The inner nets n1 to n4, p,
pb, pp, a and b are labelled, so that the extracted netlist keeps their
names and a testbench can probe them (the capture testbench probes pb).

-----------
6. Sign-off
-----------

The cell was judged by the whole sign-off run
(``signoff run signoff/kadet.toml``, run ``kadet-whole`` of the clean-clone
CI run) with the results in the following table.

=========  =================================================================
Check      Result
=========  =================================================================
drc        no violation in the kit's deck, density and antenna rules not run
abutment   no violation beside itself and every drawn cell, in every flip
lvs        layout matches the schematic, ports in the order D CK Q VDD VSS
pex        extracted with 15.75 fF of wiring capacitance, no wire resistance
lef        LEF true to the layout
original   equal to no kit cell
logic      the Verilog function at typ and slow, on the extracted netlist
rebuilt    committed .mag and LEF equal the rebuilt ones
capture    ``detff_jk_x1_capture`` met, 1 at typ and slow;
           ``detff_jk_x1_capture_range`` met, 1 at 1.08, 1.2 and 1.32 V
           with -40, 25 and 125 C at typ and slow
pulse      ``detff_jk_x1_pulse_width`` met, 1 at typ and slow: each CK level
           at the Liberty's ``min_pulse_width`` plus 5% writes both
           values at 10 fF and at 265 fF
retention  ``detff_jk_x1_retention`` met with 1 ms holds, 1 at typ and slow
faults     ``jk_long_stage_short`` caught by ``detff_jk_x1_capture``,
           ``jk_feedback_removed`` by ``detff_jk_x1_retention``
=========  =================================================================

The planted fault ``jk_long_stage_short`` is a patch in ``tests/faults``
that draws I9 with a 0.13 um channel in the schematic and the layout alike,
so lvs passes. Its pulse lasts about 110 ps at slow, no 1 is written, and
the capture row fails at typ and slow. The patch also leaves out the tap
islands at x 3.40, because the shorter chain puts the n3 bar where they
stood. The fault check applies the patch to a copy and runs the capture
testbench there. ``jk_feedback_removed`` leaves I12 out of the schematic
and the layout alike. The painter draws I21 alone where it stood beside
I12, and I12's diffusion, gate, Metal1, Via1s and Metal2 are gone, so lvs
passes and only the retention row can see the fault. With the patch
applied in a copy, ``signoff sim`` gave ``retained`` 0 and ``captured`` 1
at typ and slow. In the CI run of a clean clone at 2d74d04 the fault check
took 22 s for all nine faults of the library.

The hold trial deck is not a sign-off bench. Its verdicts are checked by
the unit tests and its case is kept current by ``make runs`` (section 4).
The specification's height row stays on the pending list with a 'tool:'
reason, as for every cell (template specification, section 7), and
``tclsh kadet.tcl heights`` passes the LEF's 5.04 um. The edge-match row
is met and both supply rows are missed at typ and slow. These rows and the
Liberty are reported in KADET DETFF comparison (sections 3 to 5) and in
section 8, and the supply rows are held by the pending list.

Two checks of the sizing study's limits were run a second time through the
sign-off's own simulation of the extracted netlist. ``signoff sim
signoff/kadet.toml capture_detff_jk_x1 --corner slow --at
max_capacitance=380f,400f --at max_transition=50p`` gave ``captured`` 1 at
380 fF and 0 at 400 fF, and ``--corner typ --at
max_transition=1600p,2400p`` gave 1 and 0, as the sizing run did. The
pulse widths and clock-to-Q of the whole run equal the sizing run's
(section 3.8) to 1 ps.

--------------------------
7. Beside sg13g2_dfrbpq_1
--------------------------

The testbench ``benches/detff_jk_x1_kit.sp`` runs the cell beside the kit's
``sg13g2_dfrbpq_1``, both on the netlists that ``signoff extract`` writes
from their layouts, at the same data rate of 100 Mb/s: the DETFF with a
20 ns clock and the kit's flip-flop with a 10 ns clock, both with 50 ps
edges and 10 fF on Q. It is the testbench of detff_pe_x1 with the cell
name changed. The figures below come from the whole sign-off run of the
clean-clone CI run. Delays and slews are in ps, capacitances in fF, energy
in fJ, leakage in pW and area in um2.

==================  ======  =======  =====  ======  ========  =====
Figure              typ     kit typ  ratio  slow    kit slow  ratio
==================  ======  =======  =====  ======  ========  =====
CK rise to Q rise   288.3   166.5    1.732  464.7   260.2     1.786
CK rise to Q fall   289.1   174.0    1.661  467.8   276.5     1.692
CK fall to Q rise   288.7                   461.2
CK fall to Q fall   290.2                   467.4
Q rise slew         52.7    50.1     1.052  82.1    77.8      1.055
Q fall slew         40.3    39.5     1.019  65.3    64.9      1.007
CK capacitance      7.87    3.32     2.373  7.69    3.20      2.405
D capacitance       2.18    2.05     1.063  2.25    2.00      1.128
energy, seven bits  425.7   368.4    1.156  342.1   298.8     1.145
leakage             564     521      1.083  3317    2284      1.452
area                65.318  48.989   1.333  65.318  48.989    1.333
==================  ======  =======  =====  ======  ========  =====

Clock-to-Q is measured from the rising edge only for the kit's cell, which
has no falling-edge arc. The DETFF's own edges differ by at most 1.1 ps at
typ and 3.5 ps at slow on this testbench, against the 10 ps of the
specification's mismatch row. That row is judged on the study's edges
testbench and is met at both corners (KADET DETFF comparison, sections 3
and 4).
The energy and leakage are defined as for detff_pe_x1 (detff_pe_x1 pulsed
DETFF datasheet, section 7), and both energies leave out the charge that
the clock source puts into CK. The clock pin has 2.4 times the kit's
capacitance, because CK drives I7 and two XOR gates, and clock-to-Q is 1.7
to 1.8 times the kit's, because every edge passes the XOR, two pulse
buffers, the transmission gate, I11 and I21. The Q slews are within 6% of
the kit's. The area ratio is 1.333.

-------------------
8. Characterisation
-------------------

``tclsh kadet.tcl char --corner typ,slow`` characterises the cell on its
extracted netlist (KADET characterisation, sections 2 to 4). It writes the
Liberty files ``kadet_typ_1p20V_25C`` and ``kadet_slow_1p08V_125C``, the
Verilog model with specify values from the typical results and the
datasheet with the figures of both corners. The Liberty holds detff_jk_x1
with the footprint ``detff_jk``, ``rising_edge`` and ``falling_edge`` arcs
from CK to Q, setup and hold for both edges of CK and both edges of D, a
``min_pulse_width`` on CK for each level, and ``max_capacitance`` of 265 fF
on Q.

The figures at the first grid point, a CK and D slew of 18.6 ps and a load
of 1 fF, are given in the following table. They were written by the char
run of the CI run of a clean clone at commit 8362715, and a char run of the
work tree with the pulse-width searches gave every value of these tables
unchanged. Setup is negative because the latch is open for the whole pulse,
so D may arrive after the edge.

=============================  ======  ======
Figure                         typ     slow
=============================  ======  ======
CK rise to Q rise (ps)         254.5   414.5
CK rise to Q fall (ps)         259.7   423.6
CK fall to Q rise (ps)         256.2   413.4
CK fall to Q fall (ps)         262.0   425.2
setup, CK rise, D rise (ps)    -186.4  -308.4
setup, CK rise, D fall (ps)    -198.7  -329.3
hold, CK rise, D rise (ps)     329.5   543.6
hold, CK rise, D fall (ps)     471.5   791.4
hold, CK fall, D rise (ps)     425.8   682.4
hold, CK fall, D fall (ps)     506.6   812.5
CK capacitance (fF)            8.18    8.28
D capacitance (fF)             2.24    2.37
leakage, mean (pW)             552     2892
leakage, greatest (pW)         638     3603
=============================  ======  ======

The hold of a D rise is shorter than that of a D fall, because the
transmission gate writes a 0 into node a faster than a 1. The setup and
hold figures above are the first point of each 3 by 3 table, at the
quickest D and CK slews. The datasheet lists the greatest entry of each
table instead, its worst case over the D and CK slews. For a setup with CK
and D rising that entry is +281.6 ps at typ and +143.6 ps at slow, at a D
slew of 660 ps and a CK slew of 18.6 ps, against the -186.4 and -308.4 ps
of the first point. The datasheet's delays, capacitances and leakage are
those of this table, and it adds the energies. In the whole sign-off run of
the CI run at 8362715 the arcs check passed every delay, slew, setup, hold,
capacitance, energy and leakage item of the cell at both corners.

The ``min_pulse_width`` of a CK level is the shortest level at which the
edge that opens it still writes both values by the characteriser's trial
rule, at a CK slew of 18.6 ps, searched with 1 fF and with 265 fF
(``max_capacitance``) on Q; the Liberty holds the longer (KADET
characterisation, section 4). The figures of char run G of KADET
characterisation, section 6, are given in the following table, in ps. The
Verilog model checks both levels with ``$width``.

========  ======  =====  =====
CK level  Load    typ    slow
========  ======  =====  =====
high      1 fF    136.3  222.9
high      265 fF  129.7  211.5
low       1 fF    159.9  257.4
low       265 fF  157.1  253.1
========  ======  =====  =====

A level shorter than the limit narrows the pulse that its opening edge
makes, because the XOR of CK and the delayed CK ends with the level, so the
write comes late or is lost. The cell needs no longer level at 265 fF than
at 1 fF, so the Liberty's figures are those of the 1 fF search. The limits
lie well below the pulse of the delay chain, 333 ps after a rising edge and
380 ps after a falling one at typ (section 3.8), which finding 25 of the
KADET design review expected to set them. In the whole sign-off run H of
the same section, the arcs check passed the cell's four pulse items, and
the pulse-width bench, which tries each level plus 5% at 10 fF and at
265 fF, wrote both values at typ and slow. The second simulations
second-3.1 and second-3.2 of ``tests/runs/second.test`` try each level at
1 fF just past and just short of its typ figure, and both passed on the
results of run G.
