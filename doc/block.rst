.. ========================================================================
.. block.rst   KADET routed block, the register pipeline
.. ========================================================================

=====================
KADET routed block
=====================

---------
1. Design
---------

The first routed block of KADET is a 4-bit register pipeline that uses
every row cell of the library. Register A is built of detff_jk_x1 and takes
``d`` through buf_x4 input buffers on both clock edges. Register B is built
of detff_pe_x1 and takes register A, with lane 1 inverted by inv_x2, so ``q``
gives ``d`` two clock edges later with bit 1 inverted. A tiehilo cell feeds
a second chain of one detff_jk_x1 and one detff_pe_x1, whose output
``ready`` is 1 from the second clock edge on. The registers have no reset.
An antenna_3 diode sits on the ``d[0]`` input net, and fill_1 and fill_2
fill every row gap. The RTL (``block/pipeline.v``) instantiates every cell
by name, because Yosys never infers a DETFF from the Liberty's statetable.

The block's ports are listed in the following table.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
clk        input      clock, 10 MHz; both edges capture
d[3:0]     input      data, launched on both clock edges
q[3:0]     output     register B; ``d`` two edges earlier, bit 1 inverted
ready      output     1 from the second clock edge on
VDD, VSS   inout      supply, TopMetal1 straps
=========  =========  =====================================================

The constraints (``block/pipeline.sdc``) set a 100 ns clock with 0.05 ns
of uncertainty, and input and output delays of 10 ns from both clock edges,
with buf_x4 as the driver of every input and 10 fF on every output.

-------
2. Flow
-------

``tclsh kadet.tcl block`` (``make block``) runs OpenROAD-flow-scripts from
``$FLOW_HOME`` with the project's own platform, ``platform/kadet``. The flow
scripts take the custom site without change, so no plain OpenROAD flow is
needed. The steps are synth, floorplan, place, cts, route and finish, each
with a progress line, in ``build/run/block``. The final database, GDS, DEF,
netlist, SDC and SPEF are moved to ``build/block/pipeline.*`` only when
every step has worked. The sign-off's routed check then runs under the run
name ``kadet-block``.

The platform's settings are given in the following table.

=======================  ==================================================
Setting                  Value
=======================  ==================================================
Technology LEF           the kit's ``sg13g2_tech.lef``
Cell views               committed ``lef/`` and ``lib/`` (typical corner);
                         GDS from Magic in ``build/gds``
Site                     ``kadet_core``, 0.48 x 5.04 um, rows flipped
Tracks                   the technology LEF's pitches
Power grid               Metal1 rails, 0.48 um, on the rows; TopMetal1
                         straps, 1.64 um wide at a 20.16 um pitch; pins
                         on TopMetal1
Tap cells                none; every cell carries its own rings
Tie cell                 tiehilo (HI, LO)
Buffer                   buf_x4
Fill cells               fill_1, fill_2
Not used by the resizer  fill_1, fill_2, antenna_3
Routing layers           Metal2 to Metal5
Placement density        0.60, core utilisation 35%
Layer map for the GDS    the flow's SG13G2 map and KLayout technology
=======================  ==================================================

Three settings differ from the flow's defaults. Port buffering and
timing-driven global placement are off, because the RTL buffers its own
ports and timing-driven placement removes buffers first. The antenna diode
is added after the floorplan by ``block/antenna.tcl``, because it has no
logic function for synthesis to keep.

Magic leaves the Via1 cuts out of a cell's LEF. In the first run a router's
Via1 half over a cell's own Via1 at the Q pin of detff_pe_x1 broke V1.a and
M2.c1 in four places, so the views step now writes every cut into the LEF
(KADET cell template, section 5.3, and finding 22 of the design review).

----------
3. Results
----------

The figures below come from ``make block`` in the continuous integration
run of a clean clone at commit 428316a, on a machine of 8 cores, all of
which the flow used. An earlier run of the same sources in the work tree
wrote the same DEF, byte for byte.

==========================  ================================================
Figure                      Value
==========================  ================================================
Die                         60.31 x 60.31 um
Rows                        9 of 104 sites (49.92 x 45.36 um)
Cell area, fill excluded    1077 um2, 48% of the core
Instances                   284
detff_jk_x1, detff_pe_x1    5 and 5
buf_x4                      18: 10 in the RTL, 3 in the clock tree, 5 for hold
inv_x2                      2: 1 in the RTL, 1 clock-tree load
tiehilo, antenna_3          1 and 1
fill_1, fill_2              13 and 239
Flow time                   48 s (synth 5, floorplan 6, place 8, cts 4,
                            route 13, finish 12)
Routed check                11 s
==========================  ================================================

The routed check passed all 10 of its items: every one of the eight row
cells is used as now drawn, the kit's KLayout DRC deck finds no violation in
the merged GDS, and LVS of the GDS against the cells' schematics matches.
The routed check leaves out the block's timing, antennas and density.
The flow's own antenna check found no violation after detailed routing.

------------------------
4. Gate-level simulation
------------------------

``tclsh block/simulate.tcl`` (``make simulate``) writes the SDF of the
routed block with OpenSTA at the typical corner, from the routed netlist,
its SPEF and the typical Liberty, and runs ``block/pipeline_tb.v`` in
Icarus Verilog 13 with the cells' Verilog models. The testbench clocks the
block at 10 MHz for 64 edges with data from a fixed seed, changed 25 ns
after each edge. At 20 ns after every edge it checks each bit of register A,
register B, both ready registers, ``q`` and ``ready`` against a reference
model, and it fails a run in which any lane misses either value on either
edge. In the run of section 3 it gave 950 passed and 0 failed, with 10
checks skipped at the first edge, before the registers held known values.

Three workarounds are needed for Icarus 13, and each is checked by the
script:

- OpenSTA writes a DETFF's two clock-to-Q groups as two ``IOPATH CK Q``
  entries with no edge, and Icarus puts the second on both edges.
  ``block/sdf.tcl`` writes them again from the timing arcs, one with
  ``posedge CK`` and one with ``negedge CK``.
- Icarus reads the typical value of an SDF triple and keeps the models'
  own delays without a warning when it is missing, so the SDF is written
  with ``-include_typ`` and a triple without it stops the run.
- Icarus splits an SDF instance name at every dot, escaped or not, so the
  simulation runs on copies of the netlist and SDF with plain names
  (``\lane[0].reg_a`` becomes ``lane_0__reg_a``). A name that would
  collide stops the run.

Icarus ignores ``$setup`` and ``$hold`` ("Timing checks are not
supported") and the SDF's TIMINGCHECK entries, so this run checks function
only (finding 26 of the design review). OpenSTA leaves the antenna diode out
of the SDF, because the routed netlist has no instance of a cell without
logic.

Tests in ``tests/runs/block.test`` run the script on the routed block, on
two copies of its netlist with a planted fault (register B's lane 2 fed
from lane 3, and the lane 1 inverter bypassed), which must fail with their
failures counted, and on a missing and a truncated netlist, which must stop
with one line.

----------------------
5. Limits of the block
----------------------

The block's timing is not signed off. At the typical corner the flow's
``repair_timing`` found 5 hold violations after the clock tree and left
the worst at -0.32 ns, on register B's lane 2, after adding 5 buf_x4. The
paths from detff_jk_x1 to detff_pe_x1 miss hold because the pulsed cell is
transparent for its whole pulse (finding 20 of the design review), so the
block as routed is not safe in silicon. A hold-delay cell, the fast corner
and the sign-off's block kind are needed first, and the pending list holds
them as ``brief:cell:dly_x1``, ``brief:corner:fast``,
``brief:block:timing`` and ``pipeline:*``. The flow times the block at the
typical corner only.

The tie cell's LO output is unused. The demonstrator of the statement of
work (two 4-bit registers and a loadable up/down counter) replaces this
block once the logic cells exist.
