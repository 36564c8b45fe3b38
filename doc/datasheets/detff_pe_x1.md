# detff_pe_x1 pulsed DETFF

## 1. Function

detff_pe_x1 is a pulsed double-edge-triggered flip-flop (DETFF), and Q takes
the value of D at both edges of CK. The cell occupies 62.90 um2, the area of
its LEF outline. Every figure of this datasheet is given at two corners: typ
(tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C). The cells are meant to work
at every supply from 1.08 to 1.32 V and every temperature from -40 to 125 C,
with typical, slow and fast devices, and their figures are given at the typ
and slow corners. The cell does not write a 0 over a stored 1 where the
whole sign-off run misses the specification's row detff_pe_x1_capture_range,
at the combinations named as that run names them (the corner whose devices
are used, the temperature in C and the supply in V):
`typ temp=-40 vdd=1.08`, `typ temp=-40 vdd=1.2`, `typ temp=25 vdd=1.08`,
`slow temp=-40 vdd=1.08`, `slow temp=-40 vdd=1.2`, `slow temp=-40 vdd=1.32`,
`slow temp=25 vdd=1.08` and `slow temp=25 vdd=1.2`.

## 2. Pins

The signal pins are listed in the following table. The capacitance of an
input is the mean of its rise and fall capacitance.

| Pin | Direction | Typ capacitance (fF) | Slow capacitance (fF) | Limit                    |
| --- | --------- | -------------------: | --------------------: | ------------------------ |
| D   | input     |                 2.37 |                  2.45 | max_transition 330.0 ps  |
| CK  | input     |                 8.28 |                  8.06 | max_transition 330.0 ps  |
| Q   | output    |                  n/a |                   n/a | max_capacitance 105.0 fF |

The limits come from the sizing study of the cell document "detff_pe_x1
pulsed DETFF", section 3, and the delay tables end at them.

## 3. Timing

The delays and slews of the following table are taken at a CK slew of
18.6 ps and a load of 8.2 fF, the first slew of the tables and their load
nearest 10 fF. A delay runs from 50% of the input swing to 50% of the output
swing, and a slew from 20% to 80%.

| Arc                     | Typ delay (ps) | Typ slew (ps) | Slow delay (ps) | Slow slew (ps) |
| ----------------------- | -------------: | ------------: | --------------: | -------------: |
| CK rising to Q rising   |          269.7 |          56.5 |           438.5 |           88.7 |
| CK rising to Q falling  |          354.0 |          58.4 |           636.5 |          106.1 |
| CK falling to Q rising  |          267.7 |          56.5 |           434.0 |           88.6 |
| CK falling to Q falling |          354.4 |          59.8 |           637.9 |          110.4 |

## 4. Setup and hold

Each entry of the following table is the greatest of its constraint table,
which runs over D and CK slews from 18.6 ps to 330.0 ps.

| Constraint | CK edge | D edge  | Typ (ps) | Slow (ps) |
| ---------- | ------- | ------- | -------: | --------: |
| setup      | rising  | rising  |     39.2 |     -80.1 |
| setup      | rising  | falling |   -171.7 |    -305.0 |
| setup      | falling | rising  |     35.9 |     -69.0 |
| setup      | falling | falling |   -166.3 |    -298.2 |
| hold       | rising  | rising  |    568.3 |     925.2 |
| hold       | rising  | falling |    497.9 |     697.5 |
| hold       | falling | rising  |    630.3 |     982.2 |
| hold       | falling | falling |    520.8 |     758.2 |

## 5. Pulse width

The following table gives the shortest CK level at which the edge that opens
it still writes both values, with Q no more than 10% later than after a long
level, at a CK slew of 18.6 ps, searched with 1 fF and with 105 fF
(max_capacitance) on Q. The rows named Liberty give the Liberty's
min_pulse_width of each level, the longer of the two, so that it holds at
both loads. A shorter level cuts the cell's own write short.

| CK level | Q load  | Typ (ps) | Slow (ps) |
| -------- | ------- | -------: | --------: |
| high     | 1 fF    |    177.4 |     303.8 |
| high     | 105 fF  |    213.4 |     350.1 |
| high     | Liberty |    213.4 |     350.1 |
| low      | 1 fF    |    192.6 |     314.7 |
| low      | 105 fF  |    202.1 |     331.2 |
| low      | Liberty |    202.1 |     331.2 |

## 6. Power

The internal energy of one output edge at the point of section 3 is listed
in the following table. It excludes leakage, and the energy of a rising
output also excludes the C·VDD² that charges the load.

| Edge      | Typ (fJ) | Slow (fJ) |
| --------- | -------: | --------: |
| Q rising  |    45.59 |     36.36 |
| Q falling |    57.15 |     45.39 |

Leakage is listed in the following table as the mean over the states of the
Liberty and as its greatest state.

| Corner | Mean (pW) | Greatest (pW) | Greatest state |
| ------ | --------: | ------------: | -------------- |
| typ    |    1103.1 |        2727.0 | `!CK&!D&Q`     |
| slow   |    3854.8 |        7868.6 | `!CK&!D&Q`     |

## 7. Characterisation

The figures were computed by `tclsh kadet.tcl char` at the typ and slow
corners, which runs ngspice (45) on build/extracted/detff_pe_x1.spice, the
netlist that `signoff extract` wrote.
