# Reports

Each file here was written by a program of this project and is committed as that program wrote it.

| file | generator | run |
|---|---|---|
| `direct_ci.md` | `orvts run config/ci.toml` | the two-core CI run (`taskset -c 0,1 bash .ci/run` in a clean clone) of commit 2d06a40 |
| `liberty/direct_tt_1v80_27c.lib` | `orvts run config/ci.toml` | the same run, clkinv_8 and a21oi_1 at tt_1v80_27c |
| `devices.md` | `orvts run config/ci.toml` | the same run |

`signoff run signoff/direct.toml` in that run ended SIGNOFF OPEN with only the rows of `signoff/pending` open. It gave kit medians of 9.27% at tt_1v80_27c and 12.26% at ff_1v95_n40c. The kit ships no table at ss_1v62_125c. Of the 96 delay and slew items that it simulated, the largest error against its allowance was a rise transition of clkinv_8 between grid points at tt_1v80_27c, 0.67 ps (5.4%) below ngspice, a third of the 2 ps allowed. The largest error in picoseconds was 6.47 ps (0.55%) on the B1 to Y rise delay of a21oi_1 at ss_1v62_125c. The steps took 188 s for the build and unit tests, 314 s for the study and 14 s for sign-off. Within the study the device step took 34 s, and the cell tables took 487 s of ngspice for 3,777 points.

The tables, medians and arc errors are the same as in the earlier CI runs of commits 20cf3a1 and e0d9b08. The run of commit 20cf3a1 took 206 s of ngspice for the same tables on another host.
