# Reports

Each file here was written by a program of this project and is committed as that program wrote it.

| file | generator | run |
|---|---|---|
| `direct_ci.md` | `orvts run config/ci.toml` | the two-core CI run (`taskset -c 0,1 bash .ci/run` in a clean clone) of commit edad63d |
| `liberty/direct_tt_1v80_27c.lib` | `orvts run config/ci.toml` | the same run, all six cells at tt_1v80_27c |
| `devices.md` | `orvts run config/ci.toml` | the same run |

`signoff run signoff/direct.toml` in that run ended SIGNOFF PASS, with the committed Liberty sample equal to the one just built. It gave kit medians of 16.37% at tt_1v80_27c and 12.74% at ff_1v95_n40c. The kit ships no table at ss_1v62_125c. Of the 576 delay and slew items that it simulated, the largest error against its allowance was the CIN to SUM rise delay of fa_1 (negative-unate group) at ff_1v95_n40c, 9.15 ps (3.3%) above ngspice on 276.8 ps, two thirds of the 13.8 ps allowed. The largest error in picoseconds was 28.3 ps (1.4%) on the B to SUM rise delay of fa_1 at ss_1v62_125c and 155.7 fF. Of the 48 energy items, every one passed. The output pins' rise plus fall energy lay within a factor of 1.19 of signoff's own runs (fa_1 COUT at tt_1v80_27c, 27.92 fJ against 33.15 fJ). The input pins' energies are below 1 fJ, and three of them (a21oi_1 A1 and A2 at ss_1v62_125c, A2 at ff_1v95_n40c) have the other sign from signoff's runs, which signoff passes as a rough comparison.

The steps took 213 s for the build and unit tests, 2,253 s for the study and 56 s for sign-off, 2,522 s in all. Within the study the device step took 34 s, the tables 1,844 s for 4,461 s of ngspice over the whole run, and the second simulations 265 s. `direct_ci.md` gives the ngspice seconds per point of each cell and condition. The anchor's points run a coarse and a measured transient per edge, and the other conditions' points one sized transient. Per point, ss_1v62_125c cost 22 to 38% less than tt_1v80_27c, and ff_1v95_n40c, whose windows are not shortened, between 12% less and 9% more. How much of the difference comes from the missing coarse transient and how much from the condition itself was not measured.
