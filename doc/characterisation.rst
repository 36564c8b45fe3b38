.. ----------------------------------------------------------------------
.. characterisation.rst   KADET characteriser, method and run figures
.. ----------------------------------------------------------------------

=========================
KADET characterisation
=========================

-----------
1. Overview
-----------

``tclsh kadet.tcl char`` turns the netlists that ``signoff extract`` writes into
the Liberty files, the Verilog specify values and the datasheets of the
library. It runs one ngspice session for each cell at each corner, in its own
folder ``build/char/CORNER/CELL/``, and the sessions are spread over one worker
a core (``--jobs`` sets another count) by the ngspice runner of section 5.
Every session's deck loops over its grid points and its searches in a
``.control`` block, and ngspice runs with one thread and a maximum time step
of 20 ps. A session's figures are checked and
stored in ``build/char/CORNER/CELL/results``, and the Liberty of a corner is
written from the stored results of every cell, so ``char --write-only``
rebuilds it without a simulation. A missing or stale extracted netlist stops
the command before any session starts.

Every cell of the library, the fill and antenna cells too, is described in
``cells/CELL.tcl``, which is the one place for its title and its ports in
schematic order. The description of a characterised cell adds its Verilog
banner, the function sentence of its datasheet, its Liberty footprint, its
inputs and outputs, its function or, for a DETFF, its clock and data pins,
and its arcs. A DETFF's description also holds the ``max_capacitance`` and
``max_transition`` of its sizing study, the brackets of the first setup and
hold searches and the sweeps of the sizing study. A DETFF that misses its
``capture_range`` row in the whole sign-off run lists the combinations of
that run in ``capture_misses``, and section 1 of its datasheet names them.
Every deck writes its
instance lines from the ports, so the order of the ports in the
description must be the order of the netlist's subcircuit. A unit test
writes a DETFF's decks from a description whose ports come in another order
and checks every instance line.

The library's one cell list is in ``tcl/library.tcl``. The characterised
cells are those of the list whose description is of a kind that the
characteriser measures (combinational, tie or DETFF): inv_x2, buf_x4,
tiehilo, detff_jk_x1 and detff_pe_x1. They are characterised at typ and
slow, the specification's corners (section 5), into
``lib/kadet_typ_1p20V_25C.lib`` and ``lib/kadet_slow_1p08V_125C.lib``.

-----------------------
2. Grids and thresholds
-----------------------

The thresholds are the kit's: delays from 50% of the input to 50% of the
output, slews from 20% to 80%, with ``slew_derate_from_library`` of 1. An input
edge is a straight ramp whose 20% to 80% time is the table's slew, so the ramp
lasts the slew over 0.6. Each delay, slew and energy table has 7 slews by 7
loads, as in the following table.

=============  =====================================  ======================================
Cells          Slews (ns)                             Loads (pF)
=============  =====================================  ======================================
inv_x2         the kit's, 0.0186 to 2.5074            the kit's x1 loads times 2, to 0.6
buf_x4         the kit's, 0.0186 to 2.5074            the kit's x1 loads times 4, to 1.2
DETFF          0.0186 to ``max_transition``, by a     0.001, then the kit's x1 loads scaled
               constant ratio                         to end at ``max_capacitance``
=============  =====================================  ======================================

A DETFF's constraint tables have 3 by 3 points: the first, fourth and last
slew of its grid for D (``constrained_pin_transition``) and for CK
(``related_pin_transition``). The characteriser refuses a grid whose slews or
loads do not rise, and stored DETFF results whose last load lies past
``max_capacitance``.

The Liberty follows the kit's conventions. Each cell carries a
``cell_footprint`` from its description (inv, buf, tiehilo, detff_jk and
detff_pe). The templates are named by table size and hold their variables
only, and every table gives its own ``index_1``, and ``index_2`` where it
has two, as the kit's tables do. The templates are listed in the following
table.

=====================  ==================================  ===============================
Template               Variables                           Tables
=====================  ==================================  ===============================
``timing_delay_7x7``   input_net_transition,               delays and slews
                       total_output_net_capacitance
``power_7x7``          input_transition_time,              internal energy of an output
                       total_output_net_capacitance
``passive_power_7x1``  input_transition_time               internal energy of a DETFF's CK
``constraint_3x3``     constrained_pin_transition,         setup and hold
                       related_pin_transition
``mpw_constraint_1``   constrained_pin_transition          ``min_pulse_width``
=====================  ==================================  ===============================

------------------------
3. Clock-to-Q and energy
------------------------

One transient serves each grid point of a DETFF. CK starts high and makes seven
edges a half period apart, and D is set half way between edges, so that the
edges give, in turn, Q at 0, CK rise to Q rise, CK fall to Q fall, a rise that
stores the value already held, CK fall to Q rise, CK rise to Q fall and a fall
that stores the value already held. The four clock-to-Q arcs of one grid point
therefore come from one transient. The half period is 3 ns plus three input
ramps plus 25 ns for each pF of load, so Q settles before the next edge.

The Liberty ``rising_edge`` arc on Q holds the CK rise to Q rise and rise to Q
fall tables, and the ``falling_edge`` arc the two of the falling edge. A
combinational cell's transient moves its input up and then down, once.

Internal energy is the supply's charge over the half period that follows an
edge, times VDD, less the mean leakage over that time. Where the output rises,
the load's C V squared, which the supply delivers to it, is taken off as well,
so a rise and a fall together leave out exactly the load's share. The DETFF's
``rise_power`` and ``fall_power`` on Q are the means of its two rising and two
falling edges. The CK pin's own energy comes from the two edges that store the
value already held, at the lightest load, and D's from the moves of D between
edges, at the first grid point. Pin capacitance is the charge that the pin's
source gave over such an edge, over the swing.

Leakage is the mean supply current over the last tenth of a 400 us transient
in each static state, with the inputs at their levels and Q and the latch
nodes of the description started at theirs by ``.ic``. That transient has a
maximum step of 20 us, since it has no edge to resolve. A DETFF is taken in
all eight states of CK, D and Q. A DC operating point with only these nodes
set found detff_jk_x1's latch at mid-rail at the slow corner (12 uW), and
detff_pe_x1 with Q at 1 and D at 0 settles over about 100 us: node b, which
M17 charges only to a threshold below VDD, drifts up, and the leakage read
1.9 nW after 10 us against 2.7 nW settled at the typical corner.

-------------------------------
4. Setup, hold and pulse width
-------------------------------

Setup and hold come from bisection over trials. A trial starts with an edge
that stores the opposite value, then makes the edge under test, with D moving
to the value under test the setup time before it, or leaving that value the
hold time after it. A trial fails when any of the following holds:

- Q does not cross 50% towards the captured value, or crosses later than 1.1
  times the clock-to-Q of a reference trial at the same slews with D far from
  the edge.
- Q crosses 50% a second time.
- Q is not within 10% of the captured value's rail at the end of the trial.

The third rule matters for a pulsed cell. Its latch is open for the whole
pulse, so D leaving the captured value shortly after the edge passes to Q
late, after Q has switched on time, and the cell then stores the wrong value.
Push-out alone would give about half the real hold (design review, finding 4).
The case ``tests/cases/hold`` holds such a trial on detff_jk_x1, and the unit
tests judge it a failure.

Each table's first point is searched in 12 steps from the bracket of the cell's
description. The other points follow in a snake through the 3 by 3 grid, each
searched in 6 steps from a bracket of 64 ps either side of the point before.
Every search first tries both ends of its bracket, and a seeded bracket whose
ends do not fail and pass is widened, doubling its width up to three times. A
search that still has no bracket, a search with another count of steps, or a
reference trial that does not store its value stops the session. The figure
written is the passing end of the final bracket, within 0.5 ps at the first
point and 2 ps at the others.

The ``min_pulse_width`` of a DETFF is the shortest CK level, high or low,
at which the edge that opens the level still writes both values. It is
searched at the first constraint slew (18.6 ps) with two instances in one
transient, one that writes a 1 and one that writes a 0 at the edge that
opens a level of width w. The edge that closes the level follows w later.
Each value was stored opposite by an earlier edge, and D moved well before
the opening edge. A trial passes when both instances pass the trial rule
above, against a reference trial with a 3 ns level at the same load. The
search is a bisection in 12 steps between two ramps (62 ps) and 2.0 ns,
after both ends of the bracket are tried, so each search takes one
reference and 14 trials. The figure found is the passing end of the final
bracket, within 0.5 ps. A level shorter than the limit narrows the pulse
that its opening edge makes, because the XOR of CK and the delayed CK is cut
to the level's width, so the write comes late or is lost.

Each level is searched twice, with the first load of the delay grid (1 fF)
on Q and with the cell's ``max_capacitance`` (105 fF for detff_pe_x1,
265 fF for detff_jk_x1), and the Liberty holds the longer of the two. A
``min_pulse_width`` has no load index, so a timing tool applies it at every
load up to ``max_capacitance``. detff_pe_x1's write of 0 through M18 slows with
the load on Q, because M17 shares node b with Q when the pulse ends, and its
levels are set by the search at ``max_capacitance``. detff_jk_x1's are
set by the search at 1 fF.

The Liberty gives both figures in one ``min_pulse_width`` timing group on
CK, with ``rise_constraint`` for the high level and ``fall_constraint`` for
the low one, each a one-point table at the first constraint slew. The
Verilog models check both levels with ``$width``, and the datasheets list
the figures of both searches and the Liberty's in their section "Pulse
width". The sign-off's pulse-width bench, ``benches/pulse_width.tcl``, tries
each level of the installed Liberty plus 5% or 2 ps, whichever is more, at
10 fF and at ``max_capacitance``, with the same trial rule.

Each trial's verdict is printed with its margins, and the characteriser
judges it again from them with the same rule (``kadet::char::verdict``). A
pulse-width trial is judged for each instance, and passes only when both
pass. A verdict that differs stops the session. So does a pulse-width
search that is missing or repeated, that found no bracket, that took
another count of steps, or whose reference did not store both values.

---------------
5. ngspice runs
---------------

Every ngspice run of the project's Tcl goes through one runner,
``tcl/ngspice.tcl``: the characteriser, the sizing study (``tclsh kadet.tcl
size CELL``), the second simulations of ``tests/runs`` and the hold case
generator. The runner's corners are given in the following table. Where the
specification's locked limits file names a corner, the process, supply and
temperature must agree with it, or the run stops. The limits file names typ
and slow, and the fast corner is run by the sizing study alone.

======  =======  =======  ======  =========================
Corner  Process  VDD (V)  T (C)   Liberty name
======  =======  =======  ======  =========================
typ     tt       1.20     25      ``kadet_typ_1p20V_25C``
slow    ss       1.08     125     ``kadet_slow_1p08V_125C``
fast    ff       1.32     -40     ``kadet_fast_1p32V_m40C``
======  =======  =======  ======  =========================

Each deck opens with the kit's ``cornerMOSlv.lib`` at the corner's process
(``mos_tt``, ``mos_ss`` or ``mos_ff``), ``.temp``, ``.param vdd`` and an
``.include`` of each netlist as it is. Each job runs in its own folder,
whose ``.spiceinit`` sets one thread and ``ngbehavior=hsa`` and loads every
compiled model that the kit's own ``.spiceinit`` loads (psp103, psp103_nqs,
r3_cmc and mosvar). A compiled model that the kit's start-up names and that
is missing stops the run. The runner's job pool runs at most the given
number of jobs at a time and has no time-out, because each deck limits its
own work by count: grid points, search steps and sweep values.

Delay and leakage transients run with ``method=gear trtol=0.15
chgtol=1e-15``, and the trials with ``method=gear trtol=0.15``. With ngspice's default options the slew of
detff_jk_x1's Q at 1 fF came out 25.5 ps, where the sign-off's own run gave
17.2 ps. The chosen options gave 17.3 ps.

The characteriser reads only the lines of the log that start with ``KADET``. A
log with no end record, a record with the wrong count of fields, a field that
is no finite number, a missing grid point or leakage state, or a count of trial
records that differs from the searches' stops the session with one line that
names the log.

--------------
6. Run figures
--------------

The figures of this section come from the runs of the following table.
The pulse widths of section 6.2 come from run G, the first with a search of
each level at both loads.

======  =========================================================================
Run     What was run
======  =========================================================================
A       the CI run of a clean clone at commit 8362715, with ``char`` on 8
        workers on a machine of 8 cores and the whole sign-off run
B       ``char --jobs 2`` at commit 8362715 on the same machine
C       ``char --corner typ,slow`` on the work tree with the pulse-width
        searches, four sessions at a time on a loaded machine of 8 cores
D       ``signoff run signoff/kadet.toml --only liberty,arcs,logic`` on a copy
        of the work tree with the new Liberty installed
E       ``tclsh tests/runs/second.test`` (second-3.1 to second-3.4) on the char
        results stored in the work tree
F       the CI run of a clean clone at commit 3721c4d, with the pulse-width
        searches, ``char`` on 8 workers on a machine of 8 cores and the whole
        sign-off run
G       ``char --corner typ,slow --jobs 8`` on the work tree with each level
        searched at 1 fF and at ``max_capacitance``, on a machine of 8 cores,
        then ``tests/runs/second.test`` on its results
H       ``signoff run signoff/kadet.toml`` on the work tree with the Liberty
        of run G installed
======  =========================================================================

6.1 Run time
~~~~~~~~~~~~

The sessions of run A are given in the following table. Each session's time
is the wall time of its ngspice process, as the progress lines give it, and
the transients are those of that session.

=============  =========  =========  ===============================
Cell           typ (s)    slow (s)   Transients a corner
=============  =========  =========  ===============================
inv_x2         10         10         49 delay, 2 leakage
buf_x4         27         28         49 delay, 2 leakage
tiehilo        0          0          1 leakage
detff_jk_x1    400        389        49 delay, 8 leakage, 72 reference and 716 trials
detff_pe_x1    311        299        49 delay, 8 leakage, 72 reference and 678 or 680 trials
=============  =========  =========  ===============================

The totals of the command in runs A and B are given in the following table.

======  =======  ===========  ===================  ==========================
Run     Workers  Wall time    Sessions             Cell-corners a core-minute
======  =======  ===========  ===================  ==========================
A       8        400 s        24.6 core-minutes    0.41
B       2        14 min 19 s  28.4 core-minutes    0.35
======  =======  ===========  ===================  ==========================

The wall time of run A is that of its longest session. The two DETFFs take
95% of the session time, and most of a DETFF's time goes to the setup and
hold searches. Run B wrote Liberty files, Verilog models and datasheets
identical to those of run A.

The pulse-width searches add four reference transients and 56 trials to
each DETFF session, 14 for each level at each load; runs C and F searched
each level at 1 fF only, with two references and 28 trials. The session
times are given in the following table.

===============================================  ============  ============  ============
Figure                                           Run C         Run F         Run G
===============================================  ============  ============  ============
DETFF session with the pulse-width searches      387 to 469 s  235 to 319 s  500 to 659 s
both pulse-width searches of a DETFF at typ      20 to 26 s    not measured  not measured
===============================================  ============  ============  ============

Run C ran on a loaded machine, and run G ran its sessions 8 at a time while
unit tests ran on the same machine, so their times are not compared with
run A's or F's.

In run C every value of every table that the Liberty of run A holds, at typ
and slow, was identical to run A's, compared group by group, and the
Verilog specify values and datasheet figures of run A were unchanged. The
Liberty files of run G differ, line by line, from those committed before it
in the four ``min_pulse_width`` values of detff_pe_x1 alone; its Verilog
models in detff_pe_x1's two ``$width`` values, and its datasheets in section
5 of the two DETFFs.

6.2 Pulse width
~~~~~~~~~~~~~~~

The pulse-width searches of run G are given in the following table, in ps
at a CK slew of 18.6 ps, with the load on Q of each search, the Liberty's
figure (the longer of the two) and the second simulation that checks it at
typ (section 6.4).

===========  ========  =======  =====  =====  =================
Cell         CK level  Load     typ    slow   Second simulation
===========  ========  =======  =====  =====  =================
detff_jk_x1  high      1 fF     136.3  222.9
detff_jk_x1  high      265 fF   129.7  211.5
detff_jk_x1  high      Liberty  136.3  222.9  second-3.1
detff_jk_x1  low       1 fF     159.9  257.4
detff_jk_x1  low       265 fF   157.1  253.1
detff_jk_x1  low       Liberty  159.9  257.4  second-3.2
detff_pe_x1  high      1 fF     177.4  303.8
detff_pe_x1  high      105 fF   213.4  350.1
detff_pe_x1  high      Liberty  213.4  350.1  second-3.3
detff_pe_x1  low       1 fF     192.6  314.7
detff_pe_x1  low       105 fF   202.1  331.2
detff_pe_x1  low       Liberty  202.1  331.2  second-3.4
===========  ========  =======  =====  =====  =================

At ``max_capacitance`` detff_pe_x1 needs a high level 20% longer than at
1 fF at typ and 15% longer at slow, and a low level 5% longer at both
corners. detff_jk_x1 needs a level 1.7% to 5.1% shorter at 265 fF, so its
Liberty figures are those of run F.

The limits lie well below the pulses of the delay chains, which finding 25
of the KADET design review expected to set them. At typ on the extracted
netlist those pulses last 333 and 380 ps for detff_jk_x1 (cell document
"detff_jk_x1 single-latch DETFF", section 3.8) and 452 and 474 ps for
detff_pe_x1 (cell document "detff_pe_x1 pulsed DETFF", section 3.7).

6.3 Sign-off checks
~~~~~~~~~~~~~~~~~~~

The sign-off's liberty, logic and arcs checks gave the results of the
following table in runs A, D, F and H.

=======  =================  =================  =================  =================
Check    Run A              Run D              Run F              Run H
=======  =================  =================  =================  =================
liberty  62 of 62 passed    62 of 62 passed    62 of 62 passed    62 of 62 passed
logic    25 of 25 passed    25 of 25 passed    25 of 25 passed    25 of 25 passed
arcs     146 of 146 passed  154 of 154 passed  154 of 154 passed  154 of 154 passed
=======  =================  =================  =================  =================

The arcs check simulates every cell again at both corners: delays and slews
at a grid point and at the sharpest bend of each table, setup and hold of
both edges of CK, pin capacitances, energies and three leakage states a
cell. In runs D, F and H it also judged eight pulse items, one for each
level of each DETFF at typ and slow. In run H the item of detff_pe_x1's high
level at typ read "the table gives 213.4 ps at slews CK 18.6 ps; the cell
works at 224.1 ps and is disturbed at 149.4 ps". Another example is "detff_jk_x1/slow/pulse/CK-CK/rise:
the table gives 222.9 ps at slews CK 18.6 ps; the cell works at 235.6 ps and
is disturbed at 156 ps".

6.4 Second simulations
~~~~~~~~~~~~~~~~~~~~~~

Second simulations in ``tests/runs`` check characterised figures after
``char`` in ``make test``. The first three, with their results in run A,
are given in the following table.

=====================================  ======================  ==========================
Figure                                 Characterised           Second simulation
=====================================  ======================  ==========================
inv_x2, typ, supply energy of a rise   0.8712 pJ at 0.6 pF     0.8651 pJ, hand sum of
and a fall, first slew                                         C V squared on Y (0.7%)
detff_jk_x1, typ, hold, CK rise,       329.5 ps                stores at +3%, fails the
D rise, first point                                            trial rule at -3%
detff_jk_x1, typ, setup, CK rise,      -186.4 ps               stores at +3%, fails the
D rise, first point                                            trial rule at -3%
=====================================  ======================  ==========================

The hand sum takes the load and the extracted wiring capacitance on Y
(0.77 fF), and leaves out the drains' junction capacitance. The bound of the
energy test is 10%, and that of the setup and hold tests 3% of the figure or
5 ps, whichever is more. The holds of the two CK edges differ by 29% for a
D rise, so either bound catches an exchanged edge or a factor of 2.

Each of the pulse-width tests second-3.1 to second-3.4 runs a transient of
its own at typ for one level of one DETFF, apart from the characteriser's
decks, with its own supply, CK and D sources for each instance and the load
of the search that set the Liberty's figure (1 fF for detff_jk_x1, 105 fF
for detff_pe_x1). The cell must write both values past the Liberty's figure
and fail the trial rule short of it, with the bound of the setup and hold
tests. All four passed in runs E, F and G. At typ the low level's limit is
17% above the high level's for detff_jk_x1, and 5.3% below it for
detff_pe_x1, more than the margin of the tests. With detff_pe_x1's stored
high and low figures of run G swapped in a trial run, second-3.3 and
second-3.4 failed.

--------------------
7. Limits of the run
--------------------

The fast corner is not characterised, because the specification's sign-off
corners are typ and slow. The ``min_pulse_width`` is searched at the first
constraint slew only, and a tool applies that one point at every CK slew.
It is searched at two loads, 1 fF and ``max_capacitance``, and a load
between them is tried by the sign-off's bench at 10 fF alone. The grids stop at ``max_transition`` and
``max_capacitance``, so a tool that goes past them extrapolates. The
characterisation uses the extracted netlists with capacitance only, as the
sign-off does, so wire resistance is left out. The energy of a DETFF's Q is
the mean of the two clock edges that move it the same way, because Liberty's
``internal_power`` on Q has one table for each direction of Q.
