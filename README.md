# KADET

KADET is a small standard-cell library for IHP SG13G2 built to compare
double-edge-triggered flip-flops (DETFFs). A DETFF samples D on both clock
edges, so a design keeps its data rate at half the clock frequency. Every cell
is drawn in Magic on one 5.04 um guard-ringed template (12 tracks of 0.42 um,
site `kadet_core` of 0.48 x 5.04 um), with a ptap ring around its NMOS and an
ntap ring around its PMOS. The library ships the schematic netlist, the Magic
layout, LEF and a Verilog model of each cell, and Liberty at the typical and
slow corners with a one-page datasheet for each characterised cell. The cells
are meant to work at every supply from 1.08 to 1.32 V and every temperature
from -40 to 125 C, with typical, slow and fast devices, and their figures are
given at the typ and slow corners. The drawn cells are the pulsed DETFF
`detff_pe_x1`, the single-latch DETFF `detff_jk_x1`, `inv_x2`, `buf_x4`,
`tiehilo`, the row fillers `fill_1` and `fill_2`, and the antenna diode
`antenna_3`. Every row gap of a block must be filled with a filler or an
antenna cell (template specification, section 10). A register pipeline that
uses every row cell is placed and routed by OpenROAD-flow-scripts on the
library's own platform, and its merged GDS passes the sign-off's DRC and LVS
(KADET routed block). The other DETFFs, the fast corner, the block's timing
sign-off and the demonstrator block come in later releases, and
`signoff/pending` lists every one of them.

## 1. Tools

The project needs the tools below on `PATH`, with the kit in `$PDK_ROOT`.
When `PDK_ROOT` is unset or empty, the Makefile and `kadet.tcl` take
`/opt/pdk`.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt and faults |
| Magic 8.3 | layout painting, GDS, LEF and CDL output |
| netgen, KLayout, ngspice | called by `signoff`; Magic and KLayout also run the row-fill trial, `bash tests/fill/run.sh`, and ngspice the DETFF sizing study, `tclsh kadet.tcl size CELL`, none of which CI runs; ngspice also writes the hold trial case, `tclsh tests/cases/hold/generate.tcl`, which `make runs` reruns with `--check` against the extracted netlist |
| tclsh 8.6 with tcllib | `kadet.tcl` and the unit tests |
| ngspice 45 | the characteriser, `kadet.tcl char`, with the kit's PSP models |
| OpenROAD-flow-scripts with Yosys, OpenROAD and KLayout | the routed block, `kadet.tcl block`, from `$FLOW_HOME` (`/opt/orfs/flow` when unset); OpenROAD alone also runs the pin-access and antenna-diode trials, `bash tests/pin_access/run.sh` and `bash tests/antenna/run.sh`, which CI does not run |
| OpenSTA and Icarus Verilog 13 | the SDF and the gate-level run of the routed block, `tclsh block/simulate.tcl` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/kadet.toml` means
that the library is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, and it is not a sign-off.

## 2. Set-up and test

On a fresh machine, from the project's root:

    make views
    make test

`make views` paints every cell's `.mag` from its script into `build/mag/`,
then writes GDS, LEF and CDL from the committed `.mag` and runs
`signoff extract`, which matches the layout against the schematic and writes
`build/extracted/CELL.spice`. `make test` runs the unit tests (closing line
`N passed, N failed`), rebuilds every view, checks every cell's height and
width against the specification and every LEF pin for its Via1 landing,
characterises the cells at both corners (`make char`), routes the register
pipeline (`make block`) and runs it in Icarus (`make simulate`), runs
`signoff run signoff/kadet.toml`, then the tests of `tests/runs/` that compare
characterised and bench figures with second simulations, plant faults in the
routed netlist or rerun the hold trial case on the extracted netlist, and last prints the study's table (`make study`).
`.ci/run` runs both commands on a clean clone, each in an empty environment
with an empty home, and prints the pending list.

A view reaches `build/` only when every step that makes it has worked. Each
cell is built in its own run folder, `build/run/views-CELL/`, the sign-off
extraction included, and its GDS, LEF, CDL and extracted netlist are moved
into `build/` together, with a copy of the layout they were made from in
`build/views/`. A layout that is cut short or that Magic can't read cleanly,
a missing schematic or a failed extraction stops that cell with one line on
stderr that names the cause and the file, and leaves its earlier views in
place; `views all` goes on with the other cells and then exits 1.

The commands that write (`draw`, `views`, `drc`, `install`) hold the file
`build/lock` while they run. A second build in the same clone stops with one
line that names the process holding it. A lock left by a process that has
ended is taken over.

## 3. Commands

The table below lists the subcommands of `kadet.tcl`. An unknown command, cell
or option, or a kit other than `ihp-sg13g2`, stops it with one line on stderr
and exit status 2, and nothing is written. A failed step stops it with one
line and exit status 1.

| command | result |
|---|---|
| `tclsh kadet.tcl draw CELL` or `draw all` | `build/mag/CELL.mag`, painted by `mag/CELL.tcl` with the template procedures of `tcl/magic/template.tcl` |
| `tclsh kadet.tcl views CELL` or `views all` | `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/cdl/CELL.cdl` from `mag/CELL.mag`, then `build/extracted/CELL.spice` from `signoff extract` |
| `tclsh kadet.tcl drc all` | `build/gds/kadet.gds` with every cell, then `signoff run --only drc,abutment` under the run name `kadet-drc` |
| `tclsh kadet.tcl heights` | each committed LEF's height against the specification's height row (for `antenna_3`, which has no row, the one height that all the rows give), and its width against the site |
| `tclsh kadet.tcl pins` | each committed LEF: every signal pin has a Metal1 rectangle that holds a Via1 on a Metal2 track, and no Metal1 obstruction touches a port |
| `tclsh kadet.tcl char --corner typ,slow [--cells CELL,...] [--jobs N] [--write-only]` | one ngspice session for each cell and corner in `build/char/CORNER/CELL/`, the sessions spread over `--jobs` workers (default: one a core); each session's figures are stored in its `results` file, and the Liberty `build/lib/kadet_typ_1p20V_25C.lib` or `build/lib/kadet_slow_1p08V_125C.lib` is written from the stored results of every characterised cell in the kit's form (a `cell_footprint` for each cell, templates named by table size, each table with its own index, and for each DETFF a `min_pulse_width` on CK for both levels, the longer of the searches with 1 fF and with max_capacitance on Q), then the Verilog models `build/verilog/CELL.v` from the typical results and the datasheets `build/doc/CELL.md` when both corners are stored. `--write-only` writes these from the stored results without simulating |
| `tclsh kadet.tcl block` (`make block`) | the register pipeline of `block/` through OpenROAD-flow-scripts with the platform `platform/kadet`, one progress line a step (synth, floorplan, place, cts, route, finish), in `build/run/block/`; its database, GDS, DEF, netlist, SDC and SPEF are moved to `build/block/pipeline.*` only when every step has worked, and `signoff run --only routed` then runs under the run name `kadet-block` |
| `tclsh block/simulate.tcl` (`make simulate`) | the SDF of the routed block from OpenSTA at typ, and the Icarus testbench `block/pipeline_tb.v` on the routed netlist with the cells' Verilog models, in `build/block/sim/`; closing line `N passed, N failed` |
| `tclsh kadet.tcl study` (`make study`) | the comparison table of the DETFFs beside the kit's sg13g2_dfrbpq_1 at each corner (the four clock-to-Q delays, edge mismatch, supply sensitivity, capture, retention, energy per bit and area) and the list of cells that miss their targets, read from the whole sign-off run's report in `build/signoff/kadet-whole/`; it writes `build/doc/study.rst`, and it refuses a partial report or one that lacks any expected figure, naming the first one missing |
| `tclsh kadet.tcl size CELL [--jobs N]` | the sizing study of a DETFF on its schematic and extracted netlists at typ, slow and fast, from the sweeps of `cells/CELL.tcl`, and the capture testbench at each supply and temperature combination of the description's `range`, in `build/sizing/CELL/`; its tables go to `build/sizing/CELL_sizing.txt`, and it exits 1 after writing them when the capture testbench fails at a corner or a combination or holds another `max_capacitance` than the study gives |
| `tclsh kadet.tcl install` | copies `build/mag` into `mag/`, and each `build/lef` LEF into `lef/` when it was made from the layout that `mag/` then holds, and the Liberty, Verilog models and datasheets into `lib/`, `verilog/` and `doc/datasheets/`, the study document into `doc/study.rst` when `study` has written it, and each sizing study's tables into `doc/cells/` when `size` has written them; it copies nothing unless every cell has complete views in `build/` |

Every generator writes only under `build/`. CI never runs `install`, so the
sign-off's rebuilt check compares each committed `.mag`, LEF, Liberty file,
Verilog model and datasheet with a fresh one and catches a stale view.

## 4. Pending list

`signoff/pending` holds one row for each item that is not met yet, with the
reason. A key `kadet:CHECK` or `kadet:CHECK:ITEM` names a sign-off check or
item whose failure is expected, and the sign-off still runs and prints it. A
reason that starts with `tool:` marks a place where the sign-off command itself
can't judge the design, and names the project's own check that stands in. A
key `brief:...` stands for a cell, fault, view, block or study result of the
statement of work that is not built and signed off yet. The list is copied from
the specification's locked list and may only be narrowed, so no release is
made while it holds a row.

## 5. Layout

| path | content |
|---|---|
| `kadet.tcl`, `Makefile` | entry points |
| `tcl/` | build steps, checks, the Magic template procedures, and the one ngspice runner (`tcl/ngspice.tcl`: corners, deck headers, `.spiceinit` and the job pool) through which the characteriser, the sizing study, the second simulations and the hold case run ngspice |
| `spice/`, `mag/`, `lef/`, `verilog/`, `lib/` | schematic netlists, layouts with their painting scripts, LEF, Verilog models, Liberty |
| `cells/` | the one description of each cell: title, Verilog banner, datasheet function sentence, Liberty footprint and ports in schematic order, and for the characterised cells pins, function, arcs, `max_capacitance`, `max_transition`, search brackets and a DETFF's sizing sweeps; the library's cell list in `tcl/library.tcl` names each of them once |
| `benches/` | ngspice benches that the sign-off's spec check runs, such as `buf_x4_kit.sp` (buf_x4 beside the kit's sg13g2_buf_4), `capture_detff_pe_x1.sp` and the study's `edges_CELL.sp` and `power_CELL.sp`, the fit of the edges benches `edges.tcl`, the pulse-width bench `pulse_width.tcl` (each DETFF's CK levels at the Liberty's `min_pulse_width` plus 5% or 2 ps, at 10 fF and at max_capacitance), and the data generator of the power benches `prbs.tcl` |
| `block/` | the register pipeline's RTL, SDC, flow configuration, antenna-diode step, SDF script and Icarus testbench |
| `platform/kadet/` | the OpenROAD-flow-scripts platform of the library: views, site, power grid, tie, buffer and fill cells |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | template specification (`doc/template.rst`), design review (`doc/design_review.rst`), cell documents (`doc/cells/`), the characteriser's description (`doc/characterisation.rst`), the study of the DETFFs beside the kit's flip-flop (`doc/study.rst`, written by `study`) and datasheets (`doc/datasheets/`) |
| `tests/` | unit tests, `runs/` the tests that compare characterised and bench figures with second simulations after `char` and the whole sign-off run, `cases/` written by the project (`cases/study/` the reports that `study` must accept or refuse, `cases/hold/` the hold trial deck of detff_jk_x1 with its figures and verdicts), `faults/` planted faults, `pin_access/` and `antenna/` the OpenROAD trials of pin access and of `repair_antennas`, `fill/` the row-fill trial |
