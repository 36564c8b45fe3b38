.. ========================================================================
.. template.rst   KADET guard-ringed cell template
.. ========================================================================

=======================
KADET cell template
=======================

-----------
1. Template
-----------

Every KADET cell is 5.04 tall, which is 12 Metal1 tracks of 0.42. A closed
ptap ring surrounds the NMOS and a closed ntap ring surrounds the PMOS. Gate
poly never crosses a ring, because poly over ring Activ would form a
transistor. Each gate therefore has its own poly and poly contact in each
device row, and the two contacts are joined by a vertical Metal1 bar that
crosses both inner ring sides. The VSS and VDD rails are Metal1 and run the
full cell width. Alternate rows are flipped and share rails.

The values in this document are those drawn by the painting procedures in
``tcl/magic/template.tcl`` and proved clean in the kit's DRC (section 7).
All dimensions are in um. The y coordinate is measured from the bottom cell
edge and x from the left cell edge, and W is the cell width. Rule names refer
to the SG13G2 Layout Rules. The ptap is drawn as the Magic type psubdiff and
the ntap as nsubdiff. Magic writes the implants (pSD) and the boundary
(prBoundary) on GDS output from the drawn types.

1.1 Site and tracks
~~~~~~~~~~~~~~~~~~~

The placement site, defined in ``lef/kadet_site.lef``, and the routing grid
are given in the following table.

===============  ==============================  ======================
Item             Value                           Basis
===============  ==============================  ======================
Site             ``kadet_core``, 0.48 x 5.04     Metal2 pitch 0.48
Site class       CORE, SYMMETRY Y
Cell symmetry    X Y
Metal1 tracks    y = k x 0.42                    rails on k = 0 and 12
Metal2 tracks    x = k x 0.48
===============  ==============================  ======================

-----------------
2. Vertical stack
-----------------

The rails, ring sides and device rows are placed at the heights in the
following table. The last column gives the rule that sets each edge, with the
drawn space in parentheses where it differs from the rule.

=======================  ================  ==============================================
Feature                  y                 Governing rule
=======================  ================  ==============================================
VSS rail, Metal1         -0.24 to 0.24     centred on the cell edge
ptap rail side, Activ    -0.18 to 0.18     centred on the cell edge, Cnt.c 0.07 (0.10)
NMOS poly, bottom end    0.33              Gat.c 0.18 end cap, Gat.d 0.07 to the ptap (0.15)
NMOS Activ               0.51 to 1.31      pSD.j 0.30 to the ptap pSD at 0.21, met exactly
NMOS cuts, bottom edges  0.58, 0.92        Cnt.c 0.07, Cnt.b 0.18
NMOS pad, poly           1.38 to 1.68      Cnt.e 0.14 from its cut to the NMOS Activ
ptap inner side, Activ   1.82 to 2.12      Gat.d 0.07 to the pad (0.14), Cnt.c around an island cut
Via1 landing band        2.235 to 2.525    V1.c1 0.05 around a 0.19 Via1, M1.b 0.18
                                           to the pad rows (0.575 and 0.505)
ntap inner side, Activ   2.64 to 2.94      NW.e 0.24 inside the NWell
PMOS pad, poly           3.01 to 3.31      Gat.d 0.07 to the ntap, Cnt.e 0.14 (0.21)
PMOS Activ               3.45 to 4.53      pSD.i 0.30 plus pSD.d1 0.03 to the ntap
                                           (0.51 inner side, 0.33 rail side)
PMOS cuts, bottom edges  3.62, 3.96, 4.30  Cnt.c 0.07, Cnt.b 0.18
PMOS poly, top end       4.71              Gat.c 0.18 end cap, Gat.d 0.07 to the ntap (0.15)
VDD rail, Metal1         4.80 to 5.28      centred on the cell edge
ntap rail side, Activ    4.86 to 5.22      centred on the cell edge, Cnt.c 0.07 (0.10)
=======================  ================  ==============================================

The NMOS row holds at most 0.80 of device width and the PMOS row at most
1.08, and wider devices are split into fingers. The gate length is 0.13
(Gat.a). Source and drain contacts are columns of 0.16 cuts on a 0.34 pitch,
stacked from the rail side. The NMOS source metal therefore ends at y 1.13
and the PMOS source metal begins at 3.57, which leaves room for the pad row.
A pad is a 0.30 x 0.30 poly square around a 0.16 cut (Cnt.d 0.07), centred at
y 1.53 in the NMOS row and 3.16 in the PMOS row. Gates that share an input are
joined by poly along the pad row.

2.1 Wells and implants
~~~~~~~~~~~~~~~~~~~~~~

The NWell and pSD edges are given in the following table. The pSD is written
by Magic from the drawn ptap and PMOS Activ.

================  ==============================  ===================================
Edge              Position                        Governing rule
================  ==============================  ===================================
NWell bottom      y 2.40                          1.09 to the NMOS Activ, the
                                                  specification's widened space
                                                  (NW.d 0.31), and NW.f 0.24 to the
                                                  ptap (0.28)
NWell top         y 5.46                          NW.e 0.24 above the ntap rail side
NWell sides       x -0.24 and W + 0.24            NW.e 0.24 outside the ntap sides
ptap pSD, outer   y -0.21 and 2.15,               0.03 growth around the ring Activ
                  x -0.03 and W + 0.03
ptap pSD, inner   y 0.21 and 1.79,                0.03 growth around the ring Activ
                  x 0.28 and W - 0.28
PMOS pSD          y 3.15 to 4.83                  0.30 beyond the PMOS Activ (pSD.i)
================  ==============================  ===================================

The NWell and the ptap pSD reach past the cell edges. In a placed row they
merge with those of the cells beside, above and below.

-------------------
3. Horizontal rules
-------------------

The ring sides and the device pitch are set from the left cell edge as in the
following table. The same spaces apply at the right edge.

======================  ============  ==============================================
Feature                 x             Governing rule
======================  ============  ==============================================
ptap side, Activ        0 to 0.25     pSD.a 0.31 with Magic's pSD growth
ntap side, Activ        0 to 0.15     Act.a 0.15
Device Activ            from 0.46     Act.b 0.21 to the ptap, pSD.d 0.18 to its pSD
First contact column    from 0.53     Cnt.c 0.07
First gate              from 0.80     Cnt.f 0.11
Contacted gate pitch    0.51          Cnt.a 0.16, Cnt.f 0.11 twice, Gat.a 0.13
======================  ============  ==============================================

Abutted ring sides merge to 0.50 (ptap) and 0.30 (ntap). The ptap sides are
wider than Act.a needs because the sign-off checks each cell alone. A 0.15
side would carry only 0.21 of pSD and break pSD.a.

-------
4. Taps
-------

4.1 Rail contact rows
~~~~~~~~~~~~~~~~~~~~~

Each ring is tied to its rail by a row of 0.16 cuts centred on the cell edge
line, one at every site centre (x = 0.24 + k x 0.48). The ptap row lies at
y -0.08 to 0.08 and the ntap row at 4.96 to 5.12. Because the cuts sit on site
centres, the cuts of the flipped row above or below fall on the same spots in
every flip. Any other pattern lets the cuts of the two rows overlap in part,
and the merged shapes read as short contact bars. In a trial abutment run, a
0.36 pitch starting 0.24 from the left edge gave 18 CntB.a1 errors and 15
CntB.b errors.

4.2 Tap islands
~~~~~~~~~~~~~~~

LU.d and LU.d1 allow no tie Activ more than 6.00 from a contact. The rail rows
alone leave the middle of a long inner side too far away, and a test ring
without islands broke LU.d1 at a width of 9.60. Each inner ring side therefore
carries tap islands. An island is one 0.16 cut under a 0.30 x 0.30 Metal1
square, centred on the side (y 1.97 on the ptap and 2.79 on the ntap), at an x
where no crossing bar passes.

Every cell, fill cells included, must place its islands so that no point of an
inner side is more than 4 from an island or from the rail contacts at the
cell's own edges. Abutment only adds contacts, so every placement stays inside
the rule. The logic cells carry one island on each inner side, at x 1.84 in
``inv_x2``, 3.60 in ``buf_x4`` and 1.055 in ``tiehilo``, and
``detff_pe_x1`` carries three, at x 3.30, 8.19 and 12.15. ``detff_jk_x1``
carries two on each side, at x 3.40 and 11.245 on the ptap side and at x 3.40
and 8.62 on the ntap side. The fill cells and
``antenna_3`` carry none, because no point of their ring Activ is farther
than 2.6 from a rail contact. An island is also kept
at least 0.18 in x from every landing (section 5.2) and from the pad metal of
both rows, which lies 0.16 (NMOS) and 0.09 (PMOS) from it in y.

-------
5. Pins
-------

5.1 Ports
~~~~~~~~~

A LEF port holds all the Metal1 of its net: the bars, pads, drain columns and
landings of a signal, and the rail, source columns and tap islands of VDD
and VSS, and the Metal2 straps of section 5.3 where the net has any. Only the
metal of internal nets is written as obstruction, and no obstruction touches
a port. Magic's ``lef write`` gives this when it is run
without ``-pinonly``. It also writes the GatPoly of a gate net into the port,
and the build step drops every GatPoly shape, as the kit's own LEF has none.
``tclsh kadet.tcl pins`` holds every committed LEF to these rules.

5.2 Via1 landings
~~~~~~~~~~~~~~~~~

A Via1 is a 0.19 cut with Metal1 around it of 0.01 on two opposite sides and
0.05 on the other two (the kit's technology LEF), so it needs a Metal1 area of
at least 0.21 x 0.29 in either orientation. Every signal pin carries a landing
of 0.26 x 0.29 or larger, centred on a Metal2 track (x = k x 0.48). The
landings of crossing and output bars lie in the band from y 2.235 to 2.525
between the inner ring sides, which every such bar passes. The band is 0.115
from the islands above and below it, so an island is placed at least 0.18 in
x from every landing.

The signal pins of the drawn cells are given in the following table, with the
landing's extent and the Metal2 track at its centre.

===========  ===  =========  =============  =============  =============
Cell         Pin  Direction  Landing x      Landing y      Track
===========  ===  =========  =============  =============  =============
inv_x2       A    input      0.35 - 0.61    2.235 - 2.525  0.48
inv_x2       Y    output     0.83 - 1.20    2.235 - 2.525  0.96
buf_x4       A    input      0.35 - 0.61    2.235 - 2.525  0.48
buf_x4       X    output     2.06 - 3.24    2.235 - 2.525  2.40 and 2.88
tiehilo      HI   output     0.35 - 0.69    3.900 - 4.190  0.48
tiehilo      LO   output     1.55 - 2.05    0.600 - 0.890  1.92
antenna_3    A    input      0.35 - 0.80    2.235 - 2.525  0.48
detff_pe_x1  D    input      8.99 - 9.27    2.235 - 2.525  9.12
detff_pe_x1  CK   input      0.35 - 0.61    2.235 - 2.525  0.48
detff_pe_x1  Q    output     11.39 - 11.82  2.235 - 2.525  11.52
detff_jk_x1  D    input      8.99 - 9.27    2.235 - 2.525  9.12
detff_jk_x1  CK   input      0.35 - 0.61    2.235 - 2.525  0.48
detff_jk_x1  Q    output     12.23 - 12.61  2.235 - 2.525  12.48
===========  ===  =========  =============  =============  =============

Every pin of the drawn cells reaches the track grid. The contacted pitch of
0.51 puts the drain columns off the 0.48 grid, so an output landing is widened
from its bar to the nearest free track (``inv_x2`` Y from the bar at x 1.12 to
the track at 0.96). In ``buf_x4`` the landing band also joins the two X bars
(x 2.14 and 3.16). The outputs of ``tiehilo`` do not cross the rings, so their
landings sit on their drain columns, HI in the PMOS row and LO in the NMOS
row. The LO landing takes the track at 1.92 because the VSS column at x 1.12
leaves only 0.11 of space on the side of the track at 1.44.

5.3 Metal2 straps
~~~~~~~~~~~~~~~~~

A cell whose nets can't all be joined on Metal1 without one bar cutting
another off joins them with horizontal Metal2 straps, each with a Via1 at
every end. The XOR of ``detff_pe_x1`` takes CK and n1 from one end of the
delay chain and n3 and n4 from the other, and its sources swap rows, so that
cell carries seven internal straps and one on each pin. ``detff_jk_x1`` has
the same delay chain and XOR, and joins its latch node a on two more straps. The straps lie on
the six tracks of the following table, chosen so that a Via1 lands on a
contact column or a bar and two straps on neighbouring tracks keep Metal2.b
(0.21).

=====  ====  =====================================
Track  y     Via1 lands on
=====  ====  =====================================
n0     0.66  NMOS contact columns, lowest cut
n1     1.07  NMOS columns and bars, above the cuts
ring   1.95  bars over the ptap inner side
band   2.38  bars and landings in the band
p1     3.97  PMOS columns and bars
p0     4.38  PMOS contact columns, top cut
=====  ====  =====================================

The Metal1 around a Via1 is 0.21 x 0.29, longer in y. A strap's Metal2 is
0.20 wide and reaches 0.145 past its outer vias. Straps of a pin are part of
its LEF port, and those of internal nets are obstruction, so a router sees
the Metal2 that a cell uses. No strap comes nearer than 0.335 to a cell edge.

Magic's LEF writer leaves the Via1 cuts out. In the first routed block a
router's Via1 that half overlapped a strap's own Via1 on the Q pin of
``detff_pe_x1`` broke V1.a and M2.c1 in four places, so the build step
writes each via1 area of the layout into the LEF as the 0.19 cut that GDS
output makes in it. A cut goes under the port whose Metal2 holds it, and
every other cut goes under the obstruction. A via1 area other than one
0.20 x 0.20 via, or a cut under no Metal2 of the LEF, stops the step.

--------------
6. Cell widths
--------------

Every cell is a whole number of sites wide. The widths of the library's cells
are given in the following table, beside the kit's cells of the same function.
The areas are the figures reported by the sign-off's lvs check.

===========  =========  ============  ======  =============================  =======
Cell         Sites      Size          Area    Kit cell                       Area
===========  =========  ============  ======  =============================  =======
inv_x2       5          2.40 x 5.04   12.096  sg13g2_inv_2                   7.2576
buf_x4       9          4.32 x 5.04   21.773  sg13g2_buf_4                   14.5152
tiehilo      5          2.40 x 5.04   12.096  sg13g2_tiehi and sg13g2_tielo  14.515
fill_1       1          0.48 x 5.04   2.4192  sg13g2_fill_1                  1.8144
fill_2       2          0.96 x 5.04   4.8384  sg13g2_fill_2                  3.6288
antenna_3    3          1.44 x 5.04   7.2576  sg13g2_antennanp               5.4432
detff_jk_x1  27         12.96 x 5.04  65.318  sg13g2_dfrbpq_1                48.989
detff_pe_x1  26         12.48 x 5.04  62.899  sg13g2_dfrbpq_1                48.989
detff_pe_x2  not drawn
detff_up_x1  not drawn
detff_2l_x1  not drawn
clkbuf_x4    not drawn
nand2_x1     not drawn
nor2_x1      not drawn
xor2_x1      not drawn
mux2_x1      not drawn
===========  =========  ============  ======  =============================  =======

Areas are in um2. The kit's ``sg13g2_tiehi`` and ``sg13g2_tielo`` are 7.2576
each, and ``tiehilo`` replaces the pair.

---------------
7. Verification
---------------

The template was proved by the sign-off command
``signoff run signoff/kadet.toml`` on the seven drawn cells. The layout checks
it ran, both in the kit's KLayout deck, are given in the following table.

=========  ==================================================  ======
Check      Scope                                               Errors
=========  ==================================================  ======
drc        each cell alone                                     0
abutment   the drawn cells side by side in pairs, in every     0
           flip, in rows that share rails
=========  ==================================================  ======

In the abutment check, each cell meets itself and a sample of the others above
and below. The density rules were not run on single cells, and antenna rules
are not run by the drc check. The planted fault ``fill_1_ntap_sides`` draws
the ntap ring of ``fill_1`` with two 0.15 sides, as in the wider cells, and
the drc check catches it as Act.b (section 10.1).

The specification fixes every cell's height at exactly 5.04. The sign-off's
spec check takes the height from the bounding box of all drawn shapes, which
is 5.70 here because the rails and the NWell reach past the cell edge, so that
row stays on the pending list with a reason that starts with 'tool:'. In its
place, ``tclsh kadet.tcl heights`` compares each committed LEF's SIZE with the
specification's height row and its width with the site, and the sign-off's lef
check holds the LEF SIZE to the layout's outline. The specification has no
height row for ``antenna_3``, which is held to the one height that all the
rows give, 5.04.
Both checks pass for the seven drawn cells.

The pin rules of section 5 are held by ``tclsh kadet.tcl pins``, which
``make test`` runs on every committed LEF. It fails a signal pin that has no
single Metal1 rectangle holding a Via1 with its enclosures on a Metal2 track,
and any Metal1 obstruction that touches a port. All ten signal pins pass.

---------------------------
8. Cells beside the kit's
---------------------------

8.1 Benches
~~~~~~~~~~~

Each logic cell is simulated beside its counterpart in the kit on one bench,
both on the netlists that ``signoff extract`` writes from their layouts
(C only). The benches are ``benches/buf_x4_kit.sp``,
``benches/inv_x2_kit.sp`` and ``benches/tiehilo_kit.sp``, and the sign-off's
spec check runs them at typ and slow. The antenna cell has benches of its own
(section 8.6), and the fill cells hold no device to simulate (section 8.7). Each instance has its own supply and
input source. The input rises at 1 ns and falls at 3 ns, rail to rail in
50 ps, which is 30 ps from 20% to 80%. The figures are defined in the
following table.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
delay              input 50% to output 50%, named by the output edge
slew               output 20% to 80%
input capacitance  charge from the input source over the rising edge, over VDD
energy             supply energy of one rise and one fall, less C V squared
                   of the 5 fF load
leakage            mean static supply power with the input low and high, read
                   in the transient 50 ps before each input edge
tie leakage        static supply power at the operating point
=================  ==========================================================

The tie cells are read at the operating point because a transient read at
2 ns gave 19 nW for a kit tie cell whose Liberty leakage is 58 pW. Its
diode-connected gate node settles in subthreshold over microseconds.

The spec rows ``buf_x4_kit_*`` and ``inv_x2_kit_*`` in ``signoff/kadet.toml``
bound every delay and slew ratio (KADET over kit) at 1.05, at typ and slow,
and ``tiehilo_kit_leakage`` bounds the tie cell's leakage ratio at 1.05. All
are met. The figures below come from the whole sign-off run
(``signoff run signoff/kadet.toml``, which ``make test`` starts), read from
the bench logs in ``build/signoff/kadet-whole/spec``. Times are in ps,
capacitance in fF, energy in fJ, leakage in pW and area in um2.

8.2 buf_x4 and sg13g2_buf_4
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stage of ``buf_x4`` had one 1.08 PMOS, and on this bench its fall
delay was 1.28 times the kit's at 5 fF (typ). It now has two PMOS fingers
(2 x 1.08), which fill the gap that the NMOS row keeps between its stages, so
the cell is still 9 sites wide. The output stage is unchanged. The figures
are given in the following table.

==================  ======  ======  =====  ======  ======  =====
Figure              typ                    slow
------------------  ---------------------  ---------------------
                    KADET   kit     ratio  KADET   kit     ratio
==================  ======  ======  =====  ======  ======  =====
rise delay, 5 fF    69.0    69.5    0.993  104.9   105.8   0.992
fall delay, 5 fF    54.6    61.9    0.883  79.4    90.6    0.876
rise delay, 20 fF   82.9    83.3    0.996  126.6   127.3   0.995
fall delay, 20 fF   65.4    74.0    0.884  96.6    110.0   0.878
rise slew, 5 fF     20.4    20.6    0.992  32.3    32.6    0.990
fall slew, 5 fF     15.2    17.7    0.860  24.1    28.0    0.861
rise slew, 20 fF    34.2    33.8    1.011  53.4    52.9    1.010
fall slew, 20 fF    25.0    28.3    0.882  40.1    45.4    0.883
input capacitance   4.99    4.13    1.207  4.81    3.99    1.207
energy, 5 fF        33.1    31.8    1.042  26.7    25.5    1.044
leakage             317     298     1.065  1739    1634    1.064
area                21.773  14.515  1.500  21.773  14.515  1.500
==================  ======  ======  =====  ======  ======  =====

The second input finger costs 21% more input capacitance than the kit's
buffer, and makes the fall 12% faster.

8.3 inv_x2 and sg13g2_inv_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the inverter are given in the following table.

==================  ======  ======  =====  ======  ======  =====
Figure              typ                    slow
------------------  ---------------------  ---------------------
                    KADET   kit     ratio  KADET   kit     ratio
==================  ======  ======  =====  ======  ======  =====
rise delay, 5 fF    28.1    27.3    1.029  37.5    36.2    1.035
fall delay, 5 fF    24.7    25.5    0.972  32.6    33.7    0.965
rise delay, 20 fF   50.1    48.5    1.033  72.1    69.5    1.037
fall delay, 20 fF   40.4    42.4    0.952  58.5    62.0    0.944
rise slew, 5 fF     17.9    17.5    1.024  25.8    24.8    1.040
fall slew, 5 fF     13.0    13.6    0.950  18.4    19.8    0.928
rise slew, 20 fF    47.7    46.0    1.037  73.8    71.2    1.037
fall slew, 20 fF    31.4    34.1    0.920  52.1    56.7    0.919
input capacitance   6.48    5.98    1.084  6.24    5.74    1.087
energy, 5 fF        5.51    5.39    1.022  4.74    4.62    1.025
leakage             91.3    91.5    0.997  600     603     0.996
area                12.096  7.258   1.667  12.096  7.258   1.667
==================  ======  ======  =====  ======  ======  =====

The rise is 3% to 4% slower than the kit's, because two 1.08 PMOS fingers
give 2.16 of width against the kit's 2.24.

8.4 tiehilo and the kit's two tie cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tiehilo`` replaces ``sg13g2_tiehi`` and ``sg13g2_tielo`` together. Its
figures beside the pair are given in the following table. Both sides hold
their outputs within 0.01 mV of the rails.

==================  ======  ======  =====  ======  ======  =====
Figure              typ                    slow
------------------  ---------------------  ---------------------
                    KADET   kit     ratio  KADET   kit     ratio
==================  ======  ======  =====  ======  ======  =====
leakage             37.5    107.5   0.349  9.39    24.1    0.389
area                12.096  14.515  0.833  12.096  14.515  0.833
==================  ======  ======  =====  ======  ======  =====

8.5 Cross-check against the kit's Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Liberty was read as a cross-check of the bench only, never as a
reference for the spec rows. Its tables of ``sg13g2_buf_4`` were
interpolated linearly at a 30 ps input slew (its index is the 20% to 80%
time, with ``slew_derate_from_library`` 1) and at 5 and 20 fF, between its
load points of 1 and 93.6 fF. The input capacitance is its ``capacitance``
of A, the energy the sum of its ``rise_power`` and ``fall_power`` at 5 fF,
and the leakage its ``cell_leakage_power``. These values are set beside the
bench's figures for the kit's buffer, and the tie cells' Liberty leakage
beside the bench's, in the following table.

=======================  ===========  =====  ===========  =====
Figure                   typ                 slow
-----------------------  ------------------  ------------------
                         kit Liberty  bench  kit Liberty  bench
=======================  ===========  =====  ===========  =====
rise delay, 5 fF         80.2         69.5   120.1        105.8
fall delay, 5 fF         70.7         61.9   102.4        90.6
rise delay, 20 fF        92.5         83.3   139.2        127.3
fall delay, 20 fF        81.1         74.0   119.2        110.0
rise slew, 5 fF          23.4         20.6   36.5         32.6
fall slew, 5 fF          19.7         17.7   30.5         28.0
rise slew, 20 fF         37.6         33.8   58.3         52.9
fall slew, 20 fF         30.6         28.3   48.4         45.4
input capacitance        3.70         4.13   3.46         3.99
energy, 5 fF             36.0         31.8   28.3         25.5
leakage                  337          298    1653         1634
tie leakage, both cells  115.9        107.5  26.9         24.1
=======================  ===========  =====  ===========  =====

Every Liberty figure lies within 16% of the bench's, and each keeps the
bench's order of rise and fall and of typ and slow, so the bench has no edge
swapped and no factor of 2 in any of its kinds of figure. The interpolated
delays are 9% to 15% above the bench, which is why the spec rows compare
both cells on one bench and never with the kit's tables.

8.6 antenna_3 and sg13g2_antennanp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both antenna cells hold an N+ diode to VSS and a P+ diode to VDD on pin A,
so both diodes are reverse biased while A stays between the rails.
``benches/antenna_3_kit.sp`` gives the input capacitance as charge over
swing from 0 to VDD, by Simpson's rule over the small-signal capacitance at
five input biases (0, 1/4, 1/2, 3/4 and 1 of VDD) from an AC analysis at
1 MHz. ``benches/antenna_3_kit_leakage.sp`` gives the mean static power with
A low and high, from the supply and the input source together, at the
operating point.

The charge of a transient can't be used with these diodes. The kit's
``dantenna`` model carries a transit time of 700 ns and a soft breakdown,
and in a transient ngspice 45 gives a 0.61 um2 ``dantenna`` a steady 3.1 uA
at 1.2 V of reverse bias, against 85 pA at the operating point. Dropping the
transit time, the breakdown or the series resistance from a copy of the
model cuts that current below 0.4 nA, so it comes from the model's charge
terms in the transient and not from the junction. A first version of the bench read 6.5 fF for ``antenna_3`` this
way.

The spec rows ``antenna_3_kit_cin`` and ``antenna_3_kit_leakage`` bound both
ratios at 1.05, at typ and slow. Both are met. The figures come from the whole
sign-off run (``signoff run signoff/kadet.toml``) and are given in the
following table, with capacitance in fF, leakage in pW, diode area in um2
(each cell's ANTENNADIFFAREA) and cell area in um2.

==================  ======  ======  =====  ======  ======  =====
Figure              typ                    slow
------------------  ---------------------  ---------------------
                    KADET   kit     ratio  KADET   kit     ratio
==================  ======  ======  =====  ======  ======  =====
input capacitance   1.950   1.976   0.987  2.209   2.250   0.982
capacitance, A low  1.910   1.901   1.004  2.004   2.003   1.000
leakage             55.3    55.3    1.000  369     369     1.000
diode area          1.714   2.015   0.851  1.714   2.015   0.851
area                7.258   5.443   1.333  7.258   5.443   1.333
==================  ======  ======  =====  ======  ======  =====

The capacitance with A low was checked by hand at typ from the kit's model
cards. The N+ diode (0.52 x 1.22) sits at zero bias and gives 0.594 fF of
area and 0.063 fF of perimeter capacitance. The P+ diode (0.72 x 1.50) is
reverse biased by 1.2 V and gives 0.642 and 0.136 fF. The wiring that
``signoff extract`` writes adds 0.164 fF to VDD and 0.310 fF to VSS. The sum
is 1.910 fF, as the bench gives.

The leakage of the two cells is equal, so its ratio says nothing about their
diodes. At 1.2 V the reverse current of the model is its soft-breakdown
term, which ngspice 45 does not scale with the diode's area. An operating
point of the ``darea`` model alone, with gmin set to 1e-18, gave 85.0 pA for
areas of 0.61, 0.63 and 1.2 um2. The rest of the 88.6 pA that the bench
reads with A high, and all of the 3.6 pA with A low, is ngspice's gmin of
1e-12 S across the three parts of each diode. The kit's Liberty gives
``sg13g2_antennanp`` a leakage of 4.32 pW at typ.

8.7 Fill cells and the kit's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither the fill cells nor the kit's ``sg13g2_fill_1`` and ``sg13g2_fill_2``
hold a device, so no bench runs them. Their extracted netlists hold only the
wiring capacitance, and neither extraction holds the junction between NWell
and substrate, so both leak nothing in simulation. The figures from
``signoff extract`` on each cell are given in the following table, with
capacitance in fF and area in um2.

=============================  ======  ======  =====
Figure                         KADET   kit     ratio
=============================  ======  ======  =====
fill_1, VDD to VSS             0.048   0.057   0.846
fill_1, area                   2.419   1.814   1.333
fill_2, VDD to VSS             0.079   0.079   1.000
fill_2, area                   4.838   3.629   1.333
=============================  ======  ======  =====

The extraction of each kit fill cell also holds a floating net, with
0.056 fF (``sg13g2_fill_1``) and 0.114 fF (``sg13g2_fill_2``) to VDD in
series with 0.119 and 0.161 fF to VSS.

8.8 detff_pe_x1 and sg13g2_dfrbpq_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/detff_pe_x1_kit.sp`` runs the pulsed DETFF beside the kit's
flip-flop at the same data rate, the DETFF clocked at half the frequency.
Its figures and ratios are in the ``detff_pe_x1`` cell document, section 7,
and its spec rows ``detff_pe_x1_kit_*`` are stretch rows that print the
ratios without gating. The main ratios of the whole sign-off run are given
in the following table (DETFF over kit).

==================  =====  =====
Figure              typ    slow
==================  =====  =====
CK rise to Q rise   1.683  1.738
CK rise to Q fall   2.097  2.358
CK capacitance      2.403  2.434
energy, same bits   1.099  1.084
leakage             1.110  1.324
area                1.284  1.284
==================  =====  =====

8.9 detff_jk_x1 and sg13g2_dfrbpq_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/detff_jk_x1_kit.sp`` is the same testbench with the single-latch
DETFF. Its figures and ratios are in the ``detff_jk_x1`` cell document,
section 7, and its spec rows ``detff_jk_x1_kit_*`` are stretch rows as well.
The main ratios of the whole sign-off run are given in the following table
(DETFF over kit).

==================  =====  =====
Figure              typ    slow
==================  =====  =====
CK rise to Q rise   1.732  1.786
CK rise to Q fall   1.661  1.692
CK capacitance      2.373  2.405
energy, same bits   1.156  1.145
leakage             1.083  1.452
area                1.333  1.333
==================  =====  =====

--------------
9. Pin access
--------------

The pin-access trial places one netlist of about 40 instances (inverter
chains, a buffer tree and tie cells) once on KADET cells and once on the
kit's cells, at a utilisation of 0.50, and routes both in OpenROAD on Metal2
to Metal5 with one thread and no Liberty. It is started by
``bash tests/pin_access/run.sh``, which runs each side twice, stops if the
figures differ, and writes ``build/pin_access/summary.txt``. The access points
are those that the detailed router found for the pins of its unique
instances (6 on each side). The trial is not a sign-off check and is not run
in CI.

The figures of the committed LEFs, and of the LEFs before the repair (the
same command with ``KADET_LEF_DIR`` set to a folder of those files), are given
in the following table.

========================================  ============  ============  ======
Figure                                    KADET before  KADET now     kit
========================================  ============  ============  ======
signal pins                               80            80            80
pins of the unique instances              12            12            10
access points on those pins               46            104           134
access points per pin                     3.83          8.67          13.40
pins without an access point              0             0             0
violations after the first route pass     12            6             1
violations after the last pass            0             0             0
========================================  ============  ============  ======

Every first-pass violation on KADET cells is a same-net Metal2 spacing
fault, and on the kit's cells one Metal2 short. All were cleared by the
second pass. The whole-net ports and the landings more than doubled the
access points and halved the first-pass violations. KADET still has about two
thirds of the kit's access points per pin. Its landings are single spots on a
Metal2 track, while the kit's pins are 0.26 bars with pads, but the cause was
not probed further.

---------------------------------
10. Row fill and antenna repair
---------------------------------

10.1 Fill cells
~~~~~~~~~~~~~~~

``fill_1`` and ``fill_2`` hold the template's rails, both tap rings with
their rail contact rows, and the NWell, and no device. Their LEFs carry
``CLASS CORE SPACER``, their netlists have the ports VDD and VSS only, and
their Verilog modules are empty. In the one-site ``fill_1`` the two ntap
sides would stand 0.18 apart, under Act.b (0.21), so its ntap ring is drawn
as one block from y 2.64 to 5.22. Its ptap sides (0.25 each) overlap and
form one block from y -0.18 to 2.12. In ``fill_2`` both rings keep their
openings, 0.46 of Activ and 0.40 of pSD in the ptap ring, which meet Act.b
and pSD.b (0.31).

10.2 Row gaps
~~~~~~~~~~~~~

Every row gap of a KADET block must be filled with ``fill_1``, ``fill_2``
or ``antenna_3``. The kit's deck derives nBuLay from NWell shrunk by 1.495
and grown by 0.495. A lone row's NWell is 3.06 tall and leaves a strip of
1.06, while the NWell of two rows that share a VDD rail leaves a wider one.
Where a gap in one row does not line up with a gap in the other, the two
strips form a notch 1.16 apart, under NBL.b (1.5). A placed trial block of
43 instances gave 2 NBL.b errors in the kit's deck before any wire was
added, and NWell bands drawn along every row cleared them. The fill cells
keep the NWell, the rails and both rings continuous across a gap, so a
filled row has no such notch. An empty gap of two sites also breaks NW.b,
because the NWell of its neighbours leaves 0.48 of space against 0.62.

``bash tests/fill/run.sh`` is a trial of two rows that share a VDD rail, the
upper one flipped, written by Magic and checked by the kit's ``run_drc.py``
(main and extra rules, no density rules, one thread). In the lower row a
gap of two sites and one of one site lie beside a gap of three sites in the
upper row, whose NWell edge is 1.44 away in x. The marker counts of the
trial, read from its ``build/fill/summary.txt``, are given in the following
table.

=============================================  =========  =====  ====  =====
Case                                           Instances  NBL.b  NW.b  Other
=============================================  =========  =====  ====  =====
gaps left empty                                6          2      1     0
gaps filled with fill_2, fill_1 and antenna_3  9          0      0     0
=============================================  =========  =====  ====  =====

The two NBL.b markers lie between the gaps, where the strips' edges at
y 4.46 and 5.62 stand 1.16 apart. With the upper gap 3.84 away in x, a first
layout of the trial gave no NBL.b marker, so the notch forms only where the
gaps of the two rows are close. The trial is not a sign-off check and is not
run in CI. The routed block's sign-off on its merged GDS is the check of the
fill in a real block.

10.3 Antenna diode
~~~~~~~~~~~~~~~~~~

``antenna_3`` is three sites wide and holds two diodes on pin A, an N+ diode
in the substrate inside the ptap ring and a P+ diode in the NWell inside the
ntap ring. Magic writes the DIODE marker (99/31) over both, and the
extraction gives them as ``dantenna`` and ``dpantenna``. The LEF carries
``CLASS CORE ANTENNACELL`` and the ANTENNADIFFAREA of A. The diodes fill the
ring openings up to the rules in the following table.

==============  ============  =============  ==========================================
Feature         x             y              Governing rule
==============  ============  =============  ==========================================
N+ diode        0.46 - 0.98   0.39 - 1.61    Act.b 0.21 to the ptap, pSD.d 0.18 to its
                                             pSD
N+ cuts         0.64 - 0.80   0.58 - 1.42    three cuts, Cnt.c 0.07, Cnt.b 0.18
P+ diode        0.36 - 1.08   3.15 - 4.65    pSD.c 0.18, which Magic grows, plus
                                             pSD.d1 0.03 to the ntap
P+ cuts         0.47 - 0.97   3.31 - 4.49    two columns of four cuts
A, bar          0.64 - 0.80   0.53 - 3.26    crosses both inner ring sides
A, landing      0.35 - 0.80   2.235 - 2.525  Via1 on the Metal2 track at 0.48
==============  ============  =============  ==========================================

The diode areas are given beside the kit's ``sg13g2_antennanp`` in the
following table, in um2. The kit's LEF gives ANTENNADIFFAREA 2.0154 on
Metal1.

======  ===========  =====  ===========  =====  =====
Diode   antenna_3           antennanp
------  ------------------  ------------------  -----
        Size         Area   Size         Area   Ratio
======  ===========  =====  ===========  =====  =====
N+      0.52 x 1.22  0.634  0.78 x 0.78  0.608  1.043
P+      0.72 x 1.50  1.080  1.05 x 1.34  1.407  0.768
both                 1.714               2.015  0.851
======  ===========  =====  ===========  =====  =====

Two sites leave no N+ diode, because the ring openings put its Activ 0.04
wide, under Act.a (0.15). Four sites would give 1.00 x 1.22 of N+ and
1.20 x 1.50 of P+, 3.02 in all. The technology LEF allows a cumulative
metal-to-gate ratio of 3200 at 0.16 of diode area, rising by 20000 for each
further um2, so ``antenna_3`` allows 34300 where the kit's cell allows 40300.

``bash tests/antenna/run.sh`` is a trial of OpenROAD's ``repair_antennas``
on ``kadet_core`` rows (OpenROAD 26Q2, one thread, no Liberty). A driver
feeds an ``inv_x2`` at the end of a Metal2 run of about 575, which breaks
the cumulative Metal2 ratio of 200 (236.55 on the global routes). The
figures of the trial, read from its ``build/antenna/summary.txt``, are given
in the following table as nets that break the antenna rules.

=========================================  ======  ========  ======  =========  =======
Repair                                     before  repaired  routed  antenna_3  jumpers
=========================================  ======  ========  ======  =========  =======
none                                       1                 1       0          0
``repair_antennas antenna_3 -diode_only``  1       0         0       1          0
``repair_antennas -diode_only``            1       0         0       1          0
``repair_antennas antenna_3``              1       0         0       0          1
=========================================  ======  ========  ======  =========  =======

OpenROAD found ``antenna_3`` by its class when no cell was named, placed it
legally beside the sink, and the routed net passed ``check_antennas``. By
default it repairs with a jumper, so a flow that must place diodes passes
``-diode_only``. The detailed routes had no DRC violation in any run. The
trial is not a sign-off check and is not run in CI.
