# Direct characterisation, extracted

Made by `orvts run config/extracted.toml` in the CI run of commit c5f5a51.

The cells are characterised from Magic's C-only extractions of the kit's layouts in build/extracted/netlists, each compared with the kit's schematic by netgen.

## Check centres

| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000662597 | 0.77 | held |
| tt_1v80_27c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000987793 | 0.73 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000662597 | 0.98 | held |
| tt_1v80_27c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000987793 | 0.95 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.70 | held |
| tt_1v80_27c | a21oi_1 | Y_B1_neg | 0.0380918 | 0.00106909 | 0.69 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.466527 | 0.00065956 | 0.94 | held |
| tt_1v80_27c | xnor2_1 | Y_A_pos | 0.466527 | 0.00097868 | 0.91 | held |
| tt_1v80_27c | xnor2_1 | Y_A_neg | 0.202392 | 0.00065956 | 0.94 | held |
| tt_1v80_27c | xnor2_1 | Y_A_neg | 0.202392 | 0.00097868 | 0.91 | held |
| tt_1v80_27c | xnor2_1 | Y_B_pos | 0.466527 | 0.00065956 | 0.94 | held |
| tt_1v80_27c | xnor2_1 | Y_B_pos | 0.466527 | 0.00097868 | 0.92 | held |
| tt_1v80_27c | xnor2_1 | Y_B_neg | 0.0878035 | 0.00341806 | 0.89 | held |
| tt_1v80_27c | xnor2_1 | Y_B_neg | 0.863057 | 0.00065956 | 0.84 | held |
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000987793 | 0.64 | held |
| ff_1v95_n40c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000662597 | 0.60 | held |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000662597 | 1.37 | added |
| ff_1v95_n40c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000987793 | 1.34 | added |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.91 | held |
| ff_1v95_n40c | a21oi_1 | Y_B1_neg | 0.0380918 | 0.00106909 | 0.51 | held |
| ff_1v95_n40c | xnor2_1 | Y_A_pos | 0.466527 | 0.00065956 | 1.22 | added |
| ff_1v95_n40c | xnor2_1 | Y_A_pos | 0.466527 | 0.00097868 | 1.17 | added |
| ff_1v95_n40c | xnor2_1 | Y_A_neg | 0.202392 | 0.00065956 | 1.34 | added |
| ff_1v95_n40c | xnor2_1 | Y_A_neg | 0.202392 | 0.00097868 | 1.31 | added |
| ff_1v95_n40c | xnor2_1 | Y_B_pos | 0.466527 | 0.00065956 | 1.18 | added |
| ff_1v95_n40c | xnor2_1 | Y_B_pos | 0.466527 | 0.00097868 | 1.14 | added |
| ff_1v95_n40c | xnor2_1 | Y_B_neg | 0.863057 | 0.00065956 | 1.06 | added |
| ff_1v95_n40c | xnor2_1 | Y_B_neg | 0.0878035 | 0.00341806 | 0.86 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000662597 | 0.11 | held |
| ss_1v62_125c | a21oi_1 | Y_A1_neg | 0.0380918 | 0.000987793 | 0.08 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000662597 | 0.80 | held |
| ss_1v62_125c | a21oi_1 | Y_A2_neg | 0.202392 | 0.000987793 | 0.74 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.0380918 | 0.00106909 | 0.74 | held |
| ss_1v62_125c | a21oi_1 | Y_B1_neg | 0.374419 | 0.00806996 | 0.58 | held |
| ss_1v62_125c | xnor2_1 | Y_A_pos | 0.466527 | 0.00065956 | 0.72 | held |
| ss_1v62_125c | xnor2_1 | Y_A_pos | 0.466527 | 0.00097868 | 0.71 | held |
| ss_1v62_125c | xnor2_1 | Y_A_neg | 0.202392 | 0.00065956 | 0.79 | held |
| ss_1v62_125c | xnor2_1 | Y_A_neg | 0.202392 | 0.00097868 | 0.74 | held |
| ss_1v62_125c | xnor2_1 | Y_B_pos | 0.466527 | 0.00065956 | 0.73 | held |
| ss_1v62_125c | xnor2_1 | Y_B_pos | 0.466527 | 0.00097868 | 0.71 | held |
| ss_1v62_125c | xnor2_1 | Y_B_neg | 0.863057 | 0.00065956 | 0.50 | held |
| ss_1v62_125c | xnor2_1 | Y_B_neg | 0.0878035 | 0.00341806 | 0.35 | held |

## Second simulations at tt_1v80_27c

| cell | figure | value | second | unit | difference | result |
|---|---|---|---|---|---|---|
| a21oi_1 | Y_A1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.2064 | 0.206388 | ns | +0.01% | agrees |
| a21oi_1 | Y_A1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.102788 | 0.102797 | ns | -0.01% | agrees |
| a21oi_1 | Y_A1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.168296 | 0.168264 | ns | +0.02% | agrees |
| a21oi_1 | Y_A1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0728596 | 0.0728242 | ns | +0.05% | agrees |
| a21oi_1 | rise Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0105597 | 0.0105644 | pJ | -0.04% | agrees |
| a21oi_1 | fall Y_A1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00175662 | 0.00174951 | pJ | +0.41% | agrees |
| a21oi_1 | Y_A2_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.225872 | 0.225874 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.100887 | 0.100891 | ns | -0.00% | agrees |
| a21oi_1 | Y_A2_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.184934 | 0.184895 | ns | +0.02% | agrees |
| a21oi_1 | Y_A2_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0701205 | 0.0700842 | ns | +0.05% | agrees |
| a21oi_1 | rise Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0132299 | 0.0132264 | pJ | +0.03% | agrees |
| a21oi_1 | fall Y_A2_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.00181072 | 0.00180447 | pJ | +0.35% | agrees |
| a21oi_1 | Y_B1_neg cell_rise at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.200928 | 0.200957 | ns | -0.01% | agrees |
| a21oi_1 | Y_B1_neg cell_fall at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0722447 | 0.0722445 | ns | +0.00% | agrees |
| a21oi_1 | Y_B1_neg rise_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.184797 | 0.184771 | ns | +0.01% | agrees |
| a21oi_1 | Y_B1_neg fall_transition at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0550064 | 0.054978 | ns | +0.05% | agrees |
| a21oi_1 | rise Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | 0.0106578 | 0.0106539 | pJ | +0.04% | agrees |
| a21oi_1 | fall Y_B1_neg internal energy at (0.122474 ns, 0.00608965 pF), step 1/100 | -0.000410169 | -0.000410451 | pJ | +0.07% | agrees |
| xnor2_1 | Y_A_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.152359 | 0.15234 | ns | +0.01% | agrees |
| xnor2_1 | Y_A_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.172351 | 0.172348 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.082555 | 0.0825391 | ns | +0.02% | agrees |
| xnor2_1 | Y_A_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0609248 | 0.0609053 | ns | +0.03% | agrees |
| xnor2_1 | rise Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.00423932 | 0.00424148 | pJ | -0.05% | agrees |
| xnor2_1 | fall Y_A_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0218615 | 0.0218623 | pJ | -0.00% | agrees |
| xnor2_1 | Y_A_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.222442 | 0.222441 | ns | +0.00% | agrees |
| xnor2_1 | Y_A_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.102617 | 0.102618 | ns | -0.00% | agrees |
| xnor2_1 | Y_A_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.188543 | 0.188489 | ns | +0.03% | agrees |
| xnor2_1 | Y_A_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0672716 | 0.0672409 | ns | +0.05% | agrees |
| xnor2_1 | rise Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0145863 | 0.0145812 | pJ | +0.03% | agrees |
| xnor2_1 | fall Y_A_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.000444807 | 0.000443285 | pJ | +0.34% | agrees |
| xnor2_1 | Y_B_pos cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.154616 | 0.154596 | ns | +0.01% | agrees |
| xnor2_1 | Y_B_pos cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.168433 | 0.168433 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_pos rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0826901 | 0.0826725 | ns | +0.02% | agrees |
| xnor2_1 | Y_B_pos fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0668985 | 0.0668701 | ns | +0.04% | agrees |
| xnor2_1 | rise Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.00558518 | 0.0055859 | pJ | -0.01% | agrees |
| xnor2_1 | fall Y_B_pos internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0198718 | 0.0198689 | pJ | +0.01% | agrees |
| xnor2_1 | Y_B_neg cell_rise at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.208262 | 0.208318 | ns | -0.03% | agrees |
| xnor2_1 | Y_B_neg cell_fall at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0948446 | 0.0948421 | ns | +0.00% | agrees |
| xnor2_1 | Y_B_neg rise_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.188464 | 0.188402 | ns | +0.03% | agrees |
| xnor2_1 | Y_B_neg fall_transition at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0617735 | 0.061744 | ns | +0.05% | agrees |
| xnor2_1 | rise Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | 0.0140027 | 0.014 | pJ | +0.02% | agrees |
| xnor2_1 | fall Y_B_neg internal energy at (0.122474 ns, 0.00589873 pF), step 1/100 | -0.00149993 | -0.00150218 | pJ | +0.15% | agrees |
| a21oi_1 | A1 rise capacitance against small-signal AC | 0.00260646 | 0.00261367 | pF | -0.28% | agrees |
| a21oi_1 | A1 fall capacitance against small-signal AC | 0.00262274 | 0.00261367 | pF | +0.35% | agrees |
| a21oi_1 | A2 rise capacitance against small-signal AC | 0.00237321 | 0.00236589 | pF | +0.31% | agrees |
| a21oi_1 | A2 fall capacitance against small-signal AC | 0.00236976 | 0.00236589 | pF | +0.16% | agrees |
| a21oi_1 | B1 rise capacitance against small-signal AC | 0.00256715 | 0.00256748 | pF | -0.01% | agrees |
| a21oi_1 | B1 fall capacitance against small-signal AC | 0.00256709 | 0.00256748 | pF | -0.02% | agrees |
| xnor2_1 | A rise capacitance against small-signal AC | 0.0044888 | 0.00449974 | pF | -0.24% | agrees |
| xnor2_1 | A fall capacitance against small-signal AC | 0.00449485 | 0.00449974 | pF | -0.11% | agrees |
| xnor2_1 | B rise capacitance against small-signal AC | 0.00459279 | 0.00475463 | pF | -3.40% | agrees |
| xnor2_1 | B fall capacitance against small-signal AC | 0.00456598 | 0.00475463 | pF | -3.97% | agrees |
| a21oi_1 | leakage at !A1&!A2&!B1 against the source currents at gmin 1e-17 | 0.000262278 | 0.000255559 | nW | +2.63% | agrees |
| a21oi_1 | leakage at !A1&!A2&B1 against the source currents at gmin 1e-17 | 0.00271369 | 0.00271037 | nW | +0.12% | agrees |
| a21oi_1 | leakage at !A1&A2&!B1 against the source currents at gmin 1e-17 | 0.000477805 | 0.000471236 | nW | +1.39% | agrees |
| a21oi_1 | leakage at !A1&A2&B1 against the source currents at gmin 1e-17 | 0.00271364 | 0.00271031 | nW | +0.12% | agrees |
| a21oi_1 | leakage at A1&!A2&!B1 against the source currents at gmin 1e-17 | 0.000428345 | 0.000416529 | nW | +2.84% | agrees |
| a21oi_1 | leakage at A1&!A2&B1 against the source currents at gmin 1e-17 | 0.00271369 | 0.00271031 | nW | +0.12% | agrees |
| a21oi_1 | leakage at A1&A2&!B1 against the source currents at gmin 1e-17 | 0.000239783 | 0.000230515 | nW | +4.02% | agrees |
| a21oi_1 | leakage at A1&A2&B1 against the source currents at gmin 1e-17 | 0.00270626 | 0.00270304 | nW | +0.12% | agrees |
| xnor2_1 | leakage at !A&!B against the source currents at gmin 1e-17 | 0.000390987 | 0.000376537 | nW | +3.84% | agrees |
| xnor2_1 | leakage at !A&B against the source currents at gmin 1e-17 | 0.00561461 | 0.00559984 | nW | +0.26% | agrees |
| xnor2_1 | leakage at A&!B against the source currents at gmin 1e-17 | 0.00309073 | 0.0030769 | nW | +0.45% | agrees |
| xnor2_1 | leakage at A&B against the source currents at gmin 1e-17 | 0.00566429 | 0.00565463 | nW | +0.17% | agrees |
| a21oi_1 | A2 rise input energy at 0.122474 ns, one transient of both edges | -0.00358701 | -0.00358701 | pJ | -0.00% | agrees |
| a21oi_1 | A2 fall input energy at 0.122474 ns, one transient of both edges | 0.0035745 | 0.00357466 | pJ | -0.00% | agrees |
| a21oi_1 | Y_A1_neg cell_fall added by the extraction at (0.01 ns, 0.0005 pF) against the kit netlist with the 1.631 fF that the extraction adds on Y as one capacitor | 7.7882 | 10.1599 | ps | -23.34% | agrees |
| xnor2_1 | cell_fall added by the extraction | | | | | not run, the cell has no single-stage arc |

## Cost of the tables

A point is one slew and load in one side state, both edges. Points read from the cache cost nothing here.

| cell | condition | points | ngspice (s) | s per point |
|---|---|---|---|---|
| a21oi_1 | ff_1v95_n40c | 894 | 58.8 | 0.066 |
| a21oi_1 | ss_1v62_125c | 894 | 51.1 | 0.057 |
| a21oi_1 | tt_1v80_27c | 894 | 49.8 | 0.056 |
| xnor2_1 | ff_1v95_n40c | 415 | 46.6 | 0.112 |
| xnor2_1 | ss_1v62_125c | 415 | 38.2 | 0.092 |
| xnor2_1 | tt_1v80_27c | 415 | 34.0 | 0.082 |

## Runs

116 jobs, 0 from the cache, 6160 points simulated, 378 s of ngspice.

## Against the kit's tables

Each delay and slew entry of the run's tables is compared with the kit's table of the same arc and sense, interpolated at the entry's slew and load, and the median of the absolute errors is given. The entries are listed in kit_reference.<condition>.csv. A condition whose supply and temperature the kit ships no library for has no figure.

| condition | kit library | entries | median error | worst cell | its median |
|---|---|---|---|---|---|
| tt_1v80_27c | sky130_fd_sc_hd__tt_025C_1v80.lib | 3500 | 2.88% | a21oi_1 | 5.68% |
| ss_1v62_125c | none | | | | |
| ff_1v95_n40c | sky130_fd_sc_hd__ff_n40C_1v95.lib | 4084 | 14.94% | a21oi_1 | 21.10% |

The extracted libraries are held to a median of 10%. Left out of the written libraries, with their tables kept here and in kit_reference.<condition>.csv: ff_1v95_n40c.
