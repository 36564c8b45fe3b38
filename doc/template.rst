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
the rule. The drawn cells carry one island on each inner side, at x 1.84 in
``inv_x2``, 1.70 in ``buf_x4`` and 1.055 in ``tiehilo``.

-------
5. Pins
-------

Pins are vertical Metal1 bars 0.16 wide. An input bar runs from y 1.40 to 3.29
and joins the NMOS and PMOS pads across both inner ring sides, so it spans the
Metal1 tracks at y 1.68, 2.10, 2.52 and 2.94. Inputs are placed on Metal2
tracks. An output bar runs over the drain contact columns of both rows. The
LEF port of a pin is its labelled part, and the rest of the bar is written as
obstruction.

The signal pins of the drawn cells are given in the following table, with x
at the bar centre and y the extent of the LEF port.

=========  ===  =========  ====  =============  =============
Cell       Pin  Direction  x     y              Metal2 track
=========  ===  =========  ====  =============  =============
inv_x2     A    input      0.48  1.40 to 3.29   yes
inv_x2     Y    output     1.12  1.40 to 3.29   no
buf_x4     A    input      0.48  1.40 to 3.29   yes
buf_x4     X    output     2.14  1.40 to 3.29   no
tiehilo    HI   output     0.61  3.57 to 4.51   no
tiehilo    LO   output     1.63  0.53 to 1.13   no
=========  ===  =========  ====  =============  =============

The drawn output bars run from y 0.53 to 4.51. The two X bars of ``buf_x4``
(x 2.14 and 3.16) are joined by a Metal1 strap at y 2.30 to 2.46. The outputs
of ``tiehilo`` are its drain columns and reach only the Metal1 tracks at
y 3.78 and 4.20 (HI) and 0.84 (LO), which is fewer than the two free tracks
between y 1.26 and 3.78 that the other pins reach.

Note that the output bars are not on 0.48 tracks, because the contacted pitch
of 0.51 places the drain columns off that grid. A via1 landing (0.21 x 0.29)
is wider than a 0.16 bar, so the router must extend the bar's Metal1 at the
via. Router access to every pin is proved only by a routed block, and none has
been built yet.

--------------
6. Cell widths
--------------

Every cell is a whole number of sites wide. The widths of the library's cells
are given in the following table, beside the kit's cells of the same function.
The areas are the figures reported by the sign-off's lvs check.

===========  =========  ===========  ======  =============================  =======
Cell         Sites      Size         Area    Kit cell                       Area
===========  =========  ===========  ======  =============================  =======
inv_x2       5          2.40 x 5.04  12.096  sg13g2_inv_2                   7.2576
buf_x4       9          4.32 x 5.04  21.773  sg13g2_buf_4                   14.5152
tiehilo      5          2.40 x 5.04  12.096  sg13g2_tiehi and sg13g2_tielo  14.515
detff_jk_x1  not drawn
detff_pe_x1  not drawn
detff_pe_x2  not drawn
detff_up_x1  not drawn
detff_2l_x1  not drawn
clkbuf_x4    not drawn
fill_1       not drawn
fill_2       not drawn
nand2_x1     not drawn
nor2_x1      not drawn
xor2_x1      not drawn
mux2_x1      not drawn
===========  =========  ===========  ======  =============================  =======

Areas are in um2. The kit's ``sg13g2_tiehi`` and ``sg13g2_tielo`` are 7.2576
each, and ``tiehilo`` replaces the pair.

---------------
7. Verification
---------------

The template was proved by the sign-off command
``signoff run signoff/kadet.toml`` on the three drawn cells. The layout checks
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
are not run by the drc check.

The specification fixes every cell's height at exactly 5.04. The sign-off's
spec check takes the height from the bounding box of all drawn shapes, which
is 5.70 here because the rails and the NWell reach past the cell edge, so that
row stays on the pending list with a reason that starts with 'tool:'. In its
place, ``tclsh kadet.tcl heights`` compares each committed LEF's SIZE with the
specification's height row and its width with the site, and the sign-off's lef
check holds the LEF SIZE to the layout's outline. Both pass for the three
drawn cells.
