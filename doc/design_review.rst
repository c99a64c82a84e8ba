Design review
=============

Each finding of the shared design review of the architecture is listed below with the project's own reading of it. The last column names the test or run that covers it, or the row of ``signoff/pending`` that holds it open. Rows 14 and 15 are cases of a second reading of the plan that held when simulated. Rows 16 to 18 come from the section of the shared design review on the changes after the first landing, whose cases were worked through the whole changed plan, and the releases after it answer them. Row 19 comes from its section on the changes after the third review, and rows 26 to 28 from its section on the changes after the fourth review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - 1
     - A fault patch built with ``cmake --build build`` in signoff's copy keeps the clean binary, so the fault is not planted.
     - high
     - The fault configures ``build/fault`` by a relative path and calls ``build/fault/orvts``. Cache keys hold no path of the project. The kit's model paths are part of the deck text and so of the key.
     - The key half is covered by ``SpiceKey.SameForTwoCopiesOfAProject``. The one ``[[fault]]`` entry of the ``signoff/*.toml`` files, that of ``hvt_as_svt.patch`` in ``signoff/alpha.toml``, builds ``build/fault`` in signoff's copy with ``tests/faults/build.sh``, its command builds the clean copy with the same script, and ``signoff run signoff/alpha.toml`` runs both in CI. A second fault, ``vth_tempco_sign.patch``, has no entry and waits in ``orvts:fault:vth_tempco_sign``.
   * - 2
     - ``abc -liberty`` stops on a library of the six cells, so mapping fails on every library.
     - high
     - A mapping script derived from each library, with ``extract_fa`` and ``extract``.
     - ``orvts:yosys``
   * - 3
     - A table entry changes sign between conditions, so a ratio of values cannot follow it and 5% of a negative value is negative.
     - high
     - Additive residuals scaled by the load term, and an allowance on the magnitude.
     - ``PredictAdmission.AllowanceIsTheLargerOfFivePercentAndTwoPicoseconds`` (negative entries) and ``PredictModel.FitRecoversAModelTableThatCrossesZero``. In the runs here clkinv_8 ``cell_fall`` at 1.5 ns and 0.5 fF is -22.3 ps at tt_1v80_27c, +112.3 ps at ss_1v62_125c and -99.4 ps at ff_1v95_n40c, and ``predictions.md`` prints both methods' terms there.
   * - 4
     - Project rows that start with a configuration's name make ``signoff run`` stop with SIGNOFF ERROR.
     - high
     - Project rows start with ``orvts:``.
     - Each ``signoff run`` of CI reads ``signoff/pending``, whose project rows all start with ``orvts:``. In the two-core CI run of commit c5f5a51, ``signoff/direct.toml`` ended SIGNOFF PASS and ``signoff/alpha.toml`` and ``signoff/square.toml`` ended SIGNOFF OPEN (``reports/README.md``). The ledger is held by the ``PredictLedger`` tests, such as ``PredictLedger.MissWithNoRowFails`` and ``PredictLedger.RowWhoseFigureDiffersFails``.
   * - 5
     - pfet_01v8_hvt at W 1.0 um has Vth near 1.016 V at -40 C, so the alpha-power current is undefined at 1.00 V, and nor3_4's rise there outlasts three window doublings.
     - high
     - Device methods refuse V below Vth + 0.1 V. Transient windows are sized before any doubling.
     - Each arc deck sizes its own window with a coarse transient of the same point and then doubles it at most three times (``decks/arc_point.sp``). The device models refuse a gate below Vth + 0.1 V, which ``DeviceModel.RefusesTenMillivoltsBelowVthPlusMargin`` holds 10 mV below that point and at it. The nor3_4 bisect deck waits in ``orvts:inversion``.
   * - 6
     - Method (a) puts clkinv_8's fall-edge inversion near 1.15 V against 1.56 V direct, so its own supply cannot be the gate.
     - high
     - The direct bisection is the gate, and methods are judged by slope sign at the grid supplies.
     - ``orvts:inversion``
   * - 7
     - With the hvt fault, a ledger that compares names only sees no change.
     - high
     - Rows carry the worst error to 0.1 point, and hand checks of two clkinv_8 predictions stand beside them.
     - The ledger compares the worst error to 0.1 point, its table and its entry (``PredictLedger.RowWhoseFigureDiffersFails``). ``PredictHand.AlphaCellRiseOfClkinv8FromTheHvtRow`` and ``PredictHand.SquareCellFallOfClkinv8FromTheNfetRow`` are the hand checks. The one ``[[fault]]`` entry, in ``signoff/alpha.toml``, runs ``tests/faults/hvt_checks.sh``, which counts a catch only where both hand checks and the ledger fail for the fault's reasons, as ``tests/faults/judge.sh`` decides.
   * - 8
     - ``reset`` returns the temperature to 27 C and ``alterparam`` without ``reset`` changes nothing, so curves at three temperatures come out equal.
     - high
     - Decks fix the temperature with ``.temp`` and loop with ``alter``. The parser checks every TEMP line and each point's applied supply and slew.
     - ``SpiceParse.ResetTempCaseFails`` and ``SpiceParse.AlterparamCaseFails`` on the two decks in ``tests/cases/spice``. With ngspice 45 here, ``reset`` drops only a temperature set inside the control block, so the reset deck sets it with ``option temp``. Every run checks that nfet_01v8 at W 0.65 um moves its Vth by more than 50 mV between -40 and 125 C at tt (``DeviceChecks.VthSpreadJustPastItsLimitInBothOrders`` for the limit). In the two-core CI run of commit e0d9b08 it went from 0.8162 V to 0.6983 V, 117.9 mV apart.
   * - 9
     - The ZTC and the Lab 1 saturation figures are defined at 0.9 V, which the plan did not sweep.
     - medium
     - A 0.9 V curve for the Lab 1 devices, and "no crossing" as a result.
     - Every device gets the 0.9 V curve, so that the cells' geometries have a ZTC too. In the two-core CI run of commit e0d9b08 the 5/0.5 NMOS at tt crossed at 0.9363 V and 24.72 uA/um, within the pass mark, and pfet_01v8_hvt at W 1 um did not cross at tt. ``DeviceCrossing.KnownCrossingAndNone`` covers both results on synthetic curves.
   * - 10
     - Magic writes ``.ext`` files into the kit's layout folder.
     - medium
     - ``tcl/extract.tcl`` copies each layout into ``build/extracted/netlists/`` and Magic extracts it there.
     - ``.ci/run`` fails when any file under ``$PDK_ROOT`` is newer than the stamp it writes first. In the two-core CI run of commit 9c2d69a both cells were extracted, compared with the kit's schematics by netgen and characterised at the three CI conditions, and the stamp check passed. ff_1v95_n40c is left out of the written extracted libraries with its kit median of 14.94%, and stands as ``extracted:liberty:ff_1v95_n40c/present`` (row 19).
   * - 11
     - Refining every table at every condition takes 30 to 62 minutes of CI on two cores.
     - high
     - Refinement runs at the anchor only, the refined index is frozen, and other conditions re-check two intervals.
     - ``.ci/run`` prints each step's time. See also row 15.
   * - 12
     - At ngspice's default step 88 of 196 clkinv_8 values missed a 100 times finer run.
     - medium
     - The transient options live in ``decks/arc_table.sp`` and one entry per timing group is compared with a finer run.
     - The step is a fortieth of the output transition, measured by a coarse transient of the same edge. ``orvts run`` compares the four tables of every timing group at the kit's fourth slew and load with a run at a hundredth of that step, within 1% or 0.5 ps, and fails on a miss. Signoff's arcs check then re-simulates every library.
   * - 13
     - The full study takes 4 to 9 hours on two cores as first planned.
     - medium
     - The frozen index and slices by process corner.
     - ``orvts:study``
   * - 14
     - A multi-stage arc predicted by scaling each stage's share of the anchor delay misses by far more than the allowance. For mux2i_2 S to Y at 1.5 ns and 0.5 fF (A0 low, A1 high, S rising), the select inverter's share is 40.7 ps at tt_1v80_27c and 169 ps at ss_1v62_125c. The nfet_01v8 on-current at W 0.65 um falls by a factor of 1.71 between the two, so scaling gives 69.4 ps, 100 ps short on an arc of 186 ps. No sign change was seen at this point.
     - high
     - Each stage is predicted by the slew-and-load model from its own anchor input and output slews, and the stage delays are summed.
     - The ledger rows ``orvts:<method>:<condition>:mux2i_2/Y_S_pos`` and ``Y_S_neg``, one for each method and condition, with the reason ``not predicted``. The rule is part of the description of the methods in ``doc/orvts.rst``.
   * - 15
     - The CI budget held only the final indexes. Refinement at the anchor and the extracted cells were left out of it, and moving fa_1 and mux2i_2 to another configuration saves no CI time.
     - medium
     - The refined index of each cell is a generated file under ``index/``, made by ``orvts refine`` outside CI. CI simulates the frozen index at every condition, the anchor included, together with the centres of the two intervals with the largest anchor miss.
     - For the six cells, ``orvts refine config/ci.toml -j 2`` with an empty cache, on the eight-core machine while other runs shared it, took 886 s for 9,347 points (1,740 s of ngspice) and wrote the committed files of ``index/`` unchanged. In the two-core CI run of commit c5f5a51 the frozen tables of the six cells at three conditions took 14,040 points and 1,832 s of ngspice (``reports/direct_ci.md``), and the whole study step 1,130 s (``reports/README.md``). The extracted cells, built since, have a step of their own in ``.ci/run`` whose time ``reports/README.md`` gives.
   * - 16
     - With the residual scaled by the load-term ratio, a prediction cannot follow a stage whose delay changes sign, such as the mux2i_2 select stage at 1.5 ns, which is +41 ps at the anchor and -65.5 ps at ff_1v95_n40c. The slow-ramp delay is set by the stage's switching threshold, which depends on both flavours.
     - high
     - The table model carries the threshold term (Vm/V - 1/2) times the full ramp time, with Vm solved from both flavours' currents at the condition and its coefficient fixed at one, and a crossover term in the current at Vm.
     - Methods (a) and (b) carry both terms (``PredictModel.*``, ``PredictStage.*``), and ``predictions.md`` prints clkinv_8 ``cell_fall`` at 1.5 ns and 0.5 fF term by term at ss_1v62_125c and ff_1v95_n40c. Fitted over a whole table, the model misses that entry by tens of picoseconds (``reports/predictions_ci.md``). The mux2i_2 select stage is not predicted yet and stands in the ledger rows of its arcs.
   * - 17
     - An operating point, a coarse and a fine transient per input edge cost 4 to 8 times the one-pulse scheme of the budgets. A few-picosecond output under a 2.5 ns ramp forces a step near 0.1 ps, and six cells would take about 45 min of CI tables on two cores.
     - high
     - The fine step is bounded by the window as well, the coarse transient is kept only where the anchor and the current ratio cannot size the window, decks are split into jobs of a fixed point count, and the budgets are recomputed from measured per-point costs.
     - The measured transient's step is bounded by a thousandth of its length, conditions other than the anchor are sized from the anchor and the device on-currents with the coarse transient as the fallback, and decks are split into jobs of at most 120 transient pairs. ``reports/direct_ci.md`` gives the ngspice seconds per point of each cell and condition in the two-core CI run that made it, and ``reports/README.md`` the step times.
   * - 18
     - A method at -3% at both ends of an interval is admitted, but where bilinear interpolation misses the direct midpoint by -2.3% the library is -5.3% between them, and sign-off fails the arc.
     - high
     - Grid entries are admitted within half the allowed error, and simulated midpoints within the whole of it.
     - ``PredictAdmission.GridEntryAtHalfItsAllowanceIsAdmittedAndATenthOfAPicosecondPastIsNot`` and ``PredictAdmission.MidpointAtItsWholeAllowanceIsAdmittedAndATenthOfAPicosecondPastIsNot``. A midpoint is judged at the bilinear value of the method's table. ``signoff run`` of ``signoff/alpha.toml`` and ``signoff/square.toml`` runs in CI; no arc is admitted yet, so its arcs check has nothing to judge.
   * - 19
     - The extracted a21oi_1 and xnor2_1 reach a kit median of 14.94% at ff_1v95_n40c against the 10% bound. A wider bound of at most 20% with ``unlike_kit`` was proposed.
     - high
     - The bound is not widened. A corner whose extracted library misses it is left out of the written libraries and stands by name with its measured median, its worst cell and the ff over tt ratio figure. Its tables are still made and reported.
     - ``signoff run signoff/extracted.toml`` runs in CI with ff_1v95_n40c left out, and ``orvts run config/extracted.toml`` fails where the row's figures differ from the run's. In the two-core CI run of commit c5f5a51 the kit median was 2.88% at tt_1v80_27c and 14.94% at ff_1v95_n40c (a21oi_1 21.10%). ``scripts/ff_tt_ratio.py`` gave a median excess of the project's ff over tt ratio over the kit's of 11.9% over 12,117 entries on the kit's netlists of the six cells and 11.7% over 3,372 entries on the extracted netlists (``reports/ff_tt_ratio.md``).
   * - 26
     - With the steps still to come, CI on two cores outgrows its limit, and the fault check of ``signoff/alpha.toml`` builds orvts twice, a clean and a planted copy, 342 to 472 s of the run.
     - high
     - The clean copy takes the tests step's binaries where its sources have the digest that the tests step recorded, so each fault costs one build. The budget carries each coming step.
     - ``scripts/setup.sh`` writes ``build/main/sources.sha256`` from ``scripts/sources_digest.sh`` after a full build, and ``tests/faults/build.sh`` copies those binaries where the copy's digest equals it. ``FaultBuild.EveryCase`` runs ``tests/faults/build.sh`` against a recording ``cmake``: the clean copy calls none, and a changed source, a missing binary, a missing digest and a ``build/fault`` of another tree each build afresh. ``signoff/alpha.toml`` took 429 s in the two-core CI run of commit 1f1a2eb, with a clean build, and 238 s in that of commit c5f5a51, without it (``reports/README.md``).
   * - 27
     - The extracted ff_1v95_n40c corner misses the kit median and leaves CI green, which was read as an accuracy gate standing on the list, and the corner still got a Liberty file with nothing in it marking it.
     - high
     - No change to the rule. A corner over the bound gets no Liberty file, its ``lib`` is not named, and it stands by name with its measured median. Its tables stay in ``kit_reference.<condition>.csv`` and ``report.md``. The run fails where the row's figures differ from its own and where a listed corner comes within the bound.
     - ``StudyLeftOut.LibraryOverTheBoundIsNotWrittenAndItsOldFileGoes`` (10.00% against a 10% bound writes its library, 10.005% writes none and removes the one of a run before) and ``KitReference.LeftOutConditionNeedsItsRowWithTheRunsFigures`` (a listed corner just within the bound and one at it fail). ``orvts run config/extracted.toml`` in CI writes no ``ff_1v95_n40c.lib``.
   * - 28
     - netgen reports an extra port as "match uniquely with port errors" and still ends "Circuits match uniquely.", swapped inputs and a renamed output fail only in the ``**Mismatch**`` pin rows, and a changed length ends unique before "Property errors were found".
     - medium
     - A cell is accepted only where a line reads "Netlists match uniquely." and no other line begins with "Netlists", no pin row is marked ``**Mismatch**``, every final result reads "Circuits match uniquely." and no line begins with "Property errors".
     - netgen's reports of the four altered a21oi_1 netlists are kept in ``tests/fixtures/lvs/``. ``ExtractionLvs.StoredReportsOfAlteredNetlistsAreRefusedNamingEachFailedRule`` refuses each, ``ExtractionLvs.EachRuleBrokenAloneRefusesTheReport`` breaks one rule at a time, and ``Extraction.SchematicComparisonRefusesPortPinAndLengthErrors`` runs netgen on the four netlists. Before the change the extra port was accepted.
