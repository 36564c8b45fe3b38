# detff_jk_x1 single-latch DETFF

## 1. Function

detff_jk_x1 is a single-latch double-edge-triggered flip-flop (DETFF), and Q
takes the value of D at both edges of CK. The cell occupies 65.32 um2, the
area of its LEF outline. Every figure of this datasheet is given at two
corners: typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C). The cells are
meant to work at every supply from 1.08 to 1.32 V and every temperature from
-40 to 125 C, with typical, slow and fast devices, and their figures are
given at the typ and slow corners.

## 2. Pins

The signal pins are listed in the following table. The capacitance of an
input is the mean of its rise and fall capacitance.

| Pin | Direction | Typ capacitance (fF) | Slow capacitance (fF) | Limit                    |
| --- | --------- | -------------------: | --------------------: | ------------------------ |
| D   | input     |                 1.89 |                  1.91 | max_transition 660.0 ps  |
| CK  | input     |                 2.40 |                  2.43 | max_transition 660.0 ps  |
| Q   | output    |                  n/a |                   n/a | max_capacitance 265.0 fF |

The limits come from the sizing study of the cell document "detff_jk_x1
single-latch DETFF", section 3, and the delay tables end at them.

## 3. Timing

The delays and slews of the following table are taken at a CK slew of
18.6 ps and a load of 1.0 fF, the first slew of the tables and their load
nearest 10 fF. A delay runs from 50% of the input swing to 50% of the output
swing, and a slew from 20% to 80%.

| Arc                     | Typ delay (ps) | Typ slew (ps) | Slow delay (ps) | Slow slew (ps) |
| ----------------------- | -------------: | ------------: | --------------: | -------------: |
| CK rising to Q rising   |          210.1 |          30.1 |           336.2 |           48.2 |
| CK rising to Q falling  |          195.5 |          25.0 |           312.8 |           40.0 |
| CK falling to Q rising  |          225.0 |          31.1 |           360.0 |           49.8 |
| CK falling to Q falling |          187.3 |          24.6 |           299.7 |           39.4 |

## 4. Setup and hold

Each entry of the following table is the greatest of its constraint table,
which runs over D and CK slews from 18.6 ps to 660.0 ps.

| Constraint | CK edge | D edge  | Typ (ps) | Slow (ps) |
| ---------- | ------- | ------- | -------: | --------: |
| setup      | rising  | rising  |     91.2 |     145.9 |
| setup      | rising  | falling |     70.1 |     112.2 |
| setup      | falling | rising  |     51.1 |      81.8 |
| setup      | falling | falling |     68.3 |     109.3 |
| hold       | rising  | rising  |    -35.1 |     -56.2 |
| hold       | rising  | falling |    -21.2 |     -33.9 |
| hold       | falling | rising  |     25.6 |      41.0 |
| hold       | falling | falling |     12.5 |      20.0 |

## 5. Pulse width

The following table gives the shortest CK level at which the edge that opens
it still writes both values, with Q no more than 10% later than after a long
level, at a CK slew of 18.6 ps, searched with 1 fF and with 265 fF
(max_capacitance) on Q. The rows named Liberty give the Liberty's
min_pulse_width of each level, the longer of the two, so that it holds at
both loads. A shorter level cuts the cell's own write short.

| CK level | Q load  | Typ (ps) | Slow (ps) |
| -------- | ------- | -------: | --------: |
| high     | 1 fF    |    136.3 |     222.9 |
| high     | 265 fF  |    129.7 |     211.5 |
| high     | Liberty |    136.3 |     222.9 |
| low      | 1 fF    |    159.9 |     257.4 |
| low      | 265 fF  |    157.1 |     253.1 |
| low      | Liberty |    159.9 |     257.4 |

## 6. Power

The internal energy of one output edge at the point of section 3 is listed
in the following table. It excludes leakage, and the energy of a rising
output also excludes the C·VDD² that charges the load.

| Edge      | Typ (fJ) | Slow (fJ) |
| --------- | -------: | --------: |
| Q rising  |    15.12 |     24.19 |
| Q falling |    13.21 |     21.14 |

Leakage is listed in the following table as the mean over the states of the
Liberty and as its greatest state.

| Corner | Mean (pW) | Greatest (pW) | Greatest state |
| ------ | --------: | ------------: | -------------- |
| typ    |    1575.0 |        1701.4 | `!CK&D&Q`      |
| slow   |    4031.9 |        4355.6 | `!CK&D&Q`      |

## 7. Characterisation

The figures were computed by `tclsh kadet.tcl char` at the typ and slow
corners, which runs ngspice on build/extracted/detff_jk_x1.spice, the
netlist that `signoff extract` wrote.
