# Predictions, ci

Made by `orvts run config/ci.toml` in the CI run of commit c5f5a51.

Each method predicts every table of a single-stage arc at a condition from the tables at tt_1v80_27c and the device parameters of `devices.csv`. An arc is admitted where every grid entry of its four tables lies within half of its allowance, the larger of 5% of the direct value's magnitude and 2 ps, and every simulated midpoint within the whole of it. A share of the limit above 1 is a miss.

## Admission

| method | condition | arcs admitted | arcs predicted | outside the model's range | entries | entries within their limit | median \|error\| (%) |
|---|---|---|---|---|---|---|---|
| alpha | ss_1v62_125c | 0 | 9 | 0 | 6944 | 1843 | 4.7 |
| alpha | ff_1v95_n40c | 0 | 9 | 0 | 7376 | 1583 | 7.0 |
| square | ss_1v62_125c | 0 | 9 | 0 | 6944 | 1196 | 7.1 |
| square | ff_1v95_n40c | 0 | 9 | 0 | 7376 | 697 | 10.5 |

## Worst error by arc class

The worst entry of each table kind over all predicted arcs, by its share of the limit.

| method | condition | table | error (%) | error (ps) | direct (ps) | share of limit | cell | arc | entry |
|---|---|---|---|---|---|---|---|---|---|
| alpha | ss_1v62_125c | cell_rise | -37.4 | -42.1 | 112.8 | 14.95 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | ss_1v62_125c | cell_fall | -158.8 | -63.7 | 40.1 | 63.51 | nor3_4 | Y_C_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | ss_1v62_125c | rise_transition | -27.5 | -36.4 | 132.3 | 11.00 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | ss_1v62_125c | fall_transition | -30.5 | -37.1 | 121.5 | 12.20 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | ff_1v95_n40c | cell_rise | +22.4 | +10.1 | 45.1 | 8.97 | clkinv_8 | Y_A_neg | 0.282311 ns, 0.0005 pF (grid) |
| alpha | ff_1v95_n40c | cell_fall | +69.0 | +26.4 | -38.3 | 26.41 | a21oi_1 | Y_A2_neg | 1.5 ns, 0.00115039 pF (grid) |
| alpha | ff_1v95_n40c | rise_transition | -19.6 | -25.8 | 131.7 | 7.85 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| alpha | ff_1v95_n40c | fall_transition | -23.4 | -19.6 | 83.7 | 9.38 | nor3_4 | Y_B_neg | 0.202392 ns, 0.0592019 pF (grid) |
| square | ss_1v62_125c | cell_rise | -54.2 | -61.1 | 112.8 | 21.68 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| square | ss_1v62_125c | cell_fall | -92.8 | -104.2 | 112.3 | 37.11 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| square | ss_1v62_125c | rise_transition | -38.9 | -51.5 | 132.3 | 15.57 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| square | ss_1v62_125c | fall_transition | -55.7 | -67.7 | 121.5 | 22.28 | clkinv_8 | Y_A_neg | 1.5 ns, 0.0005 pF (grid) |
| square | ff_1v95_n40c | cell_rise | +27.1 | +66.6 | 245.9 | 10.83 | nor3_4 | Y_A_neg | 1.07537 ns, 0.0005 pF (grid) |
| square | ff_1v95_n40c | cell_fall | -141.3 | -56.6 | 40.0 | 56.52 | nor3_4 | Y_C_neg | 1.5 ns, 0.0409938 pF (grid) |
| square | ff_1v95_n40c | rise_transition | -20.2 | -11.0 | 54.5 | 8.10 | clkinv_8 | Y_A_neg | 0.122474 ns, 0.0443253 pF (grid) |
| square | ff_1v95_n40c | fall_transition | -23.0 | -19.7 | 85.8 | 9.18 | nor3_4 | Y_A_neg | 0.202392 ns, 0.0592019 pF (grid) |

## Arcs

| method | condition | cell | arc | result | worst entry | error (%) | share of limit |
|---|---|---|---|---|---|---|---|
| alpha | ss_1v62_125c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -71.6 | 28.65 |
| alpha | ss_1v62_125c | a21oi_1 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -43.3 | 17.30 |
| alpha | ss_1v62_125c | a21oi_1 | Y_A2_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -38.2 | 15.28 |
| alpha | ss_1v62_125c | a21oi_1 | Y_B1_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -113.1 | 45.24 |
| alpha | ss_1v62_125c | mux2i_2 | Y_A0_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -39.5 | 15.79 |
| alpha | ss_1v62_125c | mux2i_2 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -39.5 | 15.79 |
| alpha | ss_1v62_125c | mux2i_2 | Y_S_pos | stages | not predicted: S reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | mux2i_2 | Y_S_neg | stages | not predicted: S reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | COUT_A_pos | stages | not predicted: A reaches COUT through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | COUT_B_pos | stages | not predicted: B reaches COUT through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | COUT_CIN_pos | stages | not predicted: CIN reaches COUT through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_A_pos | stages | not predicted: A reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_A_neg | stages | not predicted: A reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_B_pos | stages | not predicted: B reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_B_neg | stages | not predicted: B reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_CIN_pos | stages | not predicted: CIN reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | fa_1 | SUM_CIN_neg | stages | not predicted: CIN reaches SUM through more than one stage | | |
| alpha | ss_1v62_125c | xnor2_1 | Y_A_pos | stages | not predicted: A reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | xnor2_1 | Y_A_neg | stages | not predicted: A reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | xnor2_1 | Y_B_pos | stages | not predicted: B reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | xnor2_1 | Y_B_neg | stages | not predicted: B reaches Y through more than one stage | | |
| alpha | ss_1v62_125c | nor3_4 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -43.4 | 17.37 |
| alpha | ss_1v62_125c | nor3_4 | Y_B_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -55.0 | 22.01 |
| alpha | ss_1v62_125c | nor3_4 | Y_C_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -158.8 | 63.51 |
| alpha | ff_1v95_n40c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0166493 pF (grid) | +72.9 | 24.84 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.00189858 pF (grid) | +67.5 | 20.41 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_A2_neg | missed | cell_fall at 1.5 ns, 0.00115039 pF (grid) | +69.0 | 26.41 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_B1_neg | missed | cell_fall at 1.5 ns, 0.00436821 pF (grid) | +28.7 | 11.48 |
| alpha | ff_1v95_n40c | mux2i_2 | Y_A0_neg | missed | cell_fall at 1.5 ns, 0.00300039 pF (grid) | +35.0 | 13.52 |
| alpha | ff_1v95_n40c | mux2i_2 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.00300039 pF (grid) | +34.9 | 13.48 |
| alpha | ff_1v95_n40c | mux2i_2 | Y_S_pos | stages | not predicted: S reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | mux2i_2 | Y_S_neg | stages | not predicted: S reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | COUT_A_pos | stages | not predicted: A reaches COUT through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | COUT_B_pos | stages | not predicted: B reaches COUT through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | COUT_CIN_pos | stages | not predicted: CIN reaches COUT through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_A_pos | stages | not predicted: A reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_A_neg | stages | not predicted: A reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_B_pos | stages | not predicted: B reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_B_neg | stages | not predicted: B reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_CIN_pos | stages | not predicted: CIN reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | fa_1 | SUM_CIN_neg | stages | not predicted: CIN reaches SUM through more than one stage | | |
| alpha | ff_1v95_n40c | xnor2_1 | Y_A_pos | stages | not predicted: A reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | xnor2_1 | Y_A_neg | stages | not predicted: A reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | xnor2_1 | Y_B_pos | stages | not predicted: B reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | xnor2_1 | Y_B_neg | stages | not predicted: B reaches Y through more than one stage | | |
| alpha | ff_1v95_n40c | nor3_4 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.00876979 pF (grid) | +49.0 | 18.77 |
| alpha | ff_1v95_n40c | nor3_4 | Y_B_neg | missed | cell_fall at 1.07537 ns, 0.00337533 pF (grid) | +26.9 | 10.76 |
| alpha | ff_1v95_n40c | nor3_4 | Y_C_neg | missed | cell_fall at 0.282311 ns, 0.153819 pF (grid) | -26.9 | 10.77 |
| square | ss_1v62_125c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -92.8 | 37.11 |
| square | ss_1v62_125c | a21oi_1 | Y_A1_neg | missed | fall_transition at 1.5 ns, 0.0005 pF (grid) | -30.2 | 12.08 |
| square | ss_1v62_125c | a21oi_1 | Y_A2_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -26.2 | 10.47 |
| square | ss_1v62_125c | a21oi_1 | Y_B1_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -39.7 | 15.89 |
| square | ss_1v62_125c | mux2i_2 | Y_A0_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -22.0 | 8.81 |
| square | ss_1v62_125c | mux2i_2 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.0005 pF (grid) | -22.0 | 8.80 |
| square | ss_1v62_125c | mux2i_2 | Y_S_pos | stages | not predicted: S reaches Y through more than one stage | | |
| square | ss_1v62_125c | mux2i_2 | Y_S_neg | stages | not predicted: S reaches Y through more than one stage | | |
| square | ss_1v62_125c | fa_1 | COUT_A_pos | stages | not predicted: A reaches COUT through more than one stage | | |
| square | ss_1v62_125c | fa_1 | COUT_B_pos | stages | not predicted: B reaches COUT through more than one stage | | |
| square | ss_1v62_125c | fa_1 | COUT_CIN_pos | stages | not predicted: CIN reaches COUT through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_A_pos | stages | not predicted: A reaches SUM through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_A_neg | stages | not predicted: A reaches SUM through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_B_pos | stages | not predicted: B reaches SUM through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_B_neg | stages | not predicted: B reaches SUM through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_CIN_pos | stages | not predicted: CIN reaches SUM through more than one stage | | |
| square | ss_1v62_125c | fa_1 | SUM_CIN_neg | stages | not predicted: CIN reaches SUM through more than one stage | | |
| square | ss_1v62_125c | xnor2_1 | Y_A_pos | stages | not predicted: A reaches Y through more than one stage | | |
| square | ss_1v62_125c | xnor2_1 | Y_A_neg | stages | not predicted: A reaches Y through more than one stage | | |
| square | ss_1v62_125c | xnor2_1 | Y_B_pos | stages | not predicted: B reaches Y through more than one stage | | |
| square | ss_1v62_125c | xnor2_1 | Y_B_neg | stages | not predicted: B reaches Y through more than one stage | | |
| square | ss_1v62_125c | nor3_4 | Y_A_neg | missed | fall_transition at 0.650743 ns, 0.10651 pF (grid) | +18.0 | 7.22 |
| square | ss_1v62_125c | nor3_4 | Y_B_neg | missed | fall_transition at 0.863057 ns, 0.153819 pF (grid) | +17.7 | 7.07 |
| square | ss_1v62_125c | nor3_4 | Y_C_neg | missed | rise_transition at 1.5 ns, 0.0005 pF (grid) | -19.8 | 7.91 |
| square | ff_1v95_n40c | clkinv_8 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0166493 pF (grid) | +164.5 | 56.04 |
| square | ff_1v95_n40c | a21oi_1 | Y_A1_neg | missed | cell_fall at 1.5 ns, 0.00189858 pF (grid) | +55.7 | 16.83 |
| square | ff_1v95_n40c | a21oi_1 | Y_A2_neg | missed | cell_fall at 1.5 ns, 0.00115039 pF (grid) | +59.4 | 22.74 |
| square | ff_1v95_n40c | a21oi_1 | Y_B1_neg | missed | cell_fall at 1.5 ns, 0.0100503 pF (grid) | -84.0 | 33.60 |
| square | ff_1v95_n40c | mux2i_2 | Y_A0_neg | missed | cell_fall at 0.650743 ns, 0.108042 pF (grid) | -21.2 | 8.49 |
| square | ff_1v95_n40c | mux2i_2 | Y_A1_neg | missed | cell_fall at 0.650743 ns, 0.108042 pF (grid) | -21.2 | 8.49 |
| square | ff_1v95_n40c | mux2i_2 | Y_S_pos | stages | not predicted: S reaches Y through more than one stage | | |
| square | ff_1v95_n40c | mux2i_2 | Y_S_neg | stages | not predicted: S reaches Y through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | COUT_A_pos | stages | not predicted: A reaches COUT through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | COUT_B_pos | stages | not predicted: B reaches COUT through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | COUT_CIN_pos | stages | not predicted: CIN reaches COUT through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_A_pos | stages | not predicted: A reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_A_neg | stages | not predicted: A reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_B_pos | stages | not predicted: B reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_B_neg | stages | not predicted: B reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_CIN_pos | stages | not predicted: CIN reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | fa_1 | SUM_CIN_neg | stages | not predicted: CIN reaches SUM through more than one stage | | |
| square | ff_1v95_n40c | xnor2_1 | Y_A_pos | stages | not predicted: A reaches Y through more than one stage | | |
| square | ff_1v95_n40c | xnor2_1 | Y_A_neg | stages | not predicted: A reaches Y through more than one stage | | |
| square | ff_1v95_n40c | xnor2_1 | Y_B_pos | stages | not predicted: B reaches Y through more than one stage | | |
| square | ff_1v95_n40c | xnor2_1 | Y_B_neg | stages | not predicted: B reaches Y through more than one stage | | |
| square | ff_1v95_n40c | nor3_4 | Y_A_neg | missed | cell_fall at 1.5 ns, 0.0227857 pF (grid) | -207.1 | 35.68 |
| square | ff_1v95_n40c | nor3_4 | Y_B_neg | missed | cell_fall at 1.5 ns, 0.0227857 pF (grid) | -6010.9 | 42.84 |
| square | ff_1v95_n40c | nor3_4 | Y_C_neg | missed | cell_fall at 1.5 ns, 0.0409938 pF (grid) | -141.3 | 56.52 |

## At the smallest slew and the largest load

The load term V / I carries most of these entries, so their error shows how well the device model's current ratio between the anchor and the condition follows the cell. Errors in % of the direct value.

| method | condition | cell | arc | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| alpha | ss_1v62_125c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | +2.6 | -2.0 | +1.6 | -3.2 |
| alpha | ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.01 | 0.0741677 | -2.9 | -11.4 | -2.1 | -10.8 |
| alpha | ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.01 | 0.0741677 | -3.0 | -11.1 | -2.1 | -10.7 |
| alpha | ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.01 | 0.0741677 | -3.0 | -5.0 | -2.1 | -4.3 |
| alpha | ss_1v62_125c | mux2i_2 | Y_A0_neg | 0.01 | 0.108042 | -2.9 | -11.8 | -2.4 | -10.9 |
| alpha | ss_1v62_125c | mux2i_2 | Y_A1_neg | 0.01 | 0.108042 | -2.9 | -11.8 | -2.4 | -10.9 |
| alpha | ss_1v62_125c | nor3_4 | Y_A_neg | 0.01 | 0.153819 | -4.4 | -6.5 | -3.4 | -5.4 |
| alpha | ss_1v62_125c | nor3_4 | Y_B_neg | 0.01 | 0.153819 | -4.4 | -6.8 | -3.4 | -5.5 |
| alpha | ss_1v62_125c | nor3_4 | Y_C_neg | 0.01 | 0.153819 | -4.3 | -7.2 | -3.4 | -5.5 |
| alpha | ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | -8.1 | -3.8 | -4.9 | -1.5 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.01 | 0.0741677 | +3.2 | +2.5 | +3.2 | +5.5 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.01 | 0.0741677 | +3.4 | +2.9 | +3.2 | +5.7 |
| alpha | ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.01 | 0.0741677 | +3.3 | -5.3 | +3.1 | -1.8 |
| alpha | ff_1v95_n40c | mux2i_2 | Y_A0_neg | 0.01 | 0.108042 | +2.9 | +1.6 | +3.5 | +5.5 |
| alpha | ff_1v95_n40c | mux2i_2 | Y_A1_neg | 0.01 | 0.108042 | +2.9 | +1.6 | +3.5 | +5.5 |
| alpha | ff_1v95_n40c | nor3_4 | Y_A_neg | 0.01 | 0.153819 | +6.8 | -5.7 | +5.9 | -2.4 |
| alpha | ff_1v95_n40c | nor3_4 | Y_B_neg | 0.01 | 0.153819 | +6.6 | -6.2 | +5.9 | -2.4 |
| alpha | ff_1v95_n40c | nor3_4 | Y_C_neg | 0.01 | 0.153819 | +6.4 | -6.7 | +5.8 | -2.4 |
| square | ss_1v62_125c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | +13.4 | +12.5 | +14.0 | +12.7 |
| square | ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.01 | 0.0741677 | +8.7 | -0.3 | +9.8 | +1.1 |
| square | ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.01 | 0.0741677 | +8.6 | +0.2 | +9.9 | +1.4 |
| square | ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.01 | 0.0741677 | +8.6 | +6.4 | +9.8 | +8.4 |
| square | ss_1v62_125c | mux2i_2 | Y_A0_neg | 0.01 | 0.108042 | +8.5 | -1.0 | +9.6 | +1.0 |
| square | ss_1v62_125c | mux2i_2 | Y_A1_neg | 0.01 | 0.108042 | +8.5 | -1.0 | +9.6 | +1.0 |
| square | ss_1v62_125c | nor3_4 | Y_A_neg | 0.01 | 0.153819 | +7.1 | +4.8 | +8.3 | +6.9 |
| square | ss_1v62_125c | nor3_4 | Y_B_neg | 0.01 | 0.153819 | +7.0 | +4.3 | +8.4 | +6.7 |
| square | ss_1v62_125c | nor3_4 | Y_C_neg | 0.01 | 0.153819 | +7.2 | +3.7 | +8.3 | +6.7 |
| square | ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.01 | 1.38154 | -19.5 | -11.9 | -18.8 | -12.1 |
| square | ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.01 | 0.0741677 | -11.2 | -5.7 | -12.0 | -5.5 |
| square | ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.01 | 0.0741677 | -11.1 | -5.9 | -12.0 | -5.6 |
| square | ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.01 | 0.0741677 | -11.1 | -12.1 | -12.0 | -11.7 |
| square | ff_1v95_n40c | mux2i_2 | Y_A0_neg | 0.01 | 0.108042 | -11.2 | -5.7 | -11.8 | -5.4 |
| square | ff_1v95_n40c | mux2i_2 | Y_A1_neg | 0.01 | 0.108042 | -11.2 | -5.7 | -11.8 | -5.4 |
| square | ff_1v95_n40c | nor3_4 | Y_A_neg | 0.01 | 0.153819 | -8.3 | -11.9 | -9.7 | -11.5 |
| square | ff_1v95_n40c | nor3_4 | Y_B_neg | 0.01 | 0.153819 | -8.3 | -12.0 | -9.6 | -11.3 |
| square | ff_1v95_n40c | nor3_4 | Y_C_neg | 0.01 | 0.153819 | -8.3 | -12.0 | -9.7 | -11.3 |

## clkinv_8 cell_fall at 1.5 ns and the smallest load

The direct value changes sign between conditions here, so the threshold term carries the prediction. Terms in ps.

| method | condition | vm / vdd | threshold | slope | crossover | load | residual | predicted | direct | error |
|---|---|---|---|---|---|---|---|---|---|---|
| alpha | ss_1v62_125c | 0.4925 | -18.6 | +125.7 | +23.9 | +0.4 | -99.5 | +31.9 | +112.3 | -80.5 |
| alpha | ff_1v95_n40c | 0.4506 | -123.6 | +94.8 | +7.3 | +0.2 | -40.8 | -62.1 | -99.4 | +37.3 |
| square | ss_1v62_125c | 0.4902 | -24.6 | +126.0 | +22.1 | +0.5 | -115.9 | +8.1 | +112.3 | -104.2 |
| square | ff_1v95_n40c | 0.4492 | -127.0 | +112.2 | +9.9 | +0.1 | -36.4 | -41.2 | -99.4 | +58.3 |

## Fits at tt_1v80_27c

| method | cell | arc | table | side state | driving flavour | vm / vdd | p | x | q | c0 (pF) | rms (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| alpha | clkinv_8 | Y_A_neg | cell_rise | none | pfet_01v8_hvt | 0.4644 | 0.2683 | 0.06265 | 0.4194 | 0 | 33.38 |
| alpha | clkinv_8 | Y_A_neg | cell_fall | none | nfet_01v8 | 0.4644 | 0.3203 | 0.06701 | 0.4082 | 0 | 32.70 |
| alpha | clkinv_8 | Y_A_neg | rise_transition | none | pfet_01v8_hvt | 0.4644 | 0.416 | -0.004866 | 0.7606 | 0.01318 | 24.79 |
| alpha | clkinv_8 | Y_A_neg | fall_transition | none | nfet_01v8 | 0.4644 | 0.4805 | 0.0007909 | 0.6675 | 0.009192 | 27.53 |
| alpha | a21oi_1 | Y_A1_neg | cell_rise | A2=1 B1=0 | pfet_01v8_hvt | 0.4542 | 0.3629 | 0.03775 | 0.5212 | 0.002659 | 22.37 |
| alpha | a21oi_1 | Y_A1_neg | cell_fall | A2=1 B1=0 | nfet_01v8 | 0.4542 | 0.188 | 0.06083 | 0.3114 | 0.002381 | 20.09 |
| alpha | a21oi_1 | Y_A1_neg | rise_transition | A2=1 B1=0 | pfet_01v8_hvt | 0.4542 | 0.4501 | -0.0173 | 0.7882 | 0.001114 | 8.48 |
| alpha | a21oi_1 | Y_A1_neg | fall_transition | A2=1 B1=0 | nfet_01v8 | 0.4542 | 0.4927 | 0.006677 | 0.5465 | 0.001393 | 18.52 |
| alpha | a21oi_1 | Y_A2_neg | cell_rise | A1=1 B1=0 | pfet_01v8_hvt | 0.4542 | 0.4498 | 0.03301 | 0.5245 | 0.003905 | 19.73 |
| alpha | a21oi_1 | Y_A2_neg | cell_fall | A1=1 B1=0 | nfet_01v8 | 0.4542 | 0.2425 | 0.04979 | 0.3367 | 0.003354 | 18.48 |
| alpha | a21oi_1 | Y_A2_neg | rise_transition | A1=1 B1=0 | pfet_01v8_hvt | 0.4542 | 0.4413 | -0.01705 | 0.789 | 0.001747 | 8.43 |
| alpha | a21oi_1 | Y_A2_neg | fall_transition | A1=1 B1=0 | nfet_01v8 | 0.4542 | 0.4417 | -0.0001737 | 0.5694 | 0.001702 | 11.88 |
| alpha | a21oi_1 | Y_B1_neg | cell_rise | A1=1 A2=0 | pfet_01v8_hvt | 0.4452 | 0.3692 | 0.05141 | 0.5072 | 0.002707 | 24.61 |
| alpha | a21oi_1 | Y_B1_neg | cell_fall | A1=1 A2=0 | nfet_01v8 | 0.4452 | 0.06022 | 0.07686 | 0.2421 | 0.0006727 | 14.27 |
| alpha | a21oi_1 | Y_B1_neg | rise_transition | A1=1 A2=0 | pfet_01v8_hvt | 0.4452 | 0.5137 | -0.01974 | 0.7822 | 0.001906 | 16.47 |
| alpha | a21oi_1 | Y_B1_neg | fall_transition | A1=1 A2=0 | nfet_01v8 | 0.4452 | 0.4816 | 0.01568 | 0.562 | 0.001695 | 12.84 |
| alpha | mux2i_2 | Y_A0_neg | cell_rise | A1=1 S=0 | pfet_01v8_hvt | 0.4542 | 0.4046 | 0.04798 | 0.5047 | 0.005758 | 22.31 |
| alpha | mux2i_2 | Y_A0_neg | cell_fall | A1=0 S=0 | nfet_01v8 | 0.4542 | 0.07505 | 0.06908 | 0.2814 | 0.005534 | 16.17 |
| alpha | mux2i_2 | Y_A0_neg | rise_transition | A1=0 S=0 | pfet_01v8_hvt | 0.4542 | 0.6659 | -0.02449 | 0.7875 | 0.005735 | 13.48 |
| alpha | mux2i_2 | Y_A0_neg | fall_transition | A1=1 S=0 | nfet_01v8 | 0.4542 | 0.5563 | 0.007661 | 0.5291 | 0.004374 | 13.82 |
| alpha | mux2i_2 | Y_A1_neg | cell_rise | A0=1 S=1 | pfet_01v8_hvt | 0.4542 | 0.4048 | 0.04799 | 0.5048 | 0.005751 | 22.30 |
| alpha | mux2i_2 | Y_A1_neg | cell_fall | A0=0 S=1 | nfet_01v8 | 0.4542 | 0.07456 | 0.06906 | 0.2817 | 0.005548 | 16.18 |
| alpha | mux2i_2 | Y_A1_neg | rise_transition | A0=0 S=1 | pfet_01v8_hvt | 0.4542 | 0.6659 | -0.0245 | 0.7876 | 0.005734 | 13.48 |
| alpha | mux2i_2 | Y_A1_neg | fall_transition | A0=1 S=1 | nfet_01v8 | 0.4542 | 0.5558 | 0.007703 | 0.5287 | 0.004391 | 13.81 |
| alpha | nor3_4 | Y_A_neg | cell_rise | B=0 C=0 | pfet_01v8_hvt | 0.4391 | 0.1758 | 0.04022 | 0.5361 | 0.01364 | 14.23 |
| alpha | nor3_4 | Y_A_neg | cell_fall | B=0 C=0 | nfet_01v8 | 0.4391 | 0.1168 | 0.06975 | 0.2072 | 0.01254 | 8.88 |
| alpha | nor3_4 | Y_A_neg | rise_transition | B=0 C=0 | pfet_01v8_hvt | 0.4391 | 0.3677 | -0.01771 | 0.789 | 0.005982 | 4.70 |
| alpha | nor3_4 | Y_A_neg | fall_transition | B=0 C=0 | nfet_01v8 | 0.4391 | 0.3242 | 0.02509 | 0.4912 | 0.004414 | 10.53 |
| alpha | nor3_4 | Y_B_neg | cell_rise | A=0 C=0 | pfet_01v8_hvt | 0.4391 | 0.1393 | 0.05638 | 0.519 | 0.01058 | 18.19 |
| alpha | nor3_4 | Y_B_neg | cell_fall | A=0 C=0 | nfet_01v8 | 0.4391 | 0.0073 | 0.07508 | 0.164 | 0.01099 | 7.92 |
| alpha | nor3_4 | Y_B_neg | rise_transition | A=0 C=0 | pfet_01v8_hvt | 0.4391 | 0.4595 | -0.02088 | 0.787 | 0.006299 | 7.63 |
| alpha | nor3_4 | Y_B_neg | fall_transition | A=0 C=0 | nfet_01v8 | 0.4391 | 0.3014 | 0.02761 | 0.4557 | 0.002861 | 8.98 |
| alpha | nor3_4 | Y_C_neg | cell_rise | A=0 B=0 | pfet_01v8_hvt | 0.4391 | 0.2061 | 0.06472 | 0.5003 | 0.005413 | 20.63 |
| alpha | nor3_4 | Y_C_neg | cell_fall | A=0 B=0 | nfet_01v8 | 0.4391 | -0.05952 | 0.08112 | 0.1002 | 0.005115 | 8.07 |
| alpha | nor3_4 | Y_C_neg | rise_transition | A=0 B=0 | pfet_01v8_hvt | 0.4391 | 0.4225 | -0.01139 | 0.7712 | 0.006137 | 16.00 |
| alpha | nor3_4 | Y_C_neg | fall_transition | A=0 B=0 | nfet_01v8 | 0.4391 | 0.3306 | 0.02818 | 0.4233 | 0.0009427 | 7.93 |
| square | clkinv_8 | Y_A_neg | cell_rise | none | pfet_01v8_hvt | 0.4609 | 0.2326 | 0.09199 | 0.512 | 0 | 33.38 |
| square | clkinv_8 | Y_A_neg | cell_fall | none | nfet_01v8 | 0.4609 | 0.2905 | 0.09839 | 0.6274 | 0 | 32.70 |
| square | clkinv_8 | Y_A_neg | rise_transition | none | pfet_01v8_hvt | 0.4609 | 0.3899 | -0.007146 | 0.9286 | 0.01318 | 24.79 |
| square | clkinv_8 | Y_A_neg | fall_transition | none | nfet_01v8 | 0.4609 | 0.4045 | 0.001161 | 1.026 | 0.009192 | 27.53 |
| square | a21oi_1 | Y_A1_neg | cell_rise | A2=1 B1=0 | pfet_01v8_hvt | 0.4325 | 0.2216 | 0.05281 | 0.6363 | 0.002659 | 22.37 |
| square | a21oi_1 | Y_A1_neg | cell_fall | A2=1 B1=0 | nfet_01v8 | 0.4325 | 0.2903 | 0.08509 | 0.4725 | 0.002381 | 20.09 |
| square | a21oi_1 | Y_A1_neg | rise_transition | A2=1 B1=0 | pfet_01v8_hvt | 0.4325 | 0.4218 | -0.02419 | 0.9623 | 0.001114 | 8.48 |
| square | a21oi_1 | Y_A1_neg | fall_transition | A2=1 B1=0 | nfet_01v8 | 0.4325 | 0.417 | 0.009339 | 0.8293 | 0.001393 | 18.52 |
| square | a21oi_1 | Y_A2_neg | cell_rise | A1=1 B1=0 | pfet_01v8_hvt | 0.4325 | 0.303 | 0.04617 | 0.6403 | 0.003905 | 19.73 |
| square | a21oi_1 | Y_A2_neg | cell_fall | A1=1 B1=0 | nfet_01v8 | 0.4325 | 0.3364 | 0.06965 | 0.511 | 0.003354 | 18.48 |
| square | a21oi_1 | Y_A2_neg | rise_transition | A1=1 B1=0 | pfet_01v8_hvt | 0.4325 | 0.4137 | -0.02385 | 0.9632 | 0.001747 | 8.43 |
| square | a21oi_1 | Y_A2_neg | fall_transition | A1=1 B1=0 | nfet_01v8 | 0.4325 | 0.3738 | -0.000243 | 0.864 | 0.001702 | 11.88 |
| square | a21oi_1 | Y_B1_neg | cell_rise | A1=1 A2=0 | pfet_01v8_hvt | 0.4114 | 0.1614 | 0.07109 | 0.6192 | 0.002707 | 24.61 |
| square | a21oi_1 | Y_B1_neg | cell_fall | A1=1 A2=0 | nfet_01v8 | 0.4114 | 0.2553 | 0.1063 | 0.3674 | 0.0006727 | 14.27 |
| square | a21oi_1 | Y_B1_neg | rise_transition | A1=1 A2=0 | pfet_01v8_hvt | 0.4114 | 0.4815 | -0.0273 | 0.9549 | 0.001906 | 16.47 |
| square | a21oi_1 | Y_B1_neg | fall_transition | A1=1 A2=0 | nfet_01v8 | 0.4114 | 0.4075 | 0.02168 | 0.8529 | 0.001695 | 12.84 |
| square | mux2i_2 | Y_A0_neg | cell_rise | A1=1 S=0 | pfet_01v8_hvt | 0.4325 | 0.2607 | 0.06711 | 0.6162 | 0.005758 | 22.31 |
| square | mux2i_2 | Y_A0_neg | cell_fall | A1=0 S=0 | nfet_01v8 | 0.4325 | 0.1947 | 0.09663 | 0.4271 | 0.005534 | 16.17 |
| square | mux2i_2 | Y_A0_neg | rise_transition | A1=0 S=0 | pfet_01v8_hvt | 0.4325 | 0.6241 | -0.03426 | 0.9613 | 0.005735 | 13.48 |
| square | mux2i_2 | Y_A0_neg | fall_transition | A1=1 S=0 | nfet_01v8 | 0.4325 | 0.4708 | 0.01072 | 0.8029 | 0.004374 | 13.82 |
| square | mux2i_2 | Y_A1_neg | cell_rise | A0=1 S=1 | pfet_01v8_hvt | 0.4325 | 0.2609 | 0.06712 | 0.6162 | 0.005751 | 22.30 |
| square | mux2i_2 | Y_A1_neg | cell_fall | A0=0 S=1 | nfet_01v8 | 0.4325 | 0.1943 | 0.0966 | 0.4275 | 0.005548 | 16.18 |
| square | mux2i_2 | Y_A1_neg | rise_transition | A0=0 S=1 | pfet_01v8_hvt | 0.4325 | 0.6242 | -0.03428 | 0.9615 | 0.005734 | 13.48 |
| square | mux2i_2 | Y_A1_neg | fall_transition | A0=1 S=1 | nfet_01v8 | 0.4325 | 0.4703 | 0.01077 | 0.8023 | 0.004391 | 13.81 |
| square | nor3_4 | Y_A_neg | cell_rise | B=0 C=0 | pfet_01v8_hvt | 0.4001 | -0.04851 | 0.05555 | 0.6544 | 0.01364 | 14.23 |
| square | nor3_4 | Y_A_neg | cell_fall | B=0 C=0 | nfet_01v8 | 0.4001 | 0.3349 | 0.09634 | 0.3144 | 0.01254 | 8.88 |
| square | nor3_4 | Y_A_neg | rise_transition | B=0 C=0 | pfet_01v8_hvt | 0.4001 | 0.3446 | -0.02447 | 0.9633 | 0.005982 | 4.70 |
| square | nor3_4 | Y_A_neg | fall_transition | B=0 C=0 | nfet_01v8 | 0.4001 | 0.2743 | 0.03466 | 0.7455 | 0.004414 | 10.53 |
| square | nor3_4 | Y_B_neg | cell_rise | A=0 C=0 | pfet_01v8_hvt | 0.4001 | -0.08271 | 0.07788 | 0.6336 | 0.01058 | 18.19 |
| square | nor3_4 | Y_B_neg | cell_fall | A=0 C=0 | nfet_01v8 | 0.4001 | 0.2423 | 0.1037 | 0.2489 | 0.01099 | 7.92 |
| square | nor3_4 | Y_B_neg | rise_transition | A=0 C=0 | pfet_01v8_hvt | 0.4001 | 0.4307 | -0.02884 | 0.9608 | 0.006299 | 7.63 |
| square | nor3_4 | Y_B_neg | fall_transition | A=0 C=0 | nfet_01v8 | 0.4001 | 0.255 | 0.03813 | 0.6915 | 0.002861 | 8.98 |
| square | nor3_4 | Y_C_neg | cell_rise | A=0 B=0 | pfet_01v8_hvt | 0.4001 | -0.02011 | 0.0894 | 0.6108 | 0.005413 | 20.63 |
| square | nor3_4 | Y_C_neg | cell_fall | A=0 B=0 | nfet_01v8 | 0.4001 | 0.1857 | 0.1121 | 0.1521 | 0.005115 | 8.07 |
| square | nor3_4 | Y_C_neg | rise_transition | A=0 B=0 | pfet_01v8_hvt | 0.4001 | 0.396 | -0.01573 | 0.9415 | 0.006137 | 16.00 |
| square | nor3_4 | Y_C_neg | fall_transition | A=0 B=0 | nfet_01v8 | 0.4001 | 0.2798 | 0.03892 | 0.6424 | 0.0009427 | 7.93 |

## Not predicted

Arcs through more than one stage wait for the stage-by-stage prediction: mux2i_2 Y_S_pos, mux2i_2 Y_S_neg, fa_1 COUT_A_pos, fa_1 COUT_B_pos, fa_1 COUT_CIN_pos, fa_1 SUM_A_pos, fa_1 SUM_A_neg, fa_1 SUM_B_pos, fa_1 SUM_B_neg, fa_1 SUM_CIN_pos, fa_1 SUM_CIN_neg, xnor2_1 Y_A_pos, xnor2_1 Y_A_neg, xnor2_1 Y_B_pos, xnor2_1 Y_B_neg.

## Cost of a prediction

ngspice time of the device decks against that of the direct tables at the same condition. The temperature model reads the decks of all three grid temperatures of the condition's process.

| condition | device decks at the condition (s) | device decks of the process (s) | direct tables (s) | share, condition | share, process |
|---|---|---|---|---|---|
| ss_1v62_125c | 2.4 | 7.6 | 508.3 | 0.47% | 1.50% |
| ff_1v95_n40c | 2.4 | 7.0 | 723.7 | 0.33% | 0.97% |
