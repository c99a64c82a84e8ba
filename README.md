# orvts

orvts asks whether the NLDM delay and slew tables of a standard cell at a supply, temperature and process corner that was never characterised can be predicted from a few device parameters, and measures every prediction against direct characterisation at the same condition. It covers the sky130 1.8 V devices and six sky130_fd_sc_hd cells (a21oi_1, mux2i_2, fa_1, xnor2_1, nor3_4 and clkinv_8) over tt, ss and ff, 1.62, 1.80 and 1.95 V, and -40, 27 and 125 C. Every number it writes comes from its own ngspice runs. The shipped Liberty of the kit is read for its header, index grids, pin functions, cell areas, footprints and pg_pin names only.

This release extracts the parameters of the five 1.8 V device flavours (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt) over the whole grid of corners, supplies and temperatures, and characterises all six cells directly at the three CI conditions tt_1v80_27c, ss_1v62_125c and ff_1v95_n40c. Each condition has one Liberty file with delay, transition and internal power tables, pin capacitances and leakage. From the tables at tt_1v80_27c and the device parameters alone, it then predicts every single-stage arc (clkinv_8, a21oi_1, nor3_4 and the data inputs of mux2i_2) at ss_1v62_125c and ff_1v95_n40c by two methods, (a) alpha power and (b) square law, and compares each prediction with the direct tables there. A condition off the grid, at any supply from 1.00 to 1.95 V and any temperature from -40 to 125 C, is characterised and predicted the same way, and a flavour whose alpha-power law cannot be fitted at a low supply leaves the arcs that it drives outside that method's range. CI also runs `config/low_supply.toml`, clkinv_8 at tt_1v42_27c, where the thresholds of its two devices add up to more than the supply, and holds both methods' misses there to their own ledger rows. Both miss by hundreds of percent, method (a) by +487.5% and method (b) by +193.7% in `cell_fall` at 1.5 ns and 0.875 pF (`reports/low_supply_predictions.md`). a21oi_1 and xnor2_1 are also extracted from the kit's layouts with Magic, compared with the kit's schematics by netgen, and characterised from the extracted netlists into libraries of their own. What is not built yet is listed in `signoff/pending`.

## Can the tables be predicted?

Not to the sign-off's accuracy by either method, at either unseen condition of the CI sample. An arc is admitted into a method's Liberty only when every grid entry of its four tables lies within half of the allowed error (the larger of 5% and 2 ps) and every simulated midpoint within the whole of it. In the two-core CI run of commit c5f5a51, which gives every figure of this page unless another run is named, no arc was admitted.

| method | condition | arcs admitted | arcs predicted | median \|error\| | entries within their limit |
|---|---|---|---|---|---|
| (a) alpha power | ss_1v62_125c | 0 | 9 | 4.7% | 1,843 of 6,944 |
| (a) alpha power | ff_1v95_n40c | 0 | 9 | 7.0% | 1,583 of 7,376 |
| (b) square law | ss_1v62_125c | 0 | 9 | 7.1% | 1,196 of 6,944 |
| (b) square law | ff_1v95_n40c | 0 | 9 | 10.5% | 697 of 7,376 |

The worst entries lie at the slowest ramp, 1.5 ns, and the smallest loads, where the delay is set by the stage's switching threshold and the output's crossover rather than by the drive current. There method (a) misses clkinv_8's `cell_fall` at 0.5 fF by -80.5 ps at ss_1v62_125c (31.9 ps predicted against 112.3 ps) and +37.3 ps at ff_1v95_n40c. Fitted over a whole table, the four-parameter model leaves an rms residual of 4.7 to 33.4 ps at the anchor, and that residual, scaled with the load term, does not follow the slow-ramp region to the new condition. Even at the smallest slew and the largest load, where the load term V / I carries the table, method (a) misses by 1.5 to 11.8% and method (b) by 0.2 to 19.5%, because the device model's current ratio between the anchor and the condition does not follow the cell's, most of all for the stacked pull-downs of a21oi_1 and mux2i_2. `reports/predictions_ci.md` gives the worst entry of each table kind, every arc's worst error, the fits and clkinv_8's slow-ramp entry term by term.

Each arc that is not admitted stands in `signoff/pending` as a row `orvts:<method>:<condition>:<cell>/<arc>` with its worst error, or with the reason that it is not predicted where it runs through more than one stage, and each cell left out of a method's library as `<method>:liberty:<cell>/<condition>/present`. `orvts ledger` keeps these rows equal to the run. The method libraries hold no cell, and the signoff checks that cannot judge an empty library stand as `tool:` rows. A method's Liberty takes the predicted delay and transition tables of its admitted arcs only; the pin capacitances, leakage and internal power of its cells are the direct ones of the same condition.

A prediction costs the ngspice time of the device decks. The decks at ss_1v62_125c took 0.47% of the ngspice time of that condition's direct tables, and those at ff_1v95_n40c 0.33%. The temperature model reads all three temperatures of the process, whose decks took 1.50% and 0.97%.

## Extracted netlists

Magic's C-only extraction of a21oi_1 and xnor2_1 (`config/extracted.toml`) brings the tables close to the kit's at the typical corner and not at the fast one. The median error of their delay and slew entries against the kit's tables was 2.88% at tt_1v80_27c, within the sign-off's 10% bound for extracted netlists, and 14.94% at ff_1v95_n40c, with a21oi_1 at 21.10%. The kit's netlists carry no layout parasitics, which is why the plain tables of all six cells lie a median 16.37% from the kit's at tt_1v80_27c, over 12,580 entries. `orvts run` therefore writes no Liberty file for ff_1v95_n40c, whose tables stay in its kit-reference file and report, and the corner stands in `signoff/pending` as `extracted:liberty:ff_1v95_n40c/present`. The kit ships no table at ss_1v62_125c. The sign-off's own ngspice runs of the extracted netlists agreed with the written tables at tt_1v80_27c and ss_1v62_125c.

The gap at the fast corner lies between the kit's tables and ngspice with the installed models, not in the extraction. The project's ff over tt delay ratio exceeds the kit's by a median of 11.9% over 12,117 entries on the kit's netlists of all six cells, and by 11.7% over 3,372 entries on the extracted netlists (`reports/ff_tt_ratio.md`), so the kit's ff_n40C_1v95 tables are faster, relative to its tt tables, than ngspice with the installed ff models on the same netlists.

The extraction adds 1.63 fF on the output of a21oi_1 by small-signal AC, of which Magic's capacitors on that net give 0.467 fF and the drain and source areas and perimeters of its devices the rest. At 0.01 ns and 0.5 fF it makes the A1 falling delay 7.79 ps slower. The second simulation, the kit's netlist with that capacitance added as one capacitor on the output, makes it 10.16 ps slower, and the run holds the two within 25% of the second, a bound under which a doubled or a halved figure fails. netgen accepts a cell only where its report holds an unqualified unique match, no mismatched pin, a unique final result and no property error.

## Setting up and running

orvts runs on a Debian 13 machine with the chip tools (ngspice 45, OpenSTA, Yosys, Magic, netgen and `signoff`) on PATH and the kits in `$PDK_ROOT`. A study of extracted netlists runs Magic and netgen, and stops with `orvts: cannot start magic: No such file or directory` where Magic is not on PATH. The scripts below install the Debian packages that orvts builds with, which needs root, then build in `build/main` and do their work. `scripts/study.sh` builds the `orvts` binary alone, which is all that a study run needs, and `scripts/test.sh` builds it with the tests.

| command | what it does |
|---|---|
| `bash scripts/study.sh [STUDY_FILE] [OPTIONS]` | runs `orvts run` on the study file, `config/ci.toml` unless one is given, and passes the options on to it |
| `bash scripts/test.sh` | runs the unit and deck tests that `.ci/run` calls |
| `bash .ci/run` | runs the tests, the CI study and sign-off, and prints `signoff/pending` and the step times |

`scripts/study.sh` runs two ngspice jobs side by side, the default of `orvts run`, unless `-j N` is given, as in `bash scripts/study.sh config/study.toml -j 4`.

The CI sample, `bash .ci/run` on two cores of a clean clone with an empty HOME, took 1,944 s in all: 300 s for the build and tests, 1,130 s for the study, 40 s for the low-supply study, 197 s for the study of the extracted netlists with their extraction, and 277 s for the ledgers, the ratio report and the four sign-off runs, of which 238 s went to `signoff/alpha.toml`, whose fault check builds the planted copy of orvts. `reports/README.md` gives each step.

## Commands

| command | what it does |
|---|---|
| `orvts run CONFIG -j N` | extracts the device parameters, characterises the cells at every condition and writes Liberty and reports |
| `orvts devices CONFIG` | extracts the device parameters alone |
| `orvts refine CONFIG` | refines each timing group's index at the anchor, sizes the window of each of its points there and rewrites the committed files under `index/` |
| `orvts refine CONFIG --windows` | keeps the committed indexes and check centres and makes only their windows at the anchor again |
| `orvts ledger CONFIG` | compares the run's unadmitted arcs with the rows of `signoff/pending`, and fails on any difference |
| `orvts ledger CONFIG --update` | rewrites the ledger's rows of `signoff/pending` from the run |
| `orvts kit CONFIG` | prints the flavours, geometries and timing groups that the readers find, with the flavour and geometry that drive each single-stage group's output up and down, checks that the device step plans each of those devices, and simulates nothing |
| `python3 scripts/ff_tt_ratio.py --label LABEL --output FILE --set NAME TT_CSV FF_CSV ...` | compares the ff over tt ratio of the run's tables with the kit's, from the `kit_reference` files of one or more runs |

`-j` sets the number of ngspice runs side by side, two by default, and `--label` names the run in the Liberty comments and the reports. The binary is `build/main/orvts`. Every error ends the command with a line that starts with `orvts:` and exit status 1.

`orvts run` prints to standard error a progress line at each quarter of a batch's jobs with the jobs done and the time left, estimated from the mean ngspice time of the jobs simulated so far, and to standard output the job count and ngspice time of each batch, each step's wall time and at the end the report that it also writes. Its files go to the study's `output` folder, and a run whose device checks or second simulations fail writes none of them.

| file in the output folder | contents |
|---|---|
| `liberty/direct/<condition>.lib` | the directly characterised library of each condition |
| `liberty/alpha/<condition>.lib`, `liberty/square/<condition>.lib` | each method's admitted arcs at each condition but the anchor |
| `errors.csv` | where the study predicts, every compared entry: method, condition, cell, arc, table, slew, load, grid entry or midpoint, direct, predicted, error and allowance |
| `admission.csv` | each arc's result by each method (admitted, missed, outside the model's range or through more than one stage) with its worst entry or reason, which `orvts ledger` reads |
| `predictions.md` | admission, the worst errors, the fits and the cost of a prediction |
| `report.md` | check centres, second simulations, the ngspice cost per point of each cell and condition, run totals and the median error against the kit's tables |
| `devices.csv`, `playback.csv`, `devices.md` | device parameters, model playback and the device report |
| `kit_reference.<condition>.csv` | every delay and slew entry against the kit's table of the same arc, at each condition that the kit ships |
| `netlists/<cell>.spice` | in a study with extracted netlists, the netlist characterised, with Magic's files and netgen's report beside it |

A condition of an extracted study whose kit median misses the bound gets no `liberty/direct/<condition>.lib`, and a run that fails leaves no file or folder of its own in the output folder.

The committed reports of a CI run are in `reports/`, with `reports/README.md` naming the run of each.

## Choosing cells and conditions

A study file is TOML with one `[study]` table. `cells` lists full kit cell names and `conditions` lists condition names such as `ss_1v62_125c`, the anchor `tt_1v80_27c` among them. Every cell needs a frozen index in `index/`, which `orvts refine` makes. `orvts run` checks each cell's index before it simulates anything, and `orvts kit` prints it. A kit that is not installed, or a cell that the kit does not hold, is named at its line of the study file. For a condition off the grid the device step also runs at the condition's own supply and temperature. `netlists = "extracted"` characterises Magic's extraction of the kit's layouts instead of the kit's netlists, and `methods = []` predicts nothing. `config/ci.toml` is the CI sample, `config/low_supply.toml` and `config/extracted.toml` its two smaller studies, and `config/study.toml` the full grid of 27 conditions for the same six cells. The device step plans its devices from the study's own cells, so a cell outside the six, such as o21ai_1, runs the same way once it has a frozen index. The `index` and `output` folders are relative to the project root, the folder above the study file that holds `decks/` and `index/`, whatever the working folder.

## Cache

Each ngspice run is cached in `build/cache/` under the SHA-256 of its deck text, the model files it reaches and the ngspice version, so a changed deck, model or ngspice is simulated again and an unchanged one is read back. A failed run is kept in `build/failed/<key>/` with its deck, log and reason, and is never cached. A cache entry that cannot be read back, such as an empty log, is removed and simulated again. To force fresh runs, remove `build/cache/`.

## Sign-off

orvts needs the `signoff` command of the machine. `signoff run signoff/direct.toml` judges the direct libraries against fresh ngspice runs and the kit's own tables, and `signoff/alpha.toml` and `signoff/square.toml` judge the method libraries at ss_1v62_125c and ff_1v95_n40c. `signoff run signoff/extracted.toml` judges the libraries of the extracted netlists, simulating those same netlists, against the 10% bound. `signoff/alpha.toml` also plants `tests/faults/hvt_as_svt.patch`, which must fail both the ledger and the hand calculations of clkinv_8 predictions. Its command, `tests/faults/hvt_checks.sh`, builds the planted copy with `tests/faults/build.sh`, and the clean copy takes the binaries that the tests step built from the same sources, which `build/main/sources.sha256` records. It counts a catch only where both hand calculations miss their product and every ledger row that differs from the run belongs to an arc that pfet_01v8_hvt drives, as `orvts kit` prints it. Any other failure, such as a run that stops, ends it with status 2 and is no catch. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The reference manual is in `doc/`.
