# Direct characterisation, ci

Made by `orvts run config/ci.toml` in the CI run of commit fa78cf0.

## Check centres

| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.81 | held |
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.79 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.78 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.74 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.80 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.73 | held |
| tt_1v80_27c | fa_1 | COUT_A_pos | 0.202392 | 0.000700735 | 0.58 | held |
| tt_1v80_27c | fa_1 | COUT_A_pos | 0.202392 | 0.00182603 | 0.56 | held |
| tt_1v80_27c | fa_1 | COUT_B_pos | 0.202392 | 0.000700735 | 0.79 | held |
| tt_1v80_27c | fa_1 | COUT_B_pos | 0.558635 | 0.0159519 | 0.79 | held |
| tt_1v80_27c | fa_1 | COUT_CIN_pos | 1.28769 | 0.0159519 | 0.80 | held |
| tt_1v80_27c | fa_1 | COUT_CIN_pos | 0.202392 | 0.000700735 | 0.79 | held |
| tt_1v80_27c | fa_1 | SUM_A_pos | 0.466527 | 0.000700418 | 0.93 | held |
| tt_1v80_27c | fa_1 | SUM_A_pos | 0.466527 | 0.00110125 | 0.90 | held |
| tt_1v80_27c | fa_1 | SUM_A_neg | 1.07537 | 0.00610525 | 0.78 | held |
| tt_1v80_27c | fa_1 | SUM_A_neg | 0.0380918 | 0.00610525 | 0.77 | held |
| tt_1v80_27c | fa_1 | SUM_B_pos | 0.202392 | 0.000700418 | 0.54 | held |
| tt_1v80_27c | fa_1 | SUM_B_pos | 0.202392 | 0.00182342 | 0.54 | held |
| tt_1v80_27c | fa_1 | SUM_B_neg | 1.07537 | 0.00610525 | 0.70 | held |
| tt_1v80_27c | fa_1 | SUM_B_neg | 1.07537 | 0.00234517 | 0.69 | held |
| tt_1v80_27c | fa_1 | SUM_CIN_pos | 0.558635 | 0.00110125 | 0.74 | held |
| tt_1v80_27c | fa_1 | SUM_CIN_pos | 0.558635 | 0.000700418 | 0.73 | held |
| tt_1v80_27c | fa_1 | SUM_CIN_neg | 0.466527 | 0.00610525 | 0.74 | held |
| tt_1v80_27c | fa_1 | SUM_CIN_neg | 0.466527 | 0.015894 | 0.67 | held |
| tt_1v80_27c | mux2i_2 | Y_A0_neg | 0.863057 | 0.000681205 | 0.83 | held |
| tt_1v80_27c | mux2i_2 | Y_A0_neg | 0.863057 | 0.00104361 | 0.79 | held |
| tt_1v80_27c | mux2i_2 | Y_A1_neg | 0.863057 | 0.000681205 | 0.83 | held |
| tt_1v80_27c | mux2i_2 | Y_A1_neg | 0.863057 | 0.00104361 | 0.79 | held |
| tt_1v80_27c | mux2i_2 | Y_S_pos | 0.466527 | 0.000681205 | 0.78 | held |
| tt_1v80_27c | mux2i_2 | Y_S_pos | 0.466527 | 0.00104361 | 0.77 | held |
| tt_1v80_27c | mux2i_2 | Y_S_neg | 0.0878035 | 0.000681205 | 0.85 | held |
| tt_1v80_27c | mux2i_2 | Y_S_neg | 0.0878035 | 0.00104361 | 0.81 | held |
| tt_1v80_27c | nor3_4 | Y_A_neg | 0.863057 | 0.000699775 | 0.96 | held |
| tt_1v80_27c | nor3_4 | Y_A_neg | 0.863057 | 0.00109932 | 0.94 | held |
| tt_1v80_27c | nor3_4 | Y_B_neg | 1.28769 | 0.00404964 | 0.85 | held |
| tt_1v80_27c | nor3_4 | Y_B_neg | 1.28769 | 0.0122738 | 0.80 | held |
| tt_1v80_27c | nor3_4 | Y_C_neg | 0.374419 | 0.0828562 | 0.82 | held |
| tt_1v80_27c | nor3_4 | Y_C_neg | 0.374419 | 0.00404964 | 0.76 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.202392 | 0.00065956 | 0.77 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.202392 | 0.00097868 | 0.73 | held |
| tt_1v80_27c | xnor2_1 | Y_A_neg | 0.0878035 | 0.00065956 | 0.92 | held |
| tt_1v80_27c | xnor2_1 | Y_A_neg | 0.863057 | 0.00065956 | 0.78 | held |
| tt_1v80_27c | xnor2_1 | Y_B_pos | 0.202392 | 0.00065956 | 0.81 | held |
| tt_1v80_27c | xnor2_1 | Y_B_pos | 0.202392 | 0.00097868 | 0.77 | held |
| tt_1v80_27c | xnor2_1 | Y_B_neg | 0.374419 | 0.00341806 | 0.66 | held |
| tt_1v80_27c | xnor2_1 | Y_B_neg | 0.374419 | 0.00057978 | 0.65 | held |
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 1.24 | added |
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.98 | held |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 1.02 | added |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.91 | held |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 1.03 | added |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.52 | held |
| ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.80 | held |
| ff_1v95_n40c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.67 | held |
| ff_1v95_n40c | fa_1 | COUT_A_pos | 0.202392 | 0.000700735 | 0.90 | held |
| ff_1v95_n40c | fa_1 | COUT_A_pos | 0.202392 | 0.00182603 | 0.82 | held |
| ff_1v95_n40c | fa_1 | COUT_B_pos | 0.202392 | 0.000700735 | 0.96 | held |
| ff_1v95_n40c | fa_1 | COUT_B_pos | 0.558635 | 0.0159519 | 0.37 | held |
| ff_1v95_n40c | fa_1 | COUT_CIN_pos | 1.28769 | 0.0159519 | 1.14 | added |
| ff_1v95_n40c | fa_1 | COUT_CIN_pos | 0.202392 | 0.000700735 | 0.98 | held |
| ff_1v95_n40c | fa_1 | SUM_A_pos | 0.466527 | 0.000700418 | 1.29 | added |
| ff_1v95_n40c | fa_1 | SUM_A_pos | 0.466527 | 0.00110125 | 1.22 | added |
| ff_1v95_n40c | fa_1 | SUM_A_neg | 1.07537 | 0.00610525 | 1.03 | added |
| ff_1v95_n40c | fa_1 | SUM_A_neg | 0.0380918 | 0.00610525 | 0.73 | held |
| ff_1v95_n40c | fa_1 | SUM_B_pos | 0.202392 | 0.000700418 | 0.85 | held |
| ff_1v95_n40c | fa_1 | SUM_B_pos | 0.202392 | 0.00182342 | 0.78 | held |
| ff_1v95_n40c | fa_1 | SUM_B_neg | 1.07537 | 0.00234517 | 0.85 | held |
| ff_1v95_n40c | fa_1 | SUM_B_neg | 1.07537 | 0.00610525 | 0.75 | held |
| ff_1v95_n40c | fa_1 | SUM_CIN_pos | 0.558635 | 0.000700418 | 0.25 | held |
| ff_1v95_n40c | fa_1 | SUM_CIN_pos | 0.558635 | 0.00110125 | 0.23 | held |
| ff_1v95_n40c | fa_1 | SUM_CIN_neg | 0.466527 | 0.00610525 | 0.49 | held |
| ff_1v95_n40c | fa_1 | SUM_CIN_neg | 0.466527 | 0.015894 | 0.44 | held |
| ff_1v95_n40c | mux2i_2 | Y_A0_neg | 0.863057 | 0.00104361 | 1.00 | held |
| ff_1v95_n40c | mux2i_2 | Y_A0_neg | 0.863057 | 0.000681205 | 0.98 | held |
| ff_1v95_n40c | mux2i_2 | Y_A1_neg | 0.863057 | 0.00104361 | 1.00 | held |
| ff_1v95_n40c | mux2i_2 | Y_A1_neg | 0.863057 | 0.000681205 | 0.98 | held |
| ff_1v95_n40c | mux2i_2 | Y_S_pos | 0.466527 | 0.000681205 | 0.90 | held |
| ff_1v95_n40c | mux2i_2 | Y_S_pos | 0.466527 | 0.00104361 | 0.88 | held |
| ff_1v95_n40c | mux2i_2 | Y_S_neg | 0.0878035 | 0.00104361 | 0.89 | held |
| ff_1v95_n40c | mux2i_2 | Y_S_neg | 0.0878035 | 0.000681205 | 0.87 | held |
| ff_1v95_n40c | nor3_4 | Y_A_neg | 0.863057 | 0.00109932 | 0.99 | held |
| ff_1v95_n40c | nor3_4 | Y_A_neg | 0.863057 | 0.000699775 | 0.97 | held |
| ff_1v95_n40c | nor3_4 | Y_B_neg | 1.28769 | 0.0122738 | 1.33 | added |
| ff_1v95_n40c | nor3_4 | Y_B_neg | 1.28769 | 0.00404964 | 0.37 | held |
| ff_1v95_n40c | nor3_4 | Y_C_neg | 0.374419 | 0.0828562 | 0.99 | held |
| ff_1v95_n40c | nor3_4 | Y_C_neg | 0.374419 | 0.00404964 | 0.55 | held |
| ff_1v95_n40c | xnor2_1 | Y_A_pos | 0.202392 | 0.00065956 | 1.01 | added |
| ff_1v95_n40c | xnor2_1 | Y_A_pos | 0.202392 | 0.00097868 | 0.95 | held |
| ff_1v95_n40c | xnor2_1 | Y_A_neg | 0.863057 | 0.00065956 | 1.01 | added |
| ff_1v95_n40c | xnor2_1 | Y_A_neg | 0.0878035 | 0.00065956 | 0.89 | held |
| ff_1v95_n40c | xnor2_1 | Y_B_pos | 0.202392 | 0.00065956 | 1.00 | added |
| ff_1v95_n40c | xnor2_1 | Y_B_pos | 0.202392 | 0.00097868 | 0.93 | held |
| ff_1v95_n40c | xnor2_1 | Y_B_neg | 0.374419 | 0.00341806 | 0.98 | held |
| ff_1v95_n40c | xnor2_1 | Y_B_neg | 0.374419 | 0.00057978 | 0.55 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.51 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.48 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.68 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 0.49 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.64 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.48 | held |
| ss_1v62_125c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.68 | held |
| ss_1v62_125c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.15 | held |
| ss_1v62_125c | fa_1 | COUT_A_pos | 0.202392 | 0.000700735 | 0.47 | held |
| ss_1v62_125c | fa_1 | COUT_A_pos | 0.202392 | 0.00182603 | 0.33 | held |
| ss_1v62_125c | fa_1 | COUT_B_pos | 0.558635 | 0.0159519 | 0.50 | held |
| ss_1v62_125c | fa_1 | COUT_B_pos | 0.202392 | 0.000700735 | 0.43 | held |
| ss_1v62_125c | fa_1 | COUT_CIN_pos | 0.202392 | 0.000700735 | 0.88 | held |
| ss_1v62_125c | fa_1 | COUT_CIN_pos | 1.28769 | 0.0159519 | 0.63 | held |
| ss_1v62_125c | fa_1 | SUM_A_pos | 0.466527 | 0.000700418 | 0.46 | held |
| ss_1v62_125c | fa_1 | SUM_A_pos | 0.466527 | 0.00110125 | 0.44 | held |
| ss_1v62_125c | fa_1 | SUM_A_neg | 0.0380918 | 0.00610525 | 0.84 | held |
| ss_1v62_125c | fa_1 | SUM_A_neg | 1.07537 | 0.00610525 | 0.79 | held |
| ss_1v62_125c | fa_1 | SUM_B_pos | 0.202392 | 0.000700418 | 0.40 | held |
| ss_1v62_125c | fa_1 | SUM_B_pos | 0.202392 | 0.00182342 | 0.18 | held |
| ss_1v62_125c | fa_1 | SUM_B_neg | 1.07537 | 0.00610525 | 0.71 | held |
| ss_1v62_125c | fa_1 | SUM_B_neg | 1.07537 | 0.00234517 | 0.59 | held |
| ss_1v62_125c | fa_1 | SUM_CIN_pos | 0.558635 | 0.000700418 | 0.15 | held |
| ss_1v62_125c | fa_1 | SUM_CIN_pos | 0.558635 | 0.00110125 | 0.14 | held |
| ss_1v62_125c | fa_1 | SUM_CIN_neg | 0.466527 | 0.015894 | 0.44 | held |
| ss_1v62_125c | fa_1 | SUM_CIN_neg | 0.466527 | 0.00610525 | 0.43 | held |
| ss_1v62_125c | mux2i_2 | Y_A0_neg | 0.863057 | 0.000681205 | 0.47 | held |
| ss_1v62_125c | mux2i_2 | Y_A0_neg | 0.863057 | 0.00104361 | 0.46 | held |
| ss_1v62_125c | mux2i_2 | Y_A1_neg | 0.863057 | 0.000681205 | 0.48 | held |
| ss_1v62_125c | mux2i_2 | Y_A1_neg | 0.863057 | 0.00104361 | 0.46 | held |
| ss_1v62_125c | mux2i_2 | Y_S_pos | 0.466527 | 0.000681205 | 0.70 | held |
| ss_1v62_125c | mux2i_2 | Y_S_pos | 0.466527 | 0.00104361 | 0.69 | held |
| ss_1v62_125c | mux2i_2 | Y_S_neg | 0.0878035 | 0.00104361 | 0.67 | held |
| ss_1v62_125c | mux2i_2 | Y_S_neg | 0.0878035 | 0.000681205 | 0.59 | held |
| ss_1v62_125c | nor3_4 | Y_A_neg | 0.863057 | 0.00109932 | 0.51 | held |
| ss_1v62_125c | nor3_4 | Y_A_neg | 0.863057 | 0.000699775 | 0.51 | held |
| ss_1v62_125c | nor3_4 | Y_B_neg | 1.28769 | 0.0122738 | 0.43 | held |
| ss_1v62_125c | nor3_4 | Y_B_neg | 1.28769 | 0.00404964 | 0.28 | held |
| ss_1v62_125c | nor3_4 | Y_C_neg | 0.374419 | 0.0828562 | 0.67 | held |
| ss_1v62_125c | nor3_4 | Y_C_neg | 0.374419 | 0.00404964 | 0.49 | held |
| ss_1v62_125c | xnor2_1 | Y_A_pos | 0.202392 | 0.00065956 | 0.59 | held |
| ss_1v62_125c | xnor2_1 | Y_A_pos | 0.202392 | 0.00097868 | 0.57 | held |
| ss_1v62_125c | xnor2_1 | Y_A_neg | 0.0878035 | 0.00065956 | 0.73 | held |
| ss_1v62_125c | xnor2_1 | Y_A_neg | 0.863057 | 0.00065956 | 0.49 | held |
| ss_1v62_125c | xnor2_1 | Y_B_pos | 0.202392 | 0.00065956 | 0.63 | held |
| ss_1v62_125c | xnor2_1 | Y_B_pos | 0.202392 | 0.00097868 | 0.62 | held |
| ss_1v62_125c | xnor2_1 | Y_B_neg | 0.374419 | 0.00341806 | 0.46 | held |
| ss_1v62_125c | xnor2_1 | Y_B_neg | 0.374419 | 0.00057978 | 0.43 | held |

## Second simulations at tt_1v80_27c

| cell | figure | value | second | unit | difference | result |
|---|---|---|---|---|---|---|
| clkinv_8 | Y_A_neg cell_rise at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0748032 | 0.0748119 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg cell_fall at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0639199 | 0.0639266 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg rise_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0441289 | 0.0441041 | ns | +0.06% | agrees |
| clkinv_8 | Y_A_neg fall_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0437838 | 0.0437462 | ns | +0.09% | agrees |
| clkinv_8 | rise Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0473792 | 0.0473828 | pJ | -0.01% | agrees |
| clkinv_8 | fall Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | -0.024817 | -0.0247997 | pJ | -0.07% | agrees |
| a21oi_1 | Y_A1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.181357 | 0.181348 | ns | +0.00% | agrees |
| a21oi_1 | Y_A1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.094286 | 0.0942984 | ns | -0.01% | agrees |
| a21oi_1 | Y_A1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.149059 | 0.149049 | ns | +0.01% | agrees |
| a21oi_1 | Y_A1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0662108 | 0.0661772 | ns | +0.05% | agrees |
| a21oi_1 | rise Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00805126 | 0.00805396 | pJ | -0.03% | agrees |
| a21oi_1 | fall Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.00029454 | -0.000293208 | pJ | -0.45% | agrees |
| a21oi_1 | Y_A2_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.198974 | 0.198972 | ns | +0.00% | agrees |
| a21oi_1 | Y_A2_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0917087 | 0.0917119 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.163107 | 0.163072 | ns | +0.02% | agrees |
| a21oi_1 | Y_A2_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0624678 | 0.0624311 | ns | +0.06% | agrees |
| a21oi_1 | rise Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0103873 | 0.0103914 | pJ | -0.04% | agrees |
| a21oi_1 | fall Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.000232259 | -0.000230414 | pJ | -0.80% | agrees |
| a21oi_1 | Y_B1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.183359 | 0.183406 | ns | -0.03% | agrees |
| a21oi_1 | Y_B1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0670545 | 0.0670542 | ns | +0.00% | agrees |
| a21oi_1 | Y_B1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.163042 | 0.162992 | ns | +0.03% | agrees |
| a21oi_1 | Y_B1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0516063 | 0.0515636 | ns | +0.08% | agrees |
| a21oi_1 | rise Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00805649 | 0.00806243 | pJ | -0.07% | agrees |
| a21oi_1 | fall Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.00154706 | -0.00154851 | pJ | +0.09% | agrees |
| mux2i_2 | Y_A0_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.151361 | 0.151386 | ns | -0.02% | agrees |
| mux2i_2 | Y_A0_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0809018 | 0.0809101 | ns | -0.01% | agrees |
| mux2i_2 | Y_A0_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.131323 | 0.131263 | ns | +0.05% | agrees |
| mux2i_2 | Y_A0_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0582343 | 0.0581937 | ns | +0.07% | agrees |
| mux2i_2 | rise Y_A0_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0167023 | 0.0167084 | pJ | -0.04% | agrees |
| mux2i_2 | fall Y_A0_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.000772128 | 0.000773001 | pJ | -0.11% | agrees |
| mux2i_2 | Y_A1_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.151344 | 0.151367 | ns | -0.02% | agrees |
| mux2i_2 | Y_A1_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0809349 | 0.0809422 | ns | -0.01% | agrees |
| mux2i_2 | Y_A1_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.131308 | 0.13125 | ns | +0.04% | agrees |
| mux2i_2 | Y_A1_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.058308 | 0.0582669 | ns | +0.07% | agrees |
| mux2i_2 | rise Y_A1_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0167018 | 0.0167072 | pJ | -0.03% | agrees |
| mux2i_2 | fall Y_A1_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.000516003 | 0.000516079 | pJ | -0.01% | agrees |
| mux2i_2 | Y_S_pos cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.177368 | 0.177275 | ns | +0.05% | agrees |
| mux2i_2 | Y_S_pos cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.154042 | 0.154034 | ns | +0.01% | agrees |
| mux2i_2 | Y_S_pos rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.11794 | 0.117908 | ns | +0.03% | agrees |
| mux2i_2 | Y_S_pos fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0432032 | 0.0431844 | ns | +0.04% | agrees |
| mux2i_2 | rise Y_S_pos internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0128503 | 0.0128554 | pJ | -0.04% | agrees |
| mux2i_2 | fall Y_S_pos internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0242026 | 0.0242039 | pJ | -0.01% | agrees |
| mux2i_2 | Y_S_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.162466 | 0.162468 | ns | -0.00% | agrees |
| mux2i_2 | Y_S_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0776069 | 0.0776133 | ns | -0.01% | agrees |
| mux2i_2 | Y_S_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.11798 | 0.117947 | ns | +0.03% | agrees |
| mux2i_2 | Y_S_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0483317 | 0.0483003 | ns | +0.07% | agrees |
| mux2i_2 | rise Y_S_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0309722 | 0.0309864 | pJ | -0.05% | agrees |
| mux2i_2 | fall Y_S_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.00437753 | 0.00437951 | pJ | -0.05% | agrees |
| fa_1 | COUT_A_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.180982 | 0.180961 | ns | +0.01% | agrees |
| fa_1 | COUT_A_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.33507 | 0.335075 | ns | -0.00% | agrees |
| fa_1 | COUT_A_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.102668 | 0.102648 | ns | +0.02% | agrees |
| fa_1 | COUT_A_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0795461 | 0.0795095 | ns | +0.05% | agrees |
| fa_1 | rise COUT_A_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0101071 | 0.0101132 | pJ | -0.06% | agrees |
| fa_1 | fall COUT_A_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0224793 | 0.0224793 | pJ | +0.00% | agrees |
| fa_1 | COUT_B_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.187329 | 0.187314 | ns | +0.01% | agrees |
| fa_1 | COUT_B_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.336648 | 0.336666 | ns | -0.01% | agrees |
| fa_1 | COUT_B_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.103384 | 0.10336 | ns | +0.02% | agrees |
| fa_1 | COUT_B_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0838109 | 0.0837799 | ns | +0.04% | agrees |
| fa_1 | rise COUT_B_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0108791 | 0.0108797 | pJ | -0.00% | agrees |
| fa_1 | fall COUT_B_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.021931 | 0.0219317 | pJ | -0.00% | agrees |
| fa_1 | COUT_CIN_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.183856 | 0.183835 | ns | +0.01% | agrees |
| fa_1 | COUT_CIN_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.318008 | 0.318026 | ns | -0.01% | agrees |
| fa_1 | COUT_CIN_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.103424 | 0.103401 | ns | +0.02% | agrees |
| fa_1 | COUT_CIN_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0864204 | 0.0863826 | ns | +0.04% | agrees |
| fa_1 | rise COUT_CIN_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0126912 | 0.0126932 | pJ | -0.02% | agrees |
| fa_1 | fall COUT_CIN_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0203002 | 0.020298 | pJ | +0.01% | agrees |
| fa_1 | SUM_A_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.191131 | 0.1911 | ns | +0.02% | agrees |
| fa_1 | SUM_A_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.40827 | 0.408267 | ns | +0.00% | agrees |
| fa_1 | SUM_A_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104197 | 0.10418 | ns | +0.02% | agrees |
| fa_1 | SUM_A_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0857492 | 0.0857091 | ns | +0.05% | agrees |
| fa_1 | rise SUM_A_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00266773 | 0.00267367 | pJ | -0.22% | agrees |
| fa_1 | fall SUM_A_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0159958 | 0.0159972 | pJ | -0.01% | agrees |
| fa_1 | SUM_A_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.439018 | 0.438988 | ns | +0.01% | agrees |
| fa_1 | SUM_A_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.325966 | 0.325968 | ns | -0.00% | agrees |
| fa_1 | SUM_A_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103518 | 0.103484 | ns | +0.03% | agrees |
| fa_1 | SUM_A_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0760709 | 0.0760366 | ns | +0.05% | agrees |
| fa_1 | rise SUM_A_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0227086 | 0.0227105 | pJ | -0.01% | agrees |
| fa_1 | fall SUM_A_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0099589 | 0.00996149 | pJ | -0.03% | agrees |
| fa_1 | SUM_B_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.193763 | 0.193743 | ns | +0.01% | agrees |
| fa_1 | SUM_B_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.406943 | 0.406901 | ns | +0.01% | agrees |
| fa_1 | SUM_B_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104331 | 0.104313 | ns | +0.02% | agrees |
| fa_1 | SUM_B_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0862383 | 0.0861968 | ns | +0.05% | agrees |
| fa_1 | rise SUM_B_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00232465 | 0.00233095 | pJ | -0.27% | agrees |
| fa_1 | fall SUM_B_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0143978 | 0.0143981 | pJ | -0.00% | agrees |
| fa_1 | SUM_B_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.438652 | 0.438641 | ns | +0.00% | agrees |
| fa_1 | SUM_B_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.343929 | 0.343919 | ns | +0.00% | agrees |
| fa_1 | SUM_B_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103523 | 0.103492 | ns | +0.03% | agrees |
| fa_1 | SUM_B_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0747265 | 0.0746906 | ns | +0.05% | agrees |
| fa_1 | rise SUM_B_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0221599 | 0.0221596 | pJ | +0.00% | agrees |
| fa_1 | fall SUM_B_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0108601 | 0.0108603 | pJ | -0.00% | agrees |
| fa_1 | SUM_CIN_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.19593 | 0.195914 | ns | +0.01% | agrees |
| fa_1 | SUM_CIN_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.38369 | 0.383707 | ns | -0.00% | agrees |
| fa_1 | SUM_CIN_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104182 | 0.10417 | ns | +0.01% | agrees |
| fa_1 | SUM_CIN_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0857493 | 0.0857062 | ns | +0.05% | agrees |
| fa_1 | rise SUM_CIN_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00410845 | 0.00410719 | pJ | +0.03% | agrees |
| fa_1 | fall SUM_CIN_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0122154 | 0.0122166 | pJ | -0.01% | agrees |
| fa_1 | SUM_CIN_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.420253 | 0.420243 | ns | +0.00% | agrees |
| fa_1 | SUM_CIN_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.344925 | 0.344922 | ns | +0.00% | agrees |
| fa_1 | SUM_CIN_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103071 | 0.103039 | ns | +0.03% | agrees |
| fa_1 | SUM_CIN_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0695302 | 0.0694862 | ns | +0.06% | agrees |
| fa_1 | rise SUM_CIN_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0205221 | 0.0205216 | pJ | +0.00% | agrees |
| fa_1 | fall SUM_CIN_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0124881 | 0.0124897 | pJ | -0.01% | agrees |
| xnor2_1 | Y_A_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.124999 | 0.124978 | ns | +0.02% | agrees |
| xnor2_1 | Y_A_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.145536 | 0.145533 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0722174 | 0.0722066 | ns | +0.01% | agrees |
| xnor2_1 | Y_A_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.052032 | 0.0520127 | ns | +0.04% | agrees |
| xnor2_1 | rise Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.000838582 | 0.000841642 | pJ | -0.36% | agrees |
| xnor2_1 | fall Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0161376 | 0.0161408 | pJ | -0.02% | agrees |
| xnor2_1 | Y_A_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.195674 | 0.195673 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0920141 | 0.0920149 | ns | -0.00% | agrees |
| xnor2_1 | Y_A_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.161939 | 0.161887 | ns | +0.03% | agrees |
| xnor2_1 | Y_A_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0611688 | 0.0611326 | ns | +0.06% | agrees |
| xnor2_1 | rise Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0113162 | 0.0113241 | pJ | -0.07% | agrees |
| xnor2_1 | fall Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | -0.00108327 | -0.00108016 | pJ | -0.29% | agrees |
| xnor2_1 | Y_B_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.12316 | 0.123134 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.137371 | 0.137368 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0725804 | 0.0725664 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0578081 | 0.0577865 | ns | +0.04% | agrees |
| xnor2_1 | rise Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0024269 | 0.0024278 | pJ | -0.04% | agrees |
| xnor2_1 | fall Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0133165 | 0.0133166 | pJ | -0.00% | agrees |
| xnor2_1 | Y_B_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.183659 | 0.1837 | ns | -0.02% | agrees |
| xnor2_1 | Y_B_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0845013 | 0.0845001 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.161801 | 0.161751 | ns | +0.03% | agrees |
| xnor2_1 | Y_B_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0567241 | 0.0566927 | ns | +0.06% | agrees |
| xnor2_1 | rise Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.00966487 | 0.00967243 | pJ | -0.08% | agrees |
| xnor2_1 | fall Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | -0.00203176 | -0.00202992 | pJ | -0.09% | agrees |
| nor3_4 | Y_A_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.171204 | 0.171187 | ns | +0.01% | agrees |
| nor3_4 | Y_A_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0566451 | 0.0566572 | ns | -0.02% | agrees |
| nor3_4 | Y_A_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.11638 | 0.116377 | ns | +0.00% | agrees |
| nor3_4 | Y_A_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0373704 | 0.0373409 | ns | +0.08% | agrees |
| nor3_4 | rise Y_A_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0420738 | 0.0420879 | pJ | -0.03% | agrees |
| nor3_4 | fall Y_A_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.00150803 | 0.00151471 | pJ | -0.44% | agrees |
| nor3_4 | Y_B_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.159458 | 0.159451 | ns | +0.00% | agrees |
| nor3_4 | Y_B_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0537125 | 0.0537227 | ns | -0.02% | agrees |
| nor3_4 | Y_B_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.116808 | 0.116789 | ns | +0.02% | agrees |
| nor3_4 | Y_B_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0342244 | 0.0341984 | ns | +0.08% | agrees |
| nor3_4 | rise Y_B_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0339866 | 0.0339924 | pJ | -0.02% | agrees |
| nor3_4 | fall Y_B_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | -0.00196083 | -0.0019618 | pJ | +0.05% | agrees |
| nor3_4 | Y_C_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.129645 | 0.129666 | ns | -0.02% | agrees |
| nor3_4 | Y_C_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0448954 | 0.0448994 | ns | -0.01% | agrees |
| nor3_4 | Y_C_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.115465 | 0.11542 | ns | +0.04% | agrees |
| nor3_4 | Y_C_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0323607 | 0.0323425 | ns | +0.06% | agrees |
| nor3_4 | rise Y_C_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0252122 | 0.0252206 | pJ | -0.03% | agrees |
| nor3_4 | fall Y_C_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | -0.00667962 | -0.00667632 | pJ | -0.05% | agrees |
| clkinv_8 | A rise capacitance against small-signal AC | 0.0180456 | 0.0180002 | pF | +0.25% | agrees |
| clkinv_8 | A fall capacitance against small-signal AC | 0.017973 | 0.0180002 | pF | -0.15% | agrees |
| a21oi_1 | A1 rise capacitance against small-signal AC | 0.00203095 | 0.00203267 | pF | -0.08% | agrees |
| a21oi_1 | A1 fall capacitance against small-signal AC | 0.00203645 | 0.00203267 | pF | +0.19% | agrees |
| a21oi_1 | A2 rise capacitance against small-signal AC | 0.00199459 | 0.00198153 | pF | +0.66% | agrees |
| a21oi_1 | A2 fall capacitance against small-signal AC | 0.00198255 | 0.00198153 | pF | +0.05% | agrees |
| a21oi_1 | B1 rise capacitance against small-signal AC | 0.00205718 | 0.00205813 | pF | -0.05% | agrees |
| a21oi_1 | B1 fall capacitance against small-signal AC | 0.00205803 | 0.00205813 | pF | -0.00% | agrees |
| mux2i_2 | A0 rise capacitance against small-signal AC | 0.00411886 | 0.00411625 | pF | +0.06% | agrees |
| mux2i_2 | A0 fall capacitance against small-signal AC | 0.00411671 | 0.00411625 | pF | +0.01% | agrees |
| mux2i_2 | A1 rise capacitance against small-signal AC | 0.0041193 | 0.00411625 | pF | +0.07% | agrees |
| mux2i_2 | A1 fall capacitance against small-signal AC | 0.00411698 | 0.00411625 | pF | +0.02% | agrees |
| mux2i_2 | S rise capacitance against small-signal AC | 0.00565514 | 0.00567989 | pF | -0.44% | agrees |
| mux2i_2 | S fall capacitance against small-signal AC | 0.00563112 | 0.00567989 | pF | -0.86% | agrees |
| fa_1 | A rise capacitance against small-signal AC | 0.00391773 | 0.00390035 | pF | +0.45% | agrees |
| fa_1 | A fall capacitance against small-signal AC | 0.00386875 | 0.00390035 | pF | -0.81% | agrees |
| fa_1 | B rise capacitance against small-signal AC | 0.0037056 | 0.00404286 | pF | -8.34% | agrees |
| fa_1 | B fall capacitance against small-signal AC | 0.00369131 | 0.00404286 | pF | -8.70% | agrees |
| fa_1 | CIN rise capacitance against small-signal AC | 0.00237529 | 0.00277313 | pF | -14.35% | DIFFERS, listed |
| fa_1 | CIN fall capacitance against small-signal AC | 0.00241121 | 0.00277313 | pF | -13.05% | DIFFERS, listed |
| xnor2_1 | A rise capacitance against small-signal AC | 0.00382218 | 0.00382725 | pF | -0.13% | agrees |
| xnor2_1 | A fall capacitance against small-signal AC | 0.00382465 | 0.00382725 | pF | -0.07% | agrees |
| xnor2_1 | B rise capacitance against small-signal AC | 0.00327357 | 0.00351024 | pF | -6.74% | agrees |
| xnor2_1 | B fall capacitance against small-signal AC | 0.00324983 | 0.00351024 | pF | -7.42% | agrees |
| nor3_4 | A rise capacitance against small-signal AC | 0.00811029 | 0.00812226 | pF | -0.15% | agrees |
| nor3_4 | A fall capacitance against small-signal AC | 0.00814131 | 0.00812226 | pF | +0.23% | agrees |
| nor3_4 | B rise capacitance against small-signal AC | 0.00812029 | 0.00812969 | pF | -0.12% | agrees |
| nor3_4 | B fall capacitance against small-signal AC | 0.00815623 | 0.00812969 | pF | +0.33% | agrees |
| nor3_4 | C rise capacitance against small-signal AC | 0.00823437 | 0.00823253 | pF | +0.02% | agrees |
| nor3_4 | C fall capacitance against small-signal AC | 0.00823509 | 0.00823253 | pF | +0.03% | agrees |
| clkinv_8 | leakage at !A against the source currents at gmin 1e-17 | 0.000677794 | 0.000651911 | nW | +3.97% | agrees |
| clkinv_8 | leakage at A against the source currents at gmin 1e-17 | 0.0327597 | 0.0327213 | nW | +0.12% | agrees |
| a21oi_1 | leakage at !A1&!A2&!B1 against the source currents at gmin 1e-17 | 0.000321455 | 0.000314973 | nW | +2.06% | agrees |
| a21oi_1 | leakage at !A1&!A2&B1 against the source currents at gmin 1e-17 | 0.00272997 | 0.00272675 | nW | +0.12% | agrees |
| a21oi_1 | leakage at !A1&A2&!B1 against the source currents at gmin 1e-17 | 0.000512627 | 0.000506232 | nW | +1.26% | agrees |
| a21oi_1 | leakage at !A1&A2&B1 against the source currents at gmin 1e-17 | 0.00272997 | 0.00272675 | nW | +0.12% | agrees |
| a21oi_1 | leakage at A1&!A2&!B1 against the source currents at gmin 1e-17 | 0.00049719 | 0.00048575 | nW | +2.36% | agrees |
| a21oi_1 | leakage at A1&!A2&B1 against the source currents at gmin 1e-17 | 0.00272995 | 0.00272686 | nW | +0.11% | agrees |
| a21oi_1 | leakage at A1&A2&!B1 against the source currents at gmin 1e-17 | 0.000298511 | 0.000289181 | nW | +3.23% | agrees |
| a21oi_1 | leakage at A1&A2&B1 against the source currents at gmin 1e-17 | 0.00272818 | 0.00272491 | nW | +0.12% | agrees |
| mux2i_2 | leakage at !A0&!A1&!S against the source currents at gmin 1e-17 | 0.000898297 | 0.000882122 | nW | +1.83% | agrees |
| mux2i_2 | leakage at !A0&!A1&S against the source currents at gmin 1e-17 | 0.00337195 | 0.00335569 | nW | +0.48% | agrees |
| mux2i_2 | leakage at !A0&A1&!S against the source currents at gmin 1e-17 | 0.00125 | 0.00122354 | nW | +2.16% | agrees |
| mux2i_2 | leakage at !A0&A1&S against the source currents at gmin 1e-17 | 0.00856048 | 0.00853612 | nW | +0.29% | agrees |
| mux2i_2 | leakage at A0&!A1&!S against the source currents at gmin 1e-17 | 0.00608704 | 0.00606294 | nW | +0.40% | agrees |
| mux2i_2 | leakage at A0&!A1&S against the source currents at gmin 1e-17 | 0.0037235 | 0.00369697 | nW | +0.72% | agrees |
| mux2i_2 | leakage at A0&A1&!S against the source currents at gmin 1e-17 | 0.0111706 | 0.0111546 | nW | +0.14% | agrees |
| mux2i_2 | leakage at A0&A1&S against the source currents at gmin 1e-17 | 0.0136442 | 0.013628 | nW | +0.12% | agrees |
| fa_1 | leakage at !A&!B&!CIN against the source currents at gmin 1e-17 | 0.00584177 | 0.00581209 | nW | +0.51% | agrees |
| fa_1 | leakage at !A&!B&CIN against the source currents at gmin 1e-17 | 0.0113545 | 0.0113278 | nW | +0.24% | agrees |
| fa_1 | leakage at !A&B&!CIN against the source currents at gmin 1e-17 | 0.00746359 | 0.00743531 | nW | +0.38% | agrees |
| fa_1 | leakage at !A&B&CIN against the source currents at gmin 1e-17 | 0.0113685 | 0.011339 | nW | +0.26% | agrees |
| fa_1 | leakage at A&!B&!CIN against the source currents at gmin 1e-17 | 0.00744815 | 0.00742 | nW | +0.38% | agrees |
| fa_1 | leakage at A&!B&CIN against the source currents at gmin 1e-17 | 0.00746299 | 0.00743429 | nW | +0.39% | agrees |
| fa_1 | leakage at A&B&!CIN against the source currents at gmin 1e-17 | 0.00756541 | 0.00754042 | nW | +0.33% | agrees |
| fa_1 | leakage at A&B&CIN against the source currents at gmin 1e-17 | 0.0131836 | 0.0131568 | nW | +0.20% | agrees |
| xnor2_1 | leakage at !A&!B against the source currents at gmin 1e-17 | 0.000498701 | 0.000484438 | nW | +2.94% | agrees |
| xnor2_1 | leakage at !A&B against the source currents at gmin 1e-17 | 0.00570079 | 0.00568598 | nW | +0.26% | agrees |
| xnor2_1 | leakage at A&!B against the source currents at gmin 1e-17 | 0.00317191 | 0.00315797 | nW | +0.44% | agrees |
| xnor2_1 | leakage at A&B against the source currents at gmin 1e-17 | 0.00571597 | 0.00570632 | nW | +0.17% | agrees |
| nor3_4 | leakage at !A&!B&!C against the source currents at gmin 1e-17 | 0.0030756 | 0.0030373 | nW | +1.26% | agrees |
| nor3_4 | leakage at !A&!B&C against the source currents at gmin 1e-17 | 0.0109196 | 0.0109068 | nW | +0.12% | agrees |
| nor3_4 | leakage at !A&B&!C against the source currents at gmin 1e-17 | 0.000741357 | 0.000712118 | nW | +4.11% | agrees |
| nor3_4 | leakage at !A&B&C against the source currents at gmin 1e-17 | 0.0109089 | 0.0108963 | nW | +0.12% | agrees |
| nor3_4 | leakage at A&!B&!C against the source currents at gmin 1e-17 | 0.000788157 | 0.00073962 | nW | +6.56% | agrees |
| nor3_4 | leakage at A&!B&C against the source currents at gmin 1e-17 | 0.0109137 | 0.0109013 | nW | +0.11% | agrees |
| nor3_4 | leakage at A&B&!C against the source currents at gmin 1e-17 | 0.000736898 | 0.000707584 | nW | +4.14% | agrees |
| nor3_4 | leakage at A&B&C against the source currents at gmin 1e-17 | 0.0109093 | 0.0108964 | nW | +0.12% | agrees |
| a21oi_1 | A2 rise input energy at 0.122474 ns, one transient of both edges | -0.00326488 | -0.00326489 | pJ | +0.00% | agrees |
| a21oi_1 | A2 fall input energy at 0.122474 ns, one transient of both edges | 0.00324487 | 0.00324675 | pJ | -0.06% | agrees |

## Cost of the tables

A point is one slew and load in one side state, both edges. Points read from the cache cost nothing here.

| cell | condition | points | ngspice (s) | s per point |
|---|---|---|---|---|
| a21oi_1 | ff_1v95_n40c | 985 | 58.3 | 0.059 |
| a21oi_1 | ss_1v62_125c | 985 | 39.9 | 0.040 |
| a21oi_1 | tt_1v80_27c | 985 | 63.7 | 0.065 |
| clkinv_8 | ff_1v95_n40c | 274 | 46.4 | 0.169 |
| clkinv_8 | ss_1v62_125c | 274 | 30.7 | 0.112 |
| clkinv_8 | tt_1v80_27c | 274 | 50.0 | 0.182 |
| fa_1 | ff_1v95_n40c | 1450 | 376.5 | 0.260 |
| fa_1 | ss_1v62_125c | 1450 | 309.6 | 0.213 |
| fa_1 | tt_1v80_27c | 1450 | 442.0 | 0.305 |
| mux2i_2 | ff_1v95_n40c | 786 | 136.8 | 0.174 |
| mux2i_2 | ss_1v62_125c | 786 | 69.4 | 0.088 |
| mux2i_2 | tt_1v80_27c | 786 | 108.5 | 0.138 |
| nor3_4 | ff_1v95_n40c | 659 | 146.9 | 0.223 |
| nor3_4 | ss_1v62_125c | 659 | 83.1 | 0.126 |
| nor3_4 | tt_1v80_27c | 659 | 119.2 | 0.181 |
| xnor2_1 | ff_1v95_n40c | 526 | 49.9 | 0.095 |
| xnor2_1 | ss_1v62_125c | 526 | 32.3 | 0.061 |
| xnor2_1 | tt_1v80_27c | 526 | 46.2 | 0.088 |

## Runs

290 jobs, 0 from the cache, 20541 points simulated, 2642 s of ngspice.
