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
a core (``--jobs`` sets another count). Every session's deck loops over its
grid points and its searches in a ``.control`` block, and ngspice runs with one
thread and a maximum time step of 20 ps. A session's figures are checked and
stored in ``build/char/CORNER/CELL/results``, and the Liberty of a corner is
written from the stored results of every cell, so ``char --write-only``
rebuilds it without a simulation. A missing or stale extracted netlist stops
the command before any session starts.

The characterised cells are inv_x2, buf_x4, tiehilo, detff_jk_x1 and
detff_pe_x1 at the corners of the following table, which are the
specification's.

======  =======  =======  ======  ================================
Corner  Process  VDD (V)  T (C)   Liberty
======  =======  =======  ======  ================================
typ     tt       1.20     25      ``lib/kadet_typ_1p20V_25C.lib``
slow    ss       1.08     125     ``lib/kadet_slow_1p08V_125C.lib``
======  =======  =======  ======  ================================

Each cell is described in ``cells/CELL.tcl``: its ports, inputs and outputs,
its function or, for a DETFF, its clock and data pins, its arcs, and for a
DETFF the ``max_capacitance`` and ``max_transition`` of its sizing study and
the brackets of the first setup and hold searches.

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

-----------------
4. Setup and hold
-----------------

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

Each trial's verdict is printed with its margins, and the characteriser
judges it again from them with the same rule (``kadet::char::verdict``). A
verdict that differs stops the session.

---------------
5. ngspice runs
---------------

The decks load the kit's PSP models from ``cornerMOSlv.lib`` (``mos_tt`` or
``mos_ss``) and include the extracted netlist as it is. Delay and leakage
transients run with ``method=gear trtol=0.15 chgtol=1e-15``, and the trials
with ``method=gear trtol=0.15``. With ngspice's default options the slew of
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

The figures below come from the characterisation in the continuous
integration run of a clean clone at commit 8362715, with 8 workers on a
machine of 8 cores. Each session's time is the wall time of its ngspice
process, as the progress lines give it, and the transients are those of that
session.

=============  =========  =========  ===============================
Cell           typ (s)    slow (s)   Transients a corner
=============  =========  =========  ===============================
inv_x2         10         10         49 delay, 2 leakage
buf_x4         27         28         49 delay, 2 leakage
tiehilo        0          0          1 leakage
detff_jk_x1    400        389        49 delay, 8 leakage, 72 reference and 716 trials
detff_pe_x1    311        299        49 delay, 8 leakage, 72 reference and 678 or 680 trials
=============  =========  =========  ===============================

The sessions add up to 24.6 core-minutes for the 10 cell-corners, or 0.41
cell-corners a core-minute, and the command took 400 s of wall time, the
time of its longest session. The two DETFFs take 95% of it, and of a DETFF's
time the setup and hold searches take most. With ``--jobs 2`` on the same machine and
the same commit the command took 14 min 19 s, its sessions 28.4
core-minutes (0.35 cell-corners a core-minute), and it wrote Liberty files,
Verilog models and datasheets identical to those of the run with 8 workers.

The sign-off's arcs check simulated every cell again at both corners in the
same run and passed all 146 of its items: delays and slews at a grid point
and at the sharpest bend of each table, setup and hold of both edges of CK,
pin capacitances, energies and three leakage states a cell. Its liberty
check passed all 62 items, and its logic check all 25.

Three figures are checked by second simulations in ``tests/runs``, after
``char`` in ``make test``. The table gives the run at commit 8362715.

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

--------------------
7. Limits of the run
--------------------

The fast corner is not characterised, because the specification's sign-off
corners are typ and slow. The grids stop at ``max_transition`` and
``max_capacitance``, so a tool that goes past them extrapolates. The
characterisation uses the extracted netlists with capacitance only, as the
sign-off does, so wire resistance is left out. The energy of a DETFF's Q is
the mean of the two clock edges that move it the same way, because Liberty's
``internal_power`` on Q has one table for each direction of Q.
