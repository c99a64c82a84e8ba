# Direct characterisation, low_supply

Made by `orvts run config/low_supply.toml` in the CI run of commit c5f5a51.

## Check centres

| condition | cell | group | slew (ns) | load (pF) | miss (half bounds) | result |
|---|---|---|---|---|---|---|
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.80 | held |
| tt_1v80_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.73 | held |
| tt_1v42_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0214659 | 0.18 | held |
| tt_1v42_27c | clkinv_8 | Y_A_neg | 0.0380918 | 0.0353039 | 0.01 | held |

## Second simulations at tt_1v80_27c

| cell | figure | value | second | unit | difference | result |
|---|---|---|---|---|---|---|
| clkinv_8 | Y_A_neg cell_rise at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0748044 | 0.0748119 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg cell_fall at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.063922 | 0.0639266 | ns | -0.01% | agrees |
| clkinv_8 | Y_A_neg rise_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0441309 | 0.0441041 | ns | +0.06% | agrees |
| clkinv_8 | Y_A_neg fall_transition at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.043766 | 0.0437462 | ns | +0.05% | agrees |
| clkinv_8 | rise Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | 0.0473805 | 0.0473828 | pJ | -0.00% | agrees |
| clkinv_8 | fall Y_A_neg internal energy at (0.122474 ns, 0.0262825 pF), step 1/100 | -0.0248055 | -0.0247997 | pJ | -0.02% | agrees |
| clkinv_8 | A rise capacitance against small-signal AC | 0.0180456 | 0.0180002 | pF | +0.25% | agrees |
| clkinv_8 | A fall capacitance against small-signal AC | 0.017973 | 0.0180002 | pF | -0.15% | agrees |
| clkinv_8 | leakage at !A against the source currents at gmin 1e-17 | 0.000677794 | 0.000651911 | nW | +3.97% | agrees |
| clkinv_8 | leakage at A against the source currents at gmin 1e-17 | 0.0327597 | 0.0327213 | nW | +0.12% | agrees |
| a21oi_1 | A2 rise and fall input energy, one transient of both edges | | | | | not run, the study holds no a21oi_1 |

## Cost of the tables

A point is one slew and load in one side state, both edges. Points read from the cache cost nothing here.

| cell | condition | points | ngspice (s) | s per point |
|---|---|---|---|---|
| clkinv_8 | tt_1v42_27c | 274 | 26.9 | 0.098 |
| clkinv_8 | tt_1v80_27c | 274 | 0.0 | 0.000 |

## Runs

49 jobs, 8 from the cache, 359 points simulated, 66 s of ngspice.

## Against the kit's tables

Each delay and slew entry of the run's tables is compared with the kit's table of the same arc and sense, interpolated at the entry's slew and load, and the median of the absolute errors is given. The entries are listed in kit_reference.<condition>.csv. A condition whose supply and temperature the kit ships no library for has no figure.

| condition | kit library | entries | median error | worst cell | its median |
|---|---|---|---|---|---|
| tt_1v80_27c | sky130_fd_sc_hd__tt_025C_1v80.lib | 1088 | 16.58% | clkinv_8 | 16.58% |
| tt_1v42_27c | none | | | | |
