# Reports

Each file here was written by a program of this project and is committed as that program wrote it.

| file | generator | run |
|---|---|---|
| `direct_ci.md` | `orvts run config/ci.toml` | the two-core CI run (`taskset -c 0,1 bash .ci/run` in a clean clone) of commit fa78cf0 |
| `predictions_ci.md` | `orvts run config/ci.toml` | the same run |
| `liberty/direct_tt_1v80_27c.lib` | `orvts run config/ci.toml` | a run of commit e46116b at seven jobs, all six cells at tt_1v80_27c |
| `devices.md` | `orvts run config/ci.toml` | the same run |
| `extracted.md` | `orvts run config/extracted.toml` | the two-core CI run of commit 4453690 |
| `ff_tt_ratio.md` | `scripts/ff_tt_ratio.py` | the same run, from the `kit_reference` files of `config/ci.toml` and `config/extracted.toml` |
| `liberty/extracted_tt_1v80_27c.lib` | `orvts run config/extracted.toml` | a run of commit 74152cc at five jobs, whose tables equal those of the same CI run |

`signoff run signoff/direct.toml` in that run ended SIGNOFF PASS, with the Liberty sample then committed equal to the one it built. The sample now committed is from the run of commit e46116b, in which the anchor's points were sized from the windows of the frozen index instead of a coarse transient each. Each of the 38,708 delay and transition entries of its three libraries lies within 0.51% or 0.083 ps of the two-core CI run of commit 4e9cebf, and `signoff run signoff/direct.toml` on that run passed 730 of 730 arcs. The tables are those of the CI run of commit 6f63e37, since no deck of the tables has changed, and so are the figures below. It gave kit medians of 16.37% at tt_1v80_27c and 12.74% at ff_1v95_n40c. The kit ships no table at ss_1v62_125c. Of the 576 delay and slew items that it simulated, the largest error against its allowance was the CIN to SUM rise delay of fa_1 (negative-unate group) at ff_1v95_n40c, 9.15 ps (3.3%) above ngspice on 276.8 ps, two thirds of the 13.8 ps allowed. The largest error in picoseconds was 28.3 ps (1.4%) on the B to SUM rise delay of fa_1 at ss_1v62_125c and 155.7 fF. Of the 48 energy items, every one passed. The output pins' rise plus fall energy lay within a factor of 1.19 of signoff's own runs (fa_1 COUT at tt_1v80_27c, 27.92 fJ against 33.15 fJ). The input pins' energies are below 1 fJ, and three of them (a21oi_1 A1 and A2 at ss_1v62_125c, A2 at ff_1v95_n40c) have the other sign from signoff's runs, which signoff passes as a rough comparison. Signoff measures them in another state of the other inputs, as the reference manual explains under Internal power.

`signoff run signoff/alpha.toml` and `signoff run signoff/square.toml` ended SIGNOFF OPEN. Neither method admitted an arc, so both method libraries of each hold no cell, and the checks that cannot judge an empty library stand open as `tool:` rows beside the ledger's rows. The fault `hvt_as_svt.patch` was caught there: with it, both hand calculations of `tests/predict_test.cpp` failed and `orvts ledger` found only rows of arcs that pfet_01v8_hvt drives differing from the run, while the clean copy passed both. `orvts ledger` found its 120 rows equal to the run, 60 of them for arcs through more than one stage.

The steps took 194 s for the build and unit tests, 1,333 s for the study, under a second for the ledger, 37 s for `signoff/direct.toml`, 342 s for `signoff/alpha.toml` with its fault, whose check builds a clean and a planted copy of orvts, and 1 s for `signoff/square.toml`, 1,907 s in all. Within the study the device step took 27 s, the tables 1,107 s and the second simulations 138 s, for 2,642 s of ngspice over the whole run; the predictions took 0.2 s. The same study of commit 106267d took 2,557 s on two cores of this kind of machine on another day, with the same points and the same tables, so two-core step times of the same work have differed by two thirds. `direct_ci.md` gives the ngspice seconds per point of each cell and condition.

In the two-core CI run of commit 4453690, `signoff run signoff/extracted.toml` passed 146 of 146 arcs items at tt_1v80_27c and ss_1v62_125c on the extracted netlists, 112 of them delays and slews, the largest error being the A to Y falling delay of xnor2_1 (positive-unate group) at ss_1v62_125c between grid points, 1.73% below ngspice. It gave a kit median of 2.88% at tt_1v80_27c. That run stopped at its `rebuilt` check, because the Liberty sample of the extracted cells was not yet committed. Commit 74152cc changed only the comments of the extracted libraries and reports, and its tables at tt_1v80_27c equal those of the CI run entry for entry.
