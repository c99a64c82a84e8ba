# Reports

Each file here was written by a program of this project and is committed as that program wrote it. All of them come from the two-core CI run of commit c5f5a51 (`taskset -c 0,1 bash .ci/run` in a clean clone with an empty HOME), but for the two Liberty samples, which come from a run of commit 3de9d6d at six jobs whose files equal those that the CI run built but for the line of their comments that names the run.

| file | generator |
|---|---|
| `direct_ci.md` | `orvts run config/ci.toml` |
| `predictions_ci.md` | `orvts run config/ci.toml` |
| `devices.md` | `orvts run config/ci.toml` |
| `low_supply_direct.md` | `orvts run config/low_supply.toml` |
| `low_supply_predictions.md` | `orvts run config/low_supply.toml` |
| `extracted.md` | `orvts run config/extracted.toml` |
| `ff_tt_ratio.md` | `scripts/ff_tt_ratio.py`, from the `kit_reference` files of `config/ci.toml` and `config/extracted.toml` |
| `liberty/direct_tt_1v80_27c.lib` | `orvts run config/ci.toml` |
| `liberty/extracted_tt_1v80_27c.lib` | `orvts run config/extracted.toml` |

## Sign-off

`signoff run signoff/direct.toml` ended SIGNOFF PASS, with the committed Liberty sample equal to the one it built. It passed 730 of 730 arcs items and gave kit medians of 16.37% at tt_1v80_27c and 12.74% at ff_1v95_n40c. The kit ships no table at ss_1v62_125c. Of the 576 delay and slew items that it simulated, the largest error against its allowance was the CIN to SUM rise delay of fa_1 (negative-unate group) at ff_1v95_n40c, 9.15 ps (3.3%) above ngspice on 276.8 ps, two thirds of the 13.8 ps allowed. The largest error in picoseconds was 28.3 ps (1.4%) on the B to SUM rise delay of fa_1 at ss_1v62_125c and 155.7 fF. Every one of the 48 energy items passed. Three input pins' energies, a21oi_1 A1 and A2 at ss_1v62_125c and A2 at ff_1v95_n40c, have the other sign from signoff's runs, which signoff passes as a rough comparison. Signoff measures them in another state of the other inputs, as the reference manual explains under Internal power.

`signoff run signoff/extracted.toml` ended SIGNOFF OPEN with only `extracted:liberty:ff_1v95_n40c/present` open, since `orvts run config/extracted.toml` wrote no library at that corner, whose kit median is 14.94% against the 10% bound. It passed 146 of 146 arcs items at tt_1v80_27c and ss_1v62_125c on the extracted netlists, 112 of them delays and slews. The largest error was the A to Y falling delay of xnor2_1 (positive-unate group) at ss_1v62_125c between grid points, 1.73% below ngspice. It gave a kit median of 2.88% at tt_1v80_27c.

`signoff run signoff/alpha.toml` and `signoff run signoff/square.toml` ended SIGNOFF OPEN. Neither method admitted an arc, so both method libraries of each hold no cell, and the checks that cannot judge an empty library stand open as `tool:` rows beside the ledger's rows. The fault `hvt_as_svt.patch` was caught there: with it, both hand calculations of `tests/predict_test.cpp` failed and `orvts ledger` found only rows of arcs that pfet_01v8_hvt drives differing from the run, while the clean copy passed both. `orvts ledger config/ci.toml` found its 120 rows equal to the run, 60 of them for arcs through more than one stage, and `orvts ledger config/low_supply.toml` found its 2 rows equal to the run.

## Step times

| step | time (s) |
|---|---|
| build and unit tests | 300 |
| study, `config/ci.toml` | 1,130 |
| ledger | 0 |
| low-supply study and its ledger | 40 |
| extracted study, with Magic and netgen | 197 |
| ratio report | 1 |
| `signoff/direct.toml` | 30 |
| `signoff/extracted.toml` | 7 |
| `signoff/alpha.toml` | 238 |
| `signoff/square.toml` | 1 |
| all | 1,944 |

Within the study the device step took 19 s, the tables 918 s and the second simulations 137 s, for 2,236 s of ngspice over the whole run, and the predictions took 0.2 s. `direct_ci.md` gives the ngspice seconds per point of each cell and condition.

The fault check of `signoff/alpha.toml` builds orvts once, for the planted copy, since the clean copy takes the binaries of the tests step where its sources have the digest that the tests step recorded. The two-core CI run of commit 1f1a2eb, whose clean copy built orvts too, took 429 s for the same step, and 2,148 s in all. Its study step, the same work as here, took 1,145 s.
