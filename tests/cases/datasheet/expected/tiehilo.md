# tiehilo tie cell

## 1. Function

tiehilo holds HI at VDD and LO at VSS, so that a constant input is tied to a
cell output rather than to a rail. The cell occupies 12.10 um2, the area of
its LEF outline. Every figure of this datasheet is given at two corners: typ
(tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C). The cells are meant to work
at every supply from 1.08 to 1.32 V and every temperature from -40 to 125 C,
with typical, slow and fast devices, and their figures are given at the typ
and slow corners.

## 2. Pins

The signal pins are listed in the following table.

| Pin | Direction | Typ capacitance (fF) | Slow capacitance (fF) | Limit |
| --- | --------- | -------------------: | --------------------: | ----- |
| HI  | output    |                  n/a |                   n/a | none  |
| LO  | output    |                  n/a |                   n/a | none  |

## 3. Power

Leakage is listed in the following table as the mean over the states of the
Liberty and as its greatest state.

| Corner | Mean (pW) | Greatest (pW) | Greatest state |
| ------ | --------: | ------------: | -------------- |
| typ    |      37.5 |          37.5 | any            |
| slow   |      95.9 |          95.9 | any            |

## 4. Characterisation

The figures were computed by `tclsh kadet.tcl char` at the typ and slow
corners, which runs ngspice on build/extracted/tiehilo.spice, the netlist
that `signoff extract` wrote.
