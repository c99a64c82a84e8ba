# Direct characterisation, ci

Made by `orvts run config/ci.toml` in the CI run of commit c5f5a51.

## Check centres

| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.000662597 | 0.81 | held |
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.0878035 | 0.000662597 | 0.78 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.863057 | 0.000662597 | 0.78 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.78 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00133744 | 0.74 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.80 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.73 | held |
| tt_1v80_27c | fa_1 | COUT_A_pos | 0.202392 | 0.000700735 | 0.58 | held |
| tt_1v80_27c | fa_1 | COUT_A_pos | 0.202392 | 0.00182603 | 0.56 | held |
| tt_1v80_27c | fa_1 | COUT_B_pos | 0.202392 | 0.000700735 | 0.79 | held |
| tt_1v80_27c | fa_1 | COUT_B_pos | 0.558635 | 0.0159519 | 0.78 | held |
| tt_1v80_27c | fa_1 | COUT_CIN_pos | 1.28769 | 0.0159519 | 0.80 | held |
| tt_1v80_27c | fa_1 | COUT_CIN_pos | 0.202392 | 0.000700735 | 0.79 | held |
| tt_1v80_27c | fa_1 | SUM_A_pos | 0.466527 | 0.000700418 | 0.92 | held |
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
| tt_1v80_27c | nor3_4 | Y_A_neg | 0.863057 | 0.000699775 | 0.97 | held |
| tt_1v80_27c | nor3_4 | Y_A_neg | 0.863057 | 0.00109932 | 0.95 | held |
| tt_1v80_27c | nor3_4 | Y_B_neg | 1.28769 | 0.00404964 | 0.85 | held |
| tt_1v80_27c | nor3_4 | Y_B_neg | 1.28769 | 0.0122738 | 0.80 | held |
| tt_1v80_27c | nor3_4 | Y_C_neg | 0.374419 | 0.0828562 | 0.82 | held |
| tt_1v80_27c | nor3_4 | Y_C_neg | 0.374419 | 0.00404964 | 0.76 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.202392 | 0.00065956 | 0.77 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.202392 | 0.00097868 | 0.73 | held |
| tt_1v80_27c | xnor2_1 | Y_A_neg | 0.0878035 | 0.00065956 | 0.91 | held |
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
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.863057 | 0.00152449 | 0.50 | held |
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
| ss_1v62_125c | fa_1 | COUT_CIN_pos | 0.202392 | 0.000700735 | 0.87 | held |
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
| ss_1v62_125c | nor3_4 | Y_A_neg | 0.863057 | 0.000699775 | 0.51 | held |
| ss_1v62_125c | nor3_4 | Y_A_neg | 0.863057 | 0.00109932 | 0.51 | held |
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
| clkinv_8 | Y_A_neg cell_rise at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0748044 | 0.0748119 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg cell_fall at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.063922 | 0.0639266 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg rise_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0441309 | 0.0441041 | ns | +0.06% | agrees |
| clkinv_8 | Y_A_neg fall_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.043766 | 0.0437462 | ns | +0.05% | agrees |
| clkinv_8 | rise Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0473805 | 0.0473828 | pJ | -0.00% | agrees |
| clkinv_8 | fall Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | -0.0248055 | -0.0247997 | pJ | -0.02% | agrees |
| a21oi_1 | Y_A1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.181356 | 0.181348 | ns | +0.00% | agrees |
| a21oi_1 | Y_A1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.094289 | 0.0942984 | ns | -0.01% | agrees |
| a21oi_1 | Y_A1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.149075 | 0.149049 | ns | +0.02% | agrees |
| a21oi_1 | Y_A1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0662035 | 0.0661772 | ns | +0.04% | agrees |
| a21oi_1 | rise Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00805108 | 0.00805396 | pJ | -0.04% | agrees |
| a21oi_1 | fall Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.000291367 | -0.000293208 | pJ | +0.63% | agrees |
| a21oi_1 | Y_A2_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.198971 | 0.198972 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.091709 | 0.0917119 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.1631 | 0.163072 | ns | +0.02% | agrees |
| a21oi_1 | Y_A2_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0624593 | 0.0624311 | ns | +0.05% | agrees |
| a21oi_1 | rise Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0103927 | 0.0103914 | pJ | +0.01% | agrees |
| a21oi_1 | fall Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.000228913 | -0.000230414 | pJ | +0.65% | agrees |
| a21oi_1 | Y_B1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.183384 | 0.183406 | ns | -0.01% | agrees |
| a21oi_1 | Y_B1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0670545 | 0.0670542 | ns | +0.00% | agrees |
| a21oi_1 | Y_B1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.163009 | 0.162992 | ns | +0.01% | agrees |
| a21oi_1 | Y_B1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0515937 | 0.0515636 | ns | +0.06% | agrees |
| a21oi_1 | rise Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00806513 | 0.00806243 | pJ | +0.03% | agrees |
| a21oi_1 | fall Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.00154763 | -0.00154851 | pJ | +0.06% | agrees |
| mux2i_2 | Y_A0_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.151363 | 0.151386 | ns | -0.02% | agrees |
| mux2i_2 | Y_A0_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0809 | 0.0809101 | ns | -0.01% | agrees |
| mux2i_2 | Y_A0_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.131316 | 0.131263 | ns | +0.04% | agrees |
| mux2i_2 | Y_A0_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0582226 | 0.0581937 | ns | +0.05% | agrees |
| mux2i_2 | rise Y_A0_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0167176 | 0.0167084 | pJ | +0.05% | agrees |
| mux2i_2 | fall Y_A0_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.000778516 | 0.000773001 | pJ | +0.71% | agrees |
| mux2i_2 | Y_A1_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.151346 | 0.151367 | ns | -0.01% | agrees |
| mux2i_2 | Y_A1_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0809333 | 0.0809422 | ns | -0.01% | agrees |
| mux2i_2 | Y_A1_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.131305 | 0.13125 | ns | +0.04% | agrees |
| mux2i_2 | Y_A1_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0582976 | 0.0582669 | ns | +0.05% | agrees |
| mux2i_2 | rise Y_A1_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0167173 | 0.0167072 | pJ | +0.06% | agrees |
| mux2i_2 | fall Y_A1_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.000521046 | 0.000516079 | pJ | +0.96% | agrees |
| mux2i_2 | Y_S_pos cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.177368 | 0.177275 | ns | +0.05% | agrees |
| mux2i_2 | Y_S_pos cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.154039 | 0.154034 | ns | +0.00% | agrees |
| mux2i_2 | Y_S_pos rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.117939 | 0.117908 | ns | +0.03% | agrees |
| mux2i_2 | Y_S_pos fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0432001 | 0.0431844 | ns | +0.04% | agrees |
| mux2i_2 | rise Y_S_pos internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0128561 | 0.0128554 | pJ | +0.01% | agrees |
| mux2i_2 | fall Y_S_pos internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0242035 | 0.0242039 | pJ | -0.00% | agrees |
| mux2i_2 | Y_S_neg cell_rise at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.162468 | 0.162468 | ns | +0.00% | agrees |
| mux2i_2 | Y_S_neg cell_fall at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0776083 | 0.0776133 | ns | -0.01% | agrees |
| mux2i_2 | Y_S_neg rise_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.117978 | 0.117947 | ns | +0.03% | agrees |
| mux2i_2 | Y_S_neg fall_transition at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0483214 | 0.0483003 | ns | +0.04% | agrees |
| mux2i_2 | rise Y_S_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.0309797 | 0.0309864 | pJ | -0.02% | agrees |
| mux2i_2 | fall Y_S_neg internal energy at (0.122474 ns, 0.0073499 pF), step 1/100 | 0.00437881 | 0.00437951 | pJ | -0.02% | agrees |
| fa_1 | COUT_A_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.180982 | 0.180961 | ns | +0.01% | agrees |
| fa_1 | COUT_A_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.335071 | 0.335075 | ns | -0.00% | agrees |
| fa_1 | COUT_A_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.102667 | 0.102648 | ns | +0.02% | agrees |
| fa_1 | COUT_A_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0795475 | 0.0795095 | ns | +0.05% | agrees |
| fa_1 | rise COUT_A_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0101137 | 0.0101132 | pJ | +0.01% | agrees |
| fa_1 | fall COUT_A_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0224897 | 0.0224793 | pJ | +0.05% | agrees |
| fa_1 | COUT_B_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.187329 | 0.187314 | ns | +0.01% | agrees |
| fa_1 | COUT_B_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.33665 | 0.336666 | ns | -0.00% | agrees |
| fa_1 | COUT_B_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.103382 | 0.10336 | ns | +0.02% | agrees |
| fa_1 | COUT_B_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0838054 | 0.0837799 | ns | +0.03% | agrees |
| fa_1 | rise COUT_B_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0108842 | 0.0108797 | pJ | +0.04% | agrees |
| fa_1 | fall COUT_B_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0219412 | 0.0219317 | pJ | +0.04% | agrees |
| fa_1 | COUT_CIN_pos cell_rise at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.183856 | 0.183835 | ns | +0.01% | agrees |
| fa_1 | COUT_CIN_pos cell_fall at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.318007 | 0.318026 | ns | -0.01% | agrees |
| fa_1 | COUT_CIN_pos rise_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.103424 | 0.103401 | ns | +0.02% | agrees |
| fa_1 | COUT_CIN_pos fall_transition at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0864096 | 0.0863826 | ns | +0.03% | agrees |
| fa_1 | rise COUT_CIN_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0127023 | 0.0126932 | pJ | +0.07% | agrees |
| fa_1 | fall COUT_CIN_pos internal energy at (0.122474 ns, 0.00884774 pF), step 1/100 | 0.0203094 | 0.020298 | pJ | +0.06% | agrees |
| fa_1 | SUM_A_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.191127 | 0.1911 | ns | +0.01% | agrees |
| fa_1 | SUM_A_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.40828 | 0.408267 | ns | +0.00% | agrees |
| fa_1 | SUM_A_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104191 | 0.10418 | ns | +0.01% | agrees |
| fa_1 | SUM_A_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0857301 | 0.0857091 | ns | +0.02% | agrees |
| fa_1 | rise SUM_A_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00267439 | 0.00267367 | pJ | +0.03% | agrees |
| fa_1 | fall SUM_A_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0160272 | 0.0159972 | pJ | +0.19% | agrees |
| fa_1 | SUM_A_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.439014 | 0.438988 | ns | +0.01% | agrees |
| fa_1 | SUM_A_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.325965 | 0.325968 | ns | -0.00% | agrees |
| fa_1 | SUM_A_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103514 | 0.103484 | ns | +0.03% | agrees |
| fa_1 | SUM_A_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0760616 | 0.0760366 | ns | +0.03% | agrees |
| fa_1 | rise SUM_A_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0227143 | 0.0227105 | pJ | +0.02% | agrees |
| fa_1 | fall SUM_A_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00996631 | 0.00996149 | pJ | +0.05% | agrees |
| fa_1 | SUM_B_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.19376 | 0.193743 | ns | +0.01% | agrees |
| fa_1 | SUM_B_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.406956 | 0.406901 | ns | +0.01% | agrees |
| fa_1 | SUM_B_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104332 | 0.104313 | ns | +0.02% | agrees |
| fa_1 | SUM_B_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0862153 | 0.0861968 | ns | +0.02% | agrees |
| fa_1 | rise SUM_B_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00233383 | 0.00233095 | pJ | +0.12% | agrees |
| fa_1 | fall SUM_B_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0144194 | 0.0143981 | pJ | +0.15% | agrees |
| fa_1 | SUM_B_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.43865 | 0.438641 | ns | +0.00% | agrees |
| fa_1 | SUM_B_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.343926 | 0.343919 | ns | +0.00% | agrees |
| fa_1 | SUM_B_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103525 | 0.103492 | ns | +0.03% | agrees |
| fa_1 | SUM_B_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0747175 | 0.0746906 | ns | +0.04% | agrees |
| fa_1 | rise SUM_B_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0221637 | 0.0221596 | pJ | +0.02% | agrees |
| fa_1 | fall SUM_B_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.010868 | 0.0108603 | pJ | +0.07% | agrees |
| fa_1 | SUM_CIN_pos cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.195927 | 0.195914 | ns | +0.01% | agrees |
| fa_1 | SUM_CIN_pos cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.3837 | 0.383707 | ns | -0.00% | agrees |
| fa_1 | SUM_CIN_pos rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.104186 | 0.10417 | ns | +0.02% | agrees |
| fa_1 | SUM_CIN_pos fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0857359 | 0.0857062 | ns | +0.03% | agrees |
| fa_1 | rise SUM_CIN_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.00411097 | 0.00410719 | pJ | +0.09% | agrees |
| fa_1 | fall SUM_CIN_pos internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0122315 | 0.0122166 | pJ | +0.12% | agrees |
| fa_1 | SUM_CIN_neg cell_rise at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.42025 | 0.420243 | ns | +0.00% | agrees |
| fa_1 | SUM_CIN_neg cell_fall at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.344923 | 0.344922 | ns | +0.00% | agrees |
| fa_1 | SUM_CIN_neg rise_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.103067 | 0.103039 | ns | +0.03% | agrees |
| fa_1 | SUM_CIN_neg fall_transition at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0695148 | 0.0694862 | ns | +0.04% | agrees |
| fa_1 | rise SUM_CIN_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0205255 | 0.0205216 | pJ | +0.02% | agrees |
| fa_1 | fall SUM_CIN_neg internal energy at (0.122474 ns, 0.00882184 pF), step 1/100 | 0.0124955 | 0.0124897 | pJ | +0.05% | agrees |
| xnor2_1 | Y_A_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.124997 | 0.124978 | ns | +0.02% | agrees |
| xnor2_1 | Y_A_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.145534 | 0.145533 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0722174 | 0.0722066 | ns | +0.01% | agrees |
| xnor2_1 | Y_A_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0520313 | 0.0520127 | ns | +0.04% | agrees |
| xnor2_1 | rise Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.000838581 | 0.000841642 | pJ | -0.36% | agrees |
| xnor2_1 | fall Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0161393 | 0.0161408 | pJ | -0.01% | agrees |
| xnor2_1 | Y_A_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.195674 | 0.195673 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0920124 | 0.0920149 | ns | -0.00% | agrees |
| xnor2_1 | Y_A_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.161919 | 0.161887 | ns | +0.02% | agrees |
| xnor2_1 | Y_A_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0611605 | 0.0611326 | ns | +0.05% | agrees |
| xnor2_1 | rise Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0113216 | 0.0113241 | pJ | -0.02% | agrees |
| xnor2_1 | fall Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | -0.00108013 | -0.00108016 | pJ | +0.00% | agrees |
| xnor2_1 | Y_B_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.123155 | 0.123134 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.13737 | 0.137368 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.072581 | 0.0725664 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0578107 | 0.0577865 | ns | +0.04% | agrees |
| xnor2_1 | rise Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.00242834 | 0.0024278 | pJ | +0.02% | agrees |
| xnor2_1 | fall Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0133188 | 0.0133166 | pJ | +0.02% | agrees |
| xnor2_1 | Y_B_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.18366 | 0.1837 | ns | -0.02% | agrees |
| xnor2_1 | Y_B_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0845014 | 0.0845001 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.161789 | 0.161751 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0567233 | 0.0566927 | ns | +0.05% | agrees |
| xnor2_1 | rise Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.00967063 | 0.00967243 | pJ | -0.02% | agrees |
| xnor2_1 | fall Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | -0.00202953 | -0.00202992 | pJ | +0.02% | agrees |
| nor3_4 | Y_A_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.171204 | 0.171187 | ns | +0.01% | agrees |
| nor3_4 | Y_A_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0566479 | 0.0566572 | ns | -0.02% | agrees |
| nor3_4 | Y_A_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.116378 | 0.116377 | ns | +0.00% | agrees |
| nor3_4 | Y_A_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0373624 | 0.0373409 | ns | +0.06% | agrees |
| nor3_4 | rise Y_A_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0420783 | 0.0420879 | pJ | -0.02% | agrees |
| nor3_4 | fall Y_A_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.00149784 | 0.00151471 | pJ | -1.11% | agrees |
| nor3_4 | Y_B_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.159459 | 0.159451 | ns | +0.01% | agrees |
| nor3_4 | Y_B_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.053715 | 0.0537227 | ns | -0.01% | agrees |
| nor3_4 | Y_B_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.116804 | 0.116789 | ns | +0.01% | agrees |
| nor3_4 | Y_B_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0342145 | 0.0341984 | ns | +0.05% | agrees |
| nor3_4 | rise Y_B_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0339911 | 0.0339924 | pJ | -0.00% | agrees |
| nor3_4 | fall Y_B_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | -0.00197377 | -0.0019618 | pJ | -0.61% | agrees |
| nor3_4 | Y_C_neg cell_rise at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.129645 | 0.129666 | ns | -0.02% | agrees |
| nor3_4 | Y_C_neg cell_fall at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0448965 | 0.0448994 | ns | -0.01% | agrees |
| nor3_4 | Y_C_neg rise_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.115452 | 0.11542 | ns | +0.03% | agrees |
| nor3_4 | Y_C_neg fall_transition at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0323558 | 0.0323425 | ns | +0.04% | agrees |
| nor3_4 | rise Y_C_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | 0.0252165 | 0.0252206 | pJ | -0.02% | agrees |
| nor3_4 | fall Y_C_neg internal energy at (0.122474 ns, 0.00876979 pF), step 1/100 | -0.00667166 | -0.00667632 | pJ | +0.07% | agrees |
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
| a21oi_1 | ff_1v95_n40c | 985 | 56.9 | 0.058 |
| a21oi_1 | ss_1v62_125c | 985 | 35.5 | 0.036 |
| a21oi_1 | tt_1v80_27c | 985 | 49.2 | 0.050 |
| clkinv_8 | ff_1v95_n40c | 274 | 39.8 | 0.145 |
| clkinv_8 | ss_1v62_125c | 274 | 26.7 | 0.097 |
| clkinv_8 | tt_1v80_27c | 274 | 29.3 | 0.107 |
| fa_1 | ff_1v95_n40c | 1450 | 350.6 | 0.242 |
| fa_1 | ss_1v62_125c | 1450 | 275.3 | 0.190 |
| fa_1 | tt_1v80_27c | 1450 | 324.9 | 0.224 |
| mux2i_2 | ff_1v95_n40c | 786 | 105.3 | 0.134 |
| mux2i_2 | ss_1v62_125c | 786 | 67.9 | 0.086 |
| mux2i_2 | tt_1v80_27c | 786 | 78.1 | 0.099 |
| nor3_4 | ff_1v95_n40c | 659 | 127.3 | 0.193 |
| nor3_4 | ss_1v62_125c | 659 | 74.2 | 0.113 |
| nor3_4 | tt_1v80_27c | 659 | 85.5 | 0.130 |
| xnor2_1 | ff_1v95_n40c | 526 | 43.8 | 0.083 |
| xnor2_1 | ss_1v62_125c | 526 | 28.8 | 0.055 |
| xnor2_1 | tt_1v80_27c | 526 | 33.3 | 0.063 |

## Runs

290 jobs, 0 from the cache, 20541 points simulated, 2236 s of ngspice.

## Against the kit's tables

Each delay and slew entry of the run's tables is compared with the kit's table of the same arc and sense, interpolated at the entry's slew and load, and the median of the absolute errors is given. The entries are listed in kit_reference.<condition>.csv. A condition whose supply and temperature the kit ships no library for has no figure.

| condition | kit library | entries | median error | worst cell | its median |
|---|---|---|---|---|---|
| tt_1v80_27c | sky130_fd_sc_hd__tt_025C_1v80.lib | 12580 | 16.37% | mux2i_2 | 19.96% |
| ss_1v62_125c | none | | | | |
| ff_1v95_n40c | sky130_fd_sc_hd__ff_n40C_1v95.lib | 13548 | 12.74% | nor3_4 | 16.92% |
