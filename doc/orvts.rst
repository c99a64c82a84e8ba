orvts reference manual
======================

Design
------

orvts characterises sky130_fd_sc_hd cells with ngspice 45 and writes NLDM Liberty at each condition of a study. The direct characterisation described here is the reference that the prediction methods of later releases are measured against. A study file names the kit, the cells, the conditions and the anchor. ``orvts run`` reads the kit, renders one deck per cell, condition and timing group from the templates in ``decks/``, runs them through a job pool with a result cache, and writes one Liberty file per condition with a short report.

Conditions are named ``<process>_<volts>v<hundredths>_<temp>c``, with ``n`` before a negative temperature, as in ``tt_1v80_27c``, ``ss_1v62_125c`` and ``ff_1v95_n40c``. The anchor is ``tt_1v80_27c``.

Inputs from the kit
-------------------

.. list-table::
   :header-rows: 1

   * - input
     - file below ``$PDK_ROOT/sky130A``
     - what is taken
   * - device models
     - ``libs.tech/combined/sky130.lib.spice``
     - the ``.param`` and ``.include`` lines of section tt, ss or ff, with absolute paths, and the SHA-256 of every file they reach
   * - cell netlists
     - ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - each cell's ``.subckt`` with its devices, flavours, W and L, and its channel-connected stages
   * - Liberty header and grids
     - ``libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``
     - units, thresholds, ``slew_derate_from_library``, pin directions and functions, and the index of every timing group

Decks include the section's files directly and carry the cell's ``.subckt`` inline. A missing section, a kit name that is not installed, an include that cannot be read, a netlist line of an unknown form and a Liberty attribute that does not parse all stop the run with the file and line. The six cells use nfet_01v8 and pfet_01v8_hvt only, which ``orvts kit`` reports and a unit test holds.

Job pool and cache
------------------

A job is one rendered deck. Its key is the SHA-256 of the deck text, the digests of the model files it reaches and the ngspice version line, so two copies of the project share their cache. A job whose key is in ``build/cache/`` is read back and parsed again instead of being run. Each worker has its own folder under ``build/run/`` with a ``.spiceinit`` that sets one thread, ``ngbehavior=hsa`` and ``ng_nomodcheck``. The pool runs two workers unless ``-j`` says otherwise.

ngspice's standard output and standard error are captured apart and joined whole. The parser accepts ngspice's known chatter, measurement printouts named ``m_*``, ``point = k`` markers and ``name = value`` data, and nothing else. A job fails on an error or warning line, an unknown line, a TEMP line that differs from the deck's temperature, a missing or repeated point, or a point whose applied supply differs from the plan by more than 1e-4 of it or whose applied slew differs by more than 1%. A failed deck is kept with its log and the reason under ``build/failed/<key>/``, it is not cached, and the step stops with the job's name. No value is ever put in place of a failed run.

Deck templates
--------------

Placeholders are written ``@name@``. Rendering fails on a placeholder with no value and on a value with no placeholder. Every deck fixes its temperature with ``.temp`` and loops with ``alter`` only.

.. list-table::
   :header-rows: 1

   * - template
     - one deck per
     - points
   * - ``arc_table.sp`` with ``arc_point.sp``
     - cell, condition and timing group
     - every side state of the group at every slew and load asked for
   * - ``leakage.sp`` with ``leakage_point.sp``
     - cell, condition and gmin
     - every input state, as an operating point
   * - ``pin_cap.sp`` with ``pin_cap_point.sp``
     - cell and condition
     - each input pin, rising and falling
   * - ``pin_cap_ac.sp`` with ``pin_cap_ac_point.sp``
     - cell and input pin, at the anchor
     - 361 bias points of a DC sweep from 0 to VDD

Timing groups and side states
-----------------------------

Each output's function is read from the shipped Liberty. An input has a timing group for each sense in which some state of the other inputs makes the output follow it, and those states are the group's side states. A derived group that the kit does not have, or a kit group that the function does not give, stops the run. The anchor's leakage run doubles as the truth table: each output must settle within 10% of a rail at every input state and agree with its function. A table entry is the largest value over the group's side states.

Transients
----------

The input is a straight ramp whose full swing lasts the table slew times ``slew_derate_from_library`` over the 20 to 80% span. Each input edge is a transient of its own that starts from the operating point at the edge's initial level, so that no internal node of a stack carries charge left over from the other edge. Delays run between 50% crossings and transitions between 20% and 80%, as the kit's header gives them.

Each edge is simulated twice in the same deck. A coarse transient over a window of 4 ns plus four ramps plus 80 ns per pF of load finds the output edge. The second transient lasts until the output has had its delay and four transition times to settle, with a step of a fortieth of the output transition that the coarse run measured. A point whose output does not cross inside the coarse window fails its deck, and the deck is run again with the window doubled, at most three times. The integration is gear with ``reltol`` 1e-3. Each point ends with ``destroy all``, because ngspice slows down as the plots of finished analyses accumulate. The Y_B1_neg deck of a21oi_1 at tt_1v80_27c, 708 points, took 210 s in one ``ngspice -b`` run with the plots kept and 33 s with them dropped, both while a CI run used two of the eight cores.

Index refinement
----------------

``orvts refine`` starts each timing group at the kit's 7 by 7 index at the anchor and simulates the centre of every cell of the grid. A centre that bilinear interpolation misses by more than half the arc bound, 2.5% of the value or 1 ps whichever is larger, adds its slew to ``index_1`` and its load to ``index_2``. The test is repeated on the new index for at most three passes. The result is written to ``index/<cell>.toml`` as a generated file, with the centres of the two intervals of largest anchor miss as the group's checks.

``orvts run`` reads the frozen index and simulates it at every condition, the anchor included, together with the two check centres. A check centre that misses by more than half the bound at a condition adds its slew and load to that condition's index, and the new points are simulated. The full refinement is run outside CI, and its files are committed.

Pin capacitance and leakage
---------------------------

Pin capacitance is the charge drawn from the input's source over a full swing and its settling, divided by the supply, with the other inputs at the first side state of the pin's first group and the output at the group's smallest load. The Liberty ``capacitance`` is the mean of the rising and falling values. Leakage is the power drawn from every source at an operating point with ``gmin`` 1e-15, for each input state. ``cell_leakage_power`` is the mean over the states.

Liberty output
--------------

``<output>/liberty/direct/<condition>.lib`` carries the kit's units and thresholds, ``nom_voltage``, ``nom_temperature``, ``operating_conditions`` and ``voltage_map`` at the condition, and the kit's cell, pin and pg_pin names and areas. Each timing group is written with its own ``index_1`` and ``index_2``. The library holds no internal power yet. The NLDM table class interpolates bilinearly inside its grid and refuses a point outside it.

Second simulations
------------------

``orvts run`` compares the following figures at the anchor with a second simulation and fails when one differs by more than its tolerance. The comparisons are printed in the report.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - tolerance
   * - the four tables of every timing group at the kit's fourth slew and fourth load
     - the same point with a step 100 times finer
     - 1% or 0.5 ps, whichever is larger
   * - rising and falling pin capacitance of every input
     - small-signal capacitance at 1 MHz over a DC sweep of the pin, integrated over the swing
     - 10%
   * - leakage of every input state
     - an operating point at ``gmin`` 1e-17
     - 10%

Study file
----------

The study file is TOML with one ``[study]`` table. An unknown key fails.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``name``
     - the study's name in reports
   * - ``kit``
     - the kit folder under ``$PDK_ROOT``, ``sky130A``
   * - ``anchor``
     - the only condition whose tables a prediction may use, and where refinement and second simulations run
   * - ``cells``
     - full kit cell names
   * - ``conditions``
     - the conditions characterised, the anchor among them
   * - ``index``
     - the folder of the frozen indexes
   * - ``output``
     - the folder for Liberty and the report

Prediction methods
------------------

The prediction methods are not built yet. When they are, a multi-stage arc (fa_1, xnor2_1 and the select path of mux2i_2) is predicted stage by stage. The anchor run records each stage's input and output slew, the slew-and-load model with its scaled residual is applied to each stage at the new condition, and the stage delays are summed. Scaling a stage's share of the anchor delay by a current ratio is not used, because it cannot follow a share that changes with the input slew or changes sign.

Results of the CI sample
------------------------

The committed report ``reports/direct_ci.md`` and the Liberty sample ``reports/liberty/direct_tt_1v80_27c.lib`` come from one run of ``orvts run config/ci.toml``. The figures of sign-off, such as the kit medians, are those that ``signoff run signoff/direct.toml`` prints for that run.
