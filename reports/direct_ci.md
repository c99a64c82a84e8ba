# Direct characterisation, ci

Made by `orvts run config/ci.toml` in the CI run of commit 2d06a40.

## Check centres

| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result |
|---|---|---|---|---|---|---|
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 1.24 | added |
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.97 | held |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 1.02 | added |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.91 | held |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 1.03 | added |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.51 | held |
| ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.80 | held |
| ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.67 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.50 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.48 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.68 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 0.49 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.64 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.48 | held |
| ss_1v62_125c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.68 | held |
| ss_1v62_125c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.15 | held |
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.81 | held |
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.79 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.78 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.74 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.80 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.73 | held |

## Second simulations at tt_1v80_27c

| cell | figure | value | second | unit | difference | result |
|---|---|---|---|---|---|---|
| clkinv_8 | Y_A_neg cell_rise at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0748032 | 0.0748119 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg cell_fall at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0639199 | 0.0639266 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg rise_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0441289 | 0.0441041 | ns | +0.06% | agrees |
| clkinv_8 | Y_A_neg fall_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0437838 | 0.0437462 | ns | +0.09% | agrees |
| a21oi_1 | Y_A1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.181357 | 0.181348 | ns | +0.00% | agrees |
| a21oi_1 | Y_A1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.094286 | 0.0942984 | ns | -0.01% | agrees |
| a21oi_1 | Y_A1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.149059 | 0.149049 | ns | +0.01% | agrees |
| a21oi_1 | Y_A1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0662108 | 0.0661772 | ns | +0.05% | agrees |
| a21oi_1 | Y_A2_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.198974 | 0.198972 | ns | +0.00% | agrees |
| a21oi_1 | Y_A2_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0917087 | 0.0917119 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.163107 | 0.163072 | ns | +0.02% | agrees |
| a21oi_1 | Y_A2_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0624678 | 0.0624311 | ns | +0.06% | agrees |
| a21oi_1 | Y_B1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.183359 | 0.183406 | ns | -0.03% | agrees |
| a21oi_1 | Y_B1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0670545 | 0.0670542 | ns | +0.00% | agrees |
| a21oi_1 | Y_B1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.163042 | 0.162992 | ns | +0.03% | agrees |
| a21oi_1 | Y_B1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0516063 | 0.0515636 | ns | +0.08% | agrees |
| clkinv_8 | A rise capacitance against small-signal AC | 0.0180456 | 0.0180002 | pF | +0.25% | agrees |
| clkinv_8 | A fall capacitance against small-signal AC | 0.017973 | 0.0180002 | pF | -0.15% | agrees |
| a21oi_1 | A1 rise capacitance against small-signal AC | 0.00203095 | 0.00203267 | pF | -0.08% | agrees |
| a21oi_1 | A1 fall capacitance against small-signal AC | 0.00203645 | 0.00203267 | pF | +0.19% | agrees |
| a21oi_1 | A2 rise capacitance against small-signal AC | 0.00199459 | 0.00198153 | pF | +0.66% | agrees |
| a21oi_1 | A2 fall capacitance against small-signal AC | 0.00198255 | 0.00198153 | pF | +0.05% | agrees |
| a21oi_1 | B1 rise capacitance against small-signal AC | 0.00205718 | 0.00205813 | pF | -0.05% | agrees |
| a21oi_1 | B1 fall capacitance against small-signal AC | 0.00205803 | 0.00205813 | pF | -0.00% | agrees |
| clkinv_8 | leakage at !A, gmin 1e-15 against 1e-17 | 0.000677794 | 0.000651911 | nW | +3.97% | agrees |
| clkinv_8 | leakage at A, gmin 1e-15 against 1e-17 | 0.0327597 | 0.0327214 | nW | +0.12% | agrees |
| a21oi_1 | leakage at !A1&!A2&!B1, gmin 1e-15 against 1e-17 | 0.000321455 | 0.000314973 | nW | +2.06% | agrees |
| a21oi_1 | leakage at !A1&!A2&B1, gmin 1e-15 against 1e-17 | 0.00272997 | 0.00272676 | nW | +0.12% | agrees |
| a21oi_1 | leakage at !A1&A2&!B1, gmin 1e-15 against 1e-17 | 0.000512627 | 0.000506233 | nW | +1.26% | agrees |
| a21oi_1 | leakage at !A1&A2&B1, gmin 1e-15 against 1e-17 | 0.00272997 | 0.00272676 | nW | +0.12% | agrees |
| a21oi_1 | leakage at A1&!A2&!B1, gmin 1e-15 against 1e-17 | 0.00049719 | 0.000485749 | nW | +2.36% | agrees |
| a21oi_1 | leakage at A1&!A2&B1, gmin 1e-15 against 1e-17 | 0.00272995 | 0.00272686 | nW | +0.11% | agrees |
| a21oi_1 | leakage at A1&A2&!B1, gmin 1e-15 against 1e-17 | 0.000298511 | 0.000289181 | nW | +3.23% | agrees |
| a21oi_1 | leakage at A1&A2&B1, gmin 1e-15 against 1e-17 | 0.00272818 | 0.00272492 | nW | +0.12% | agrees |

## Runs

73 jobs, 0 from the cache, 5503 points simulated, 610 s of ngspice.
