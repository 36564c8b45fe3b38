.. ========================================================================
.. design_review.rst   Findings of the KADET plan review
.. ========================================================================

=====================
KADET design review
=====================

The findings below come from a review of KADET's plan made before any design
work. It started from the requirements and the plan alone and worked concrete
cases through the plan at the worst corners. The numbers in the failing cases below come from the review's
own trials (schematic simulations, test rings in the kit's DRC deck, an
extraction of the kit's flip-flop and run-time probes) and have not been
repeated by this project.

--------------------------
1. Findings of the review
--------------------------

The eleven findings are listed in the table below with the fix made to the plan
and the check that covers each one. "Built" means that the check runs in the
project's sign-off run (``signoff run signoff/kadet.toml``) and passes. A check
that is not built yet is held by the named rows of the pending list.

.. list-table:: Findings of the review
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - detff_pe_x1 can't write a 0 with a short pulse. M18 is a PMOS and pulls
       node B down only to about 0.5 to 0.57 V, while the M19/M20 inverter
       trips near 0.62 V (typ) and 0.56 V (slow). In the review's schematic
       trial the pulse of four minimum inverters (about 100 ps after a rising
       CK edge and under 50 ps after a falling one, at typ) wrote no 0 at
       10 fF, at typ or slow, for any sizing inside the template. A 0 was
       written only with a pulse of about 300 ps (typ) and 800 ps (slow). The
       retention bench alone would have passed the cell.
     - high
     - Every DETFF must pass a schematic capture bench (each value on each
       edge, from the opposite stored value, at 10 fF and at the top of its
       load grid, with its own pulse generator) and the retention bench at
       typ, slow and fast before it is drawn. The pulse width and the sizes of
       M18 to M20 are set from these benches, and the delay-chain inverters
       may use L above 0.13 um. A corner at which nothing captures is recorded
       here before layout and listed as a miss.
     - Built for detff_pe_x1. Its sizing study (``detff_pe_x1`` cell
       document, section 3) captures at every corner, typ, slow and fast,
       so no miss is recorded. The benches ``capture_detff_pe_x1`` and
       ``retain_detff_pe_x1`` meet the spec rows ``detff_pe_x1_capture`` and
       ``detff_pe_x1_retention`` at typ and slow on the extracted netlist in
       the whole sign-off run. The same holds for detff_jk_x1 (``detff_jk_x1``
       cell document, section 3), whose benches ``capture_detff_jk_x1`` and
       ``retain_detff_jk_x1`` meet ``detff_jk_x1_capture`` and
       ``detff_jk_x1_retention`` at typ and slow in the whole sign-off run.
   * - 2
     - detff_pe_x1 loses data under a heavy load on Q. M17 feeds node B from
       Q, so when the pulse ends B shares charge with Q and takes Q's old
       value if I17 has not yet moved Q past the trip point. In the review's
       schematic trial, with a 350 ps pulse, a 1 was written up to 180 fF and
       not at 220 fF or above, at typ and slow. A load grid scaled like the
       kit's x1 grid runs to 300 fF, and OpenROAD would see no limit.
       detff_jk_x1, whose Q is buffered from its latch, captured at 300 fF.
     - high
     - The largest load that captures at the slow corner, less a stated
       margin, is written as ``max_capacitance`` on Q in every Liberty file
       and datasheet, and is the top of the cell's load grid.
     - Built. The sizing studies search the largest load that captures on
       the extracted netlist, and ``max_capacitance`` is the slow corner's
       result less 30% (``detff_pe_x1`` cell document, section 3.4, and
       ``detff_jk_x1`` cell document, section 3.5). The capture benches run
       at that load at typ and slow in the whole sign-off run. The
       characteriser writes it on Q in both Liberty files and the datasheets,
       ends the load grid at it, and refuses stored results whose grid ends
       past it, which a unit test just past the limit checks. detff_jk_x1's
       latch kept its value up to 600 fF in its own study, and its
       ``max_capacitance`` of 265 fF comes from Q settling within the half
       period at slow.
   * - 3
     - Ptap ring sides of 0.15 um break pSD.a on a lone cell. Magic grows pSD
       by 0.03 um around a ptap, so such a side carries 0.21 um of pSD where
       pSD.a of the SG13G2 Layout Rules needs 0.31 um. In the review's trial a
       test ring with these numbers gave two pSD.a errors in the kit's deck. Two abutted sides
       merge clean, but the sign-off checks each cell alone.
     - high
     - The ptap ring's vertical sides are 0.25 um inside each cell edge
       (0.50 um merged), and the first NMOS gate is placed at x = 0.80 um.
       The same test ring with 0.25 um sides was clean in the full deck.
     - Built. The drc check (kit KLayout deck, each cell alone) and the
       abutment check pass on inv_x2, buf_x4 and tiehilo. The routed
       check's DRC on the register pipeline (KADET routed block, section 3)
       passes as well.
   * - 4
     - A pulse-triggered cell's hold comes out at about half its real value.
       The cell is transparent for its whole pulse, so a late D change reaches
       Q on time and is then stored wrong. In the review's schematic trial of
       detff_jk_x1 with a 350 ps pulse at typ, D returning 250 to 400 ps after
       the edge left Q switching on time (236 ps) and ending at 0. A push-out
       criterion alone gives a hold near 0.19 ns against a real one near
       0.37 ns (0.3 ns against 0.6 ns at slow). The arcs check would then
       fail, and the demonstrator's counter (one gate from Q0 to D0) would be
       timed with a false hold.
     - high
     - A setup or hold trial fails when clock-to-Q pushes out by 10%, when Q
       crosses 50% more than once, or when Q is not within 10% of the captured
       value's rail at the end of the half period.
     - Built. The characteriser's trials apply this rule (KADET
       characterisation, section 4). ``tests/cases/hold`` holds the figures
       of the hold trial deck on detff_jk_x1's extracted netlist at typ, with
       their verdicts. With D returning 300 ps after the edge, Q switches on
       time (288 ps), falls back at 438 ps and ends at 0 (``detff_jk_x1``
       cell document, section 4), and a unit test judges that trial a
       failure by the characteriser's rule. The arcs check simulates setup
       and hold of both edges at one grid point at typ and slow and passes,
       and a second simulation in ``tests/runs`` stores the value 3% past
       one setup and one hold figure and fails 3% short of it.
   * - 5
     - Generated views overwrote their committed copies. As first planned,
       Magic wrote ``lef/CELL.lef`` and the characteriser wrote ``lib/kadet_CORNER.lib``
       in place, and CI rebuilds every view before the sign-off. A pin moved
       in the .mag with the old LEF committed would be rewritten in CI and
       pass, because the rebuilt check would compare each file with itself.
     - medium
     - Generators write only under ``build/``. ``kadet.tcl install`` copies
       the views into the committed folders, and CI does not run it.
       ``[[rebuilt]]`` entries pair each committed view with the built one.
     - Built. The rebuilt check compares the committed LEF and .mag of each
       drawn cell, both Liberty files, and the Verilog models and datasheets
       of the characterised cells with the freshly built ones, and a planted
       fault that moves a pin in ``lef/inv_x2.lef`` is caught by it. The
       planted fault ``liberty_fall_as_rise`` rebuilds the Liberty files with
       a writer that labels the falling-edge arc rising and installs them in
       its copy, and the liberty check catches it.
   * - 6
     - The study read a report that another command had emptied.
       ``kadet.tcl drc all`` and ``make block`` run the sign-off with
       ``--only``, and each run empties its report folder first. The study
       would then find no edges figures and print an empty table and an empty
       list of misses, which reads as "no misses".
     - medium
     - Each command that calls the sign-off runs under its own name
       (``-D run=drc`` for ``kadet.tcl drc all``), so it does not empty the
       whole run's report. This is done in the build command. The study
       accepts only a whole run's report that holds every expected figure of
       every cell at every corner, and otherwise exits non-zero and names the
       first missing figure.
     - Built. ``kadet.tcl study`` refuses a partial report and one that
       lacks a figure, naming it, and ``tests/study.test`` holds both reports
       of ``tests/cases/study`` (one from a drc-only run, one whole report
       with a figure removed) with the refusals that they must draw.
   * - 7
     - The kit's flip-flop can't be measured by the DETFF edges bench.
       sg13g2_dfrbpq_1 has only rising-edge arcs. At a 10 ns period the first
       Q rise after a falling CK edge is launched by the next rising edge, so
       the bench would report a mismatch near 5000 ps or fail its measure and
       void the run.
     - medium
     - The kit flip-flop gets its own edges deck on its own extracted netlist.
       It measures ``tcq_rr_ps`` and ``tcq_rf_ps`` and fits the supply slope
       over those two arcs. The comparison table shows its mismatch as not
       applicable.
     - Built. The bench ``edges_sg13g2_dfrbpq_1`` measures the two
       rising-edge arcs of the kit's flip-flop on the netlist that the
       sign-off extracts, and the study table shows its mismatch as not
       applicable (KADET DETFF comparison, section 2).
   * - 8
     - Uncontacted inner ring sides break the latch-up rules on wide cells.
       LU.d and LU.d1 of the SG13G2 Layout Rules allow no point of tie Activ
       more than 6 um from a contact, measured inside the Activ. With contacts
       only under the rails, the middle of an inner side is about 2 um up the
       side plus half the cell width from one. In the review's trial a ptap test
       ring in the kit's deck was clean at 8.64 um wide and broke LU.d1 at 9.60 um. Every DETFF
       will be wider than that, and a row of fill cells has the same problem.
     - high
     - The inner ring sides carry tap islands (one contact under
       0.30 x 0.30 um Metal1) at x positions that no crossing bar uses, so
       that no point of an inner side is more than 4 um from one. Fill cells
       carry them as well.
     - Built for the drawn cells. The islands are drawn in inv_x2, buf_x4 and
       tiehilo, which pass the drc and abutment checks. The fill cells are
       held by ``brief:cell:fill_1`` and ``brief:cell:fill_2``. The routed
       check's DRC on the register pipeline, whose rows are filled with
       fill_1 and fill_2, passes (KADET routed block, section 3).
   * - 9
     - The CI budget broke the 60-minute limit on 2 cores. The first budget
       summed to 49 minutes on 8 cores, which by its own factor is 123 minutes
       on 2. A DETFF's eight constraint tables of 3 x 3 points at 12
       bisection steps are 936 transients a corner. In the review's probe the
       kit flip-flop took 0.25 s a transient at a 20 ps step (0.78 s at 5 ps)
       on one core, so ten DETFF corners cost 50 to 150 core-minutes. The
       demonstrator's ngspice run was not budgeted, and a 16-flop stand-in
       took 5.8 minutes a corner at a 100 ps step and about 53 minutes at
       10 ps.
     - high
     - The budget is written for 2 cores and 60 minutes. The characteriser
       spreads its sessions (one for each cell and corner) over every core,
       seeds each search from its neighbour (6 steps), uses a 20 ps maximum
       step and measures the four clock-to-Q arcs in one transient. The
       demonstrator runs in ngspice at typ with a 100 ps step.
     - The measured time of ``.ci/run``, given in each issue's closing note.
       The characteriser runs as planned (KADET characterisation, section
       1). Its benchmark at commit 8362715 gave 0.41 cell-corners a
       core-minute with 8 workers (400 s of wall time for the five cells at
       typ and slow) and 14 min 19 s with ``--jobs 2`` (KADET
       characterisation, section 6). That is over the budget's 12 minutes
       for characterisation on 2 cores, and the whole ``.ci/run`` took
       617 s on 8 cores. The pulse-width searches of finding 25 add two
       references and 28 trials to each DETFF session, and their time is
       given in KADET characterisation, section 6.1.
   * - 10
     - The supply targets were tighter than the kit's own flip-flop. In the
       review's trial, sg13g2_dfrbpq_1 extracted with Magic and run at 10 fF,
       a 50 ps clock slew and VDD ±50 mV moved by 3.37 to 3.54 ps per 10 mV
       at typ and 6.54 to 7.01 ps at slow, against first targets of 3.0 and
       6.0. A DETFF no faster than that flip-flop would miss them, and the
       targets would measure speed rather than supply sensitivity.
     - medium
     - The binding targets are the kit flip-flop's figures (3.5 ps per 10 mV
       at typ, 7.0 at slow), so a DETFF meets them when it is no more
       supply-sensitive than the flip-flop it would replace. Stretch rows at
       2.8 and 5.6 show the ambition, and misses are listed.
     - Built, and both DETFFs miss. On the edges benches of the whole
       sign-off run the kit's flip-flop moves by 2.96 ps per 10 mV at typ and
       5.92 at slow, below the review's trial figures, which this project has
       not repeated. detff_jk_x1 moves by 5.50 and 11.12, detff_pe_x1 by
       11.22 and 24.76. The misses are listed under
       ``kadet:spec:detff_jk_x1_supply*`` and
       ``kadet:spec:detff_pe_x1_supply*``, and the static runs of
       ``tests/runs/edges.test`` agree with the ramp's slopes within 5%.
   * - 11
     - The template gives less device width than the kit's shorter cells. It
       allows NMOS up to 0.80 um and PMOS up to 1.08 um, while the kit's
       3.78 um cells already hold 0.74 and 1.12 um. The extra height goes to
       the rings and the widened well gap, and the 0.25 um ptap sides add
       0.20 um to each cell. inv_x2 comes out at 2.40 x 5.04 um (12.1 um²)
       against the kit's 7.3 um², and the 1.4 times upsized M18 and M19 of
       detff_pe_x1 need two fingers.
     - medium
     - None to the template, whose height and rings are fixed by the
       requirements. Wide devices are split into fingers, each cell's width in
       sites is listed in the template specification, and the area against
       the kit is reported for each cell.
     - Built for the drawn cells. The lvs check reports the area of inv_x2,
       buf_x4 and tiehilo, and the template specification gives their widths
       in sites and areas beside the kit's cells. The study table sets each
       DETFF's area beside the kit's flip-flop (KADET DETFF comparison, sections 3 and 4).

----------------------------
2. Cases of a second review
----------------------------

A second review of the plan found the two cases in the table below by reading
it. Nothing was simulated for them, and both held for the plan as written.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No CK slew limit protects the pulse generators. The pulse comes from
       comparing CK with CK delayed by four inverters (about 100 ps). With a
       600 ps CK slew (20% to 80%, about 1000 ps full swing), CK is only about
       10% of VDD past its midpoint when the delayed clock switches, so the
       XOR gives a weak or missing pulse and D is not captured. The capture
       bench named no CK slew and the edges bench uses 50 ps, and a load limit
       was derived for Q but no ``max_transition`` for CK.
     - high
     - The slowest CK slew that captures at ``max_capacitance`` at every
       corner, less a margin, is written as ``max_transition`` on CK, and the
       capture bench runs at that slew. The rule goes into each DETFF's
       description.
     - Built for detff_pe_x1 and detff_jk_x1. The sizing studies set the
       slowest CK edge to 550 ps for detff_pe_x1 and 1100 ps for
       detff_jk_x1 (each cell document, section 3), and each capture bench
       drives its ``max_capacitance`` instance with edges of that length in
       the whole sign-off run. Each cell's description holds the 20% to 80%
       slew of that edge, 0.33 ns and 0.66 ns, which the characteriser
       writes as ``max_transition`` on D and CK in both Liberty files, where
       the delay and constraint tables end. The datasheets list it for each
       pin. The later DETFFs are held by ``brief:cell:detff_pe_x2``,
       ``brief:cell:detff_up_x1`` and ``brief:cell:detff_2l_x1``.
   * - 2
     - Stale committed Verilog models and datasheets pass the rebuilt check.
       If detff_pe_x1 were resized and its new LEF and Liberty committed with
       the old Verilog model and datasheet left in place, the rebuilt entries,
       which pair only LEF and Liberty, would not catch it.
     - medium
     - A rebuilt pair for ``verilog/*.v``. In CI the study runs after the
       whole sign-off run and fails if a committed datasheet differs from the
       rebuilt one.
     - Built with the rebuilt check in place of the study. ``kadet.tcl
       char`` writes the Verilog models with specify values and the
       datasheets of the five characterised cells, and the ``[[rebuilt]]``
       entries of the sign-off configuration pair each ``verilog/CELL.v``
       and ``doc/datasheets/CELL.md`` with the built one (finding 5). The
       study does not compare datasheets. The study's figures (edge match,
       supply sensitivity) are not in the datasheets yet, held by
       ``brief:view:datasheets``.

------------------------------------
3. Findings of the review of repairs
------------------------------------

A later review read the plan, the first three cells as drawn and the repair
items before they were handed out. Its findings are numbered on from the
first review. Findings 12 and 13 are entered with the fill cells, findings
14 and 15 with the repair of the build steps, and finding 16 with the repair
of the pins and of ``buf_x4``.

.. list-table:: Findings of the review of repairs
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - ``fill_1`` breaks Act.b with two ntap sides. In a 0.48 cell the ntap
       sides, 0.15 each inside the edges, leave an Activ gap of 0.18 from
       y 2.94 to 4.86, under Act.b (0.21), which the kit's deck checks as
       space or notch. The ptap sides (0.25 + 0.25) merge into one block and
       are clean.
     - high
     - ``fill_1`` draws its ntap ring as one solid block from y 2.64 to
       5.22, like its ptap sides.
     - Built. The sign-off's drc check passes on ``fill_1``, and its
       abutment check on ``fill_1`` beside every drawn cell. The planted
       fault ``fill_1_ntap_sides`` (``tests/faults/fill_1_ntap_sides.patch``)
       draws the two sides and is caught by the drc check as Act.b at
       (0.24, 3.95) in the whole sign-off run.
   * - 13
     - The fill cells' height rows can't pass. The sign-off's spec check
       takes a cell's height from the box around every drawn shape, rail at
       -0.24 to NWell top at 5.46, so a fill cell gives 5.70 against the 5.04
       row, as the three logic cells do.
     - medium
     - The rows ``kadet:spec:fill_1_height`` and ``kadet:spec:fill_2_height``
       stay on the pending list with reasons that start with 'tool:', and
       ``tclsh kadet.tcl heights`` checks the LEF SIZE of both fill cells
       against their rows.
     - Built. ``kadet.tcl heights`` passes on ``fill_1`` and ``fill_2`` in
       ``make test``, and the sign-off's lef check holds each LEF SIZE to the
       layout's outline. The tests of ``tests/heights.test`` cover the check.
   * - 14
     - A failed extraction removes the last good netlist. ``signoff
       extract`` removes its target netlist before it extracts and empties
       its own run folder, so a failed extraction left no netlist in
       ``build/extracted``, whatever the build step did around it.
     - medium
     - ``kadet.tcl views`` points the extraction's ``--to`` and ``--out`` at
       the cell's run folder, ``build/run/views-CELL/``, and moves the
       netlist into ``build/extracted`` with the GDS, LEF and CDL only when
       every step has worked.
     - Built. Tests views-5.1 to views-5.5 of ``tests/views.test`` (layout
       cut to half, format error, unknown layer, schematic that does not
       match, missing schematic) each check the one-line message and that
       the earlier LEF and netlist in ``build/`` are kept. They pass in
       ``make test``.
   * - 15
     - An unwritable build folder can't be tested by file modes. Git stores
       no folder modes, and CI runs as root, which ignores mode 555, so a
       test that makes ``build/`` read-only never sees a failure.
     - low
     - The test makes ``build`` an ordinary file in a scratch copy of the
       project, which stops every write, for root too.
     - Built. Test views-5.6 of ``tests/views.test`` checks the one-line
       message and that the file is left as it was. It passes in
       ``make test``.
   * - 16
     - The buffer's reference came from two sources. The kit's typical
       Liberty tabulates the fall delay of ``sg13g2_buf_4`` only at 1 fF and
       93.6 fF. Interpolated to 20 fF it gives 81 ps at a 30 ps input slew and
       91 ps at 50 ps, against 97.9 ps from the review's extracted bench, 8%
       to 21% apart, more than the 5% that the repair allows.
     - medium
     - One bench, ``benches/buf_x4_kit.sp``, holds both ``buf_x4`` and
       ``sg13g2_buf_4``, each on the netlist that ``signoff extract`` writes,
       and prints every figure as a ratio. Spec rows bound the delay and slew
       ratios at 1.05. The kit's Liberty is quoted only as a cross-check.
     - Built. The eight ``buf_x4_kit_*`` rows of ``signoff/kadet.toml`` are
       met at typ and slow in the whole sign-off run. The cross-check against
       the kit's Liberty is in the template specification, section 8.

----------------------------------------
4. Findings of the detff_pe_x1 sizing
----------------------------------------

The sizing of detff_pe_x1 found two more faults of the plan's topology, in
this project's own trials, and they are entered here in the same form.

.. list-table:: Findings of the detff_pe_x1 sizing
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The XOR's select overlap delays the pulse after a rising CK edge.
       With the long channel at I14 and equal XOR devices (0.50 um NMOS,
       0.70 um PMOS), n1 drove I14's long gate and fell 74 ps after CK at
       typ. While n1 lags, M13 holds p at n4 against M15, an NMOS passing
       a one, so pb fell 48 ps later after a rising edge than after a
       falling one, in a schematic trial deck that was not kept. On the
       first layout's extracted netlist, ``signoff sim`` of
       ``detff_pe_x1_kit`` at typ gave 380 ps from a rising edge and 278 ps
       from a falling edge to a rising Q, against the specification's
       10 ps of mismatch.
     - medium
     - The long channel moved to I15, so n1 drives only I14 and the XOR,
       and I13 was widened. M15 is 0.80 um and M13 0.30 um so that the NMOS
       passing a one wins, M14 is 0.36 um so that the pulse after a falling
       edge starts as late, and I18 trips low (0.80 um NMOS, 0.48 um PMOS).
       The last three were set on the extracted netlist.
     - Built. The clock-to-Q figures of ``detff_pe_x1_kit`` in the whole
       sign-off run give the edge difference at typ and slow
       (``detff_pe_x1`` cell document, section 7). On the study's edges
       bench the spec row ``detff_pe_x1_mismatch`` is met at typ and slow,
       with 3.23 and 6.71 ps in the whole sign-off run of the CI run of a
       clean clone at 7543da2 (KADET DETFF comparison, sections 3 and 4).
       Its stretch row of 3 ps is missed at both corners.
   * - 32
     - No 0 is written at ss 1.08 V (25 and -40 C), ss 1.20 V and tt
       1.08 V (-40 C), and four more combinations at max_capacitance.
     - high
     - None found by sizing (three attempts).
     - ``detff_pe_x1_capture_range``, pending.
   * - 33
     - ``min_pulse_width``, searched at 1 fF, lost writes of 0 at 10 fF
       and 105 fF.
     - high
     - Each level is also searched at max_capacitance; the Liberty holds
       the longer.
     - ``detff_pe_x1_pulse_width`` met.
   * - 34
     - No document named the supplies and temperatures that the cells are
       meant for.
     - medium
     - README and datasheets state 1.08 to 1.32 V and -40 to 125 C; the
       detff_pe_x1 datasheet names its capture misses.
     - Documents.

----------------------------------------
5. Findings of the detff_jk_x1 sizing
----------------------------------------

The first layout of detff_jk_x1 showed the same kind of fault as finding 17,
from the wiring rather than the schematic. It is entered here in the same
form.

.. list-table:: Findings of the detff_jk_x1 sizing
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The wiring of n1 delays the pulse after a rising CK edge. With the
       XOR's PMOS devices M8 and M10 equal at 0.70 um, the schematic's
       mismatch was 1 ps at typ, but on the first layout's extracted
       netlist ``signoff sim`` of the capture deck gave 289 ps from a rising
       edge and 253 ps from a falling edge to a rising Q at typ (36 ps), in
       a run that was not kept. The sizing study's balance table gives the
       same 36 ps at typ and 66 ps at slow on the final netlist with M8 set
       back to 0.70 um. n1 couples to CK (1.19 fF) and to p (0.81 fF), and
       after a rising edge it moves against both.
     - medium
     - M8 was narrowed to 0.32 um on the extracted netlist and the layout
       redrawn with it, which leaves 1 ps at typ and 4 ps at slow. The
       schematic alone now shows 25 ps at typ, so the balance holds for the
       layout as drawn.
     - Built. The sizing study's edge balance table runs on both
       netlists (``detff_jk_x1`` cell document, section 3.4), and the
       clock-to-Q figures of ``detff_jk_x1_kit`` in the whole sign-off run
       give the edge difference at typ and slow (section 7 of the same
       document). On the study's edges bench the spec row
       ``detff_jk_x1_mismatch`` is met at typ and slow, with 1.08 and
       3.69 ps in the whole sign-off run of the CI run of a clean clone at
       7543da2 (KADET DETFF comparison, sections 3 and 4). Its stretch row
       of 3 ps is missed at slow.

-----------------------------------
6. Findings of the characterisation
-----------------------------------

The first characterisation of the five cells at typ and slow found one
weakness of detff_pe_x1 that its benches do not show. It is entered here in
the same form.

.. list-table:: Findings of the characterisation
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - detff_pe_x1 leaks about five times as much with Q at 1 and D at 0
       as in its other states. M17 is an NMOS from Q to node B, so with Q
       at 1 it charges B only to a threshold below VDD, and with D at 0 the
       idle M18 leaks B further down, so the M19/M20 inverter conducts. The
       leakage settles over about 100 us, at 2.7 nW at typ and 7.9 nW at
       slow, against 0.55 to 0.58 nW and 2.1 to 3.1 nW in the other six
       states.
     - low
     - None in this release. A PMOS beside M17 would make B a full-swing
       node, at the cost of a device and of the write margin of finding 1.
       The Liberty files state the leakage of every state, and the arcs
       check compares three of them with ngspice's own operating points.
     - Listed as a miss of detff_pe_x1 (``detff_pe_x1`` cell document,
       section 8, and KADET characterisation, section 3).

--------------------------------------------
7. Findings of the review of the first block
--------------------------------------------

A probe routed a two-bit pipeline of detff_jk_x1 into detff_pe_x1 on KADET
rows and ran the sign-off's block kind on it, and a reviewer then read the
plan's changes. Findings 20, 22 and 26 below bear on the first routed block,
finding 23 on the retention benches and finding 25 on the pulse-width
limit. The other findings of that review (21 and 24) belong to the fast
corner and the characterisation budget, and are entered with those parts.

.. list-table:: Findings of the review of the first block
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A pulsed DETFF's hold time exceeds its own clock-to-Q. In the probe the
       path from detff_jk_x1 to detff_pe_x1 missed hold by 0.33 ns at typ
       and 0.50 ns at slow. The slow Liberty's hold on it is 0.86 ns against
       a clock-to-Q of 0.41 ns, because a pulsed cell is transparent for its
       whole pulse. OpenROAD's ``repair_timing -hold`` added buffers on the
       input paths only.
     - high
     - A hold-delay cell ``dly_x1`` of about 0.45 ns at typ, inserted by a
       flow step of the project's own where the resizer does not, and the
       block timed at typ, slow and fast after insertion.
     - Not built. The register pipeline is routed with the same direct paths
       from register A to register B, and its timing is not signed off
       (KADET routed block, section 5). Held by ``brief:cell:dly_x1``,
       ``brief:block:timing`` and ``pipeline:*``.
   * - 22
     - A Via1 drawn inside a cell is invisible to the router. In the probe
       the kit's deck found V1.a and M2.c1 at detff_pe_x1's D pin, where a
       routed Via1 overlapped part of a Via1 that the cell draws on its Metal2
       strap, and the LEF held no Via1. The first register pipeline of this
       project showed the same four times, at the Q pin of detff_pe_x1.
     - high
     - Every Via1 that a cell draws is in its LEF, under the port of its net
       or as an obstruction (KADET cell template, section 5.3).
     - Built. The routed check's DRC on the register pipeline passes, and
       unit tests hold the cut placement, a via area just past and just
       short of 0.20 um, and a cut under no Metal2.
   * - 23
     - A 1 us retention bench passes a dynamic latch. At slow with 10 fF,
       each value written on each edge and held with the clock still and D
       at the opposite value, detff_pe_x1 with M17's gate at VSS lost its
       stored 0 within 1 us, while detff_jk_x1 without I12 kept a 1 for
       over 10 us and lost it before 100 us.
     - high
     - Each value is held for 1 ms with a 1 us maximum step between edges,
       and two planted faults, M17's gate at VSS and I12 removed, must fail
       the retention rows.
     - Built. ``retain_detff_pe_x1`` and ``retain_detff_jk_x1`` hold each
       value for 1 ms and meet ``detff_pe_x1_retention`` and
       ``detff_jk_x1_retention`` at typ and slow. The faults
       ``pe_m17_gate_low`` and ``jk_feedback_removed`` change the schematic
       and the layout together, so lvs passes, and the fault check requires
       each to fail its cell's retention row. The probe below shows them.
   * - 25
     - A pulse-width limit set at the delay chain's length fails the arcs
       check, which wants the cell to work at its ``min_pulse_width`` and
       to be disturbed 30% short of it. detff_jk_x1's chain gives about
       344 ps at typ, so the check would try a level of 241 ps, at which
       the cell still captures.
     - medium
     - Each DETFF's Liberty gives a ``min_pulse_width`` on CK for the high
       and the low level: the shortest level at which the edge that opens
       it still writes both values by the characteriser's trial rule,
       bisected at the first constraint slew (KADET characterisation,
       section 4). A shorter level narrows the pulse that the opening edge
       makes, because the XOR of CK and the delayed CK ends with the level,
       so the write comes late or is lost. The Verilog models check both
       levels with ``$width``.
     - Built. In the whole sign-off run of the CI run of a clean clone at
       commit 3721c4d the arcs check passed all 154 items, among them the
       eight pulse items (both levels of both DETFFs at typ and slow), and
       the second simulations second-3.1 to second-3.4 of
       ``tests/runs/second.test`` passed. The limits lie well below the
       delay-chain pulses, at 136.3 to 213.4 ps at typ (KADET
       characterisation, section 6.2).
   * - 26
     - Icarus Verilog ignores ``$setup`` and ``$hold`` ("Timing checks are
       not supported"), so a pipeline that misses hold by 0.5 ns passes an
       Icarus run with SDF delays.
     - medium
     - The Icarus run checks function only. Hold is judged by the sign-off's
       block kind, with an ngspice run of the extracted block as its second
       simulation.
     - The Icarus run of the register pipeline is built and checks function
       only (KADET routed block, section 4). The block's timing is not
       built, held by ``brief:block:timing`` and ``pipeline:*``.

The faults of finding 23 were run with the retention testbenches, which
print Q 1, 10 and 100 us into each hold as well as at its end. The number
of the four held values that had left the 10% band of their rail by each
time is given in the following table. Each line comes from one run of
``signoff sim signoff/kadet.toml retain_CELL --corner CORNER`` on the
extracted netlist, in a copy of the project with the fault's patch applied
for the faulted lines.

=========================  ======  ====  =====  ======  ====
Netlist                    Corner  1 us  10 us  100 us  1 ms
=========================  ======  ====  =====  ======  ====
detff_pe_x1 as drawn       typ     0     0      0       0
detff_pe_x1 as drawn       slow    0     0      0       0
``pe_m17_gate_low``        typ     0     0      2       2
``pe_m17_gate_low``        slow    1     2      2       2
detff_jk_x1 as drawn       typ     0     0      0       0
detff_jk_x1 as drawn       slow    0     0      0       0
``jk_feedback_removed``    typ     0     0      2       4
``jk_feedback_removed``    slow    1     2      4       4
=========================  ======  ====  =====  ======  ====

The M17 fault loses only the held 0s, and the I12 fault loses all four
held values by 1 ms. The locked row text of both retention rows still reads 1 us, and the
testbenches hold 1 ms, which is the stricter test.
