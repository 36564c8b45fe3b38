# buf_x4 buffer

## 1. Function

buf_x4 drives X to the level of A through an x4 output stage. The cell
occupies 21.77 um2, the area of its LEF outline. Every figure of this
datasheet is given at two corners: typ (tt, 1.20 V, 25 C) and slow (ss,
1.08 V, 125 C). The cells are meant to work at every supply from 1.08 to
1.32 V and every temperature from -40 to 125 C, with typical, slow and fast
devices, and their figures are given at the typ and slow corners.

## 2. Pins

The signal pins are listed in the following table. The capacitance of an
input is the mean of its rise and fall capacitance.

| Pin | Direction | Typ capacitance (fF) | Slow capacitance (fF) | Limit                     |
| --- | --------- | -------------------: | --------------------: | ------------------------- |
| A   | input     |                 4.43 |                  4.48 | max_transition 2507.4 ps  |
| X   | output    |                  n/a |                   n/a | max_capacitance 1200.0 fF |

The limits are the largest slew and the largest load of the delay tables.

## 3. Timing

The delays and slews of the following table are taken at an input slew of
18.6 ps and a load of 4.0 fF, the first slew of the tables and their load
nearest 10 fF. A delay runs from 50% of the input swing to 50% of the output
swing, and a slew from 20% to 80%.

| Arc            | Typ delay (ps) | Typ slew (ps) | Slow delay (ps) | Slow slew (ps) |
| -------------- | -------------: | ------------: | --------------: | -------------: |
| A to X rising  |           61.7 |          17.0 |            98.7 |           27.2 |
| A to X falling |           49.8 |          12.2 |            79.7 |           19.5 |

## 4. Power

The internal energy of one output edge at the point of section 3 is listed
in the following table. It excludes leakage, and the energy of a rising
output also excludes the C·VDD² that charges the load.

| Edge      | Typ (fJ) | Slow (fJ) |
| --------- | -------: | --------: |
| X rising  |    20.12 |     32.19 |
| X falling |    17.33 |     27.73 |

Leakage is listed in the following table as the mean over the states of the
Liberty and as its greatest state.

| Corner | Mean (pW) | Greatest (pW) | Greatest state |
| ------ | --------: | ------------: | -------------- |
| typ    |     282.6 |         310.2 | `!A`           |
| slow   |     723.3 |         794.1 | `!A`           |

## 5. Characterisation

The figures were computed by `tclsh kadet.tcl char` at the typ and slow
corners, which runs ngspice on build/extracted/buf_x4.spice, the netlist
that `signoff extract` wrote.
