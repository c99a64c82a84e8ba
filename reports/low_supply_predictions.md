# Predictions, low_supply

Made by `orvts run config/low_supply.toml` in the CI run of commit c5f5a51.

Each method predicts every table of a single-stage arc at a condition from the tables at tt_1v80_27c and the device parameters of `devices.csv`. An arc is admitted where every grid entry of its four tables lies within half of its allowance, the larger of 5% of the direct value's magnitude and 2 ps, and every simulated midpoint within the whole of it. A share of the limit above 1 is a miss.

## Admission

| method | condition | arcs admitted | arcs predicted | outside the model's range | entries | entries within their limit | median \|error\| (%) |
|---|---|---|---|---|---|---|---|
| alpha | tt_1v42_27c | 0 | 1 | 0 | 1096 | 65 | 54.7 |
| square | tt_1v42_27c | 0 | 1 | 0 | 1096 | 29 | 38.6 |

## Worst error by arc class

The worst entry of each table kind over all predicted arcs, by its share of the limit.

| method | condition | table | error (%) | error (ps) | direct (ps) | share of limit | cell | arc | entry |
|---|---|---|---|---|---|---|---|---|---|
| alpha | tt_1v42_27c | cell_rise | +386.2 | +5441.5 | 1409.1 | 154.47 | clkinv_8 | Y_A_neg | 1.28769 ns, 0.621989 pF (grid) |
| alpha | tt_1v42_27c | cell_fall | +487.5 | +7416.0 | 1521.2 | 195.01 | clkinv_8 | Y_A_neg | 1.5 ns, 0.875173 pF (grid) |
| alpha | tt_1v42_27c | rise_transition | -80.8 | -145.2 | 179.7 | 32.33 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | tt_1v42_27c | fall_transition | +41.5 | +18.8 | 45.4 | 16.60 | clkinv_8 | Y_A_neg | 0.122474 ns, 0.0262825 pF (grid) |
| square | tt_1v42_27c | cell_rise | +153.1 | +2157.8 | 1409.1 | 61.25 | clkinv_8 | Y_A_neg | 1.28769 ns, 0.621989 pF (grid) |
| square | tt_1v42_27c | cell_fall | +193.7 | +2947.1 | 1521.2 | 77.49 | clkinv_8 | Y_A_neg | 1.5 ns, 0.875173 pF (grid) |
| square | tt_1v42_27c | rise_transition | -74.3 | -133.5 | 179.7 | 29.73 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| square | tt_1v42_27c | fall_transition | +55.8 | +25.3 | 45.4 | 22.33 | clkinv_8 | Y_A_neg | 0.122474 ns, 0.0262825 pF (grid) |

## Arcs

| method | condition | cell | arc | result | worst entry | error (%) | share of limit |
|---|---|---|---|---|---|---|---|
| alpha | tt_1v42_27c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.875173 pF (grid) | +487.5 | 195.01 |
| square | tt_1v42_27c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.875173 pF (grid) | +193.7 | 77.49 |

## At the smallest slew and the largest load

The load term V / I carries most of these entries, so their error shows how well the device model's current ratio between the anchor and the condition follows the cell. Errors in % of the direct value.

| method | condition | cell | arc | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| alpha | tt_1v42_27c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | +46.9 | +59.5 | +0.5 | -0.4 |
| square | tt_1v42_27c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | +33.1 | +47.5 | +19.4 | +26.8 |

## clkinv_8 cell_fall at 1.5 ns and the smallest load

The direct value changes sign between conditions here, so the threshold term carries the prediction. Terms in ps.

| method | condition | vm / vdd | threshold | slope | crossover | load | residual | predicted | direct | error |
|---|---|---|---|---|---|---|---|---|---|---|
| alpha | tt_1v42_27c | 0.4536 | -116.1 | +140.3 | +197.3 | +0.3 | -84.4 | +137.5 | +163.7 | -26.2 |
| square | tt_1v42_27c | 0.4475 | -131.2 | +134.6 | +86.6 | +0.4 | -107.9 | -17.4 | +163.7 | -181.1 |

## Fits at tt_1v80_27c

| method | cell | arc | table | side state | driving flavour | vm / vdd | p | x | q | c0 (pF) | rms (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| alpha | clkinv_8 | Y_A_neg | cell_rise | none | pfet_01v8_hvt | 0.4644 | 0.2683 | 0.06265 | 0.4194 | 0 | 33.38 |
| alpha | clkinv_8 | Y_A_neg | cell_fall | none | nfet_01v8 | 0.4644 | 0.3203 | 0.06701 | 0.4082 | 0 | 32.70 |
| alpha | clkinv_8 | Y_A_neg | rise_transition | none | pfet_01v8_hvt | 0.4644 | 0.416 | -0.004866 | 0.7606 | 0.01318 | 24.79 |
| alpha | clkinv_8 | Y_A_neg | fall_transition | none | nfet_01v8 | 0.4644 | 0.4805 | 0.0007909 | 0.6675 | 0.009192 | 27.53 |
| square | clkinv_8 | Y_A_neg | cell_rise | none | pfet_01v8_hvt | 0.4609 | 0.2326 | 0.09199 | 0.512 | 0 | 33.38 |
| square | clkinv_8 | Y_A_neg | cell_fall | none | nfet_01v8 | 0.4609 | 0.2905 | 0.09839 | 0.6274 | 0 | 32.70 |
| square | clkinv_8 | Y_A_neg | rise_transition | none | pfet_01v8_hvt | 0.4609 | 0.3899 | -0.007146 | 0.9286 | 0.01318 | 24.79 |
| square | clkinv_8 | Y_A_neg | fall_transition | none | nfet_01v8 | 0.4609 | 0.4045 | 0.001161 | 1.026 | 0.009192 | 27.53 |

## Not predicted

Arcs through more than one stage wait for the stage-by-stage prediction:.

## Cost of a prediction

ngspice time of the device decks against that of the direct tables at the same condition. The temperature model reads the decks of all three grid temperatures of the condition's process.

| condition | device decks at the condition (s) | device decks of the process (s) | direct tables (s) | share, condition | share, process |
|---|---|---|---|---|---|
| tt_1v42_27c | 2.8 | 9.1 | 26.9 | 10.41% | 33.64% |
