orvts reference manual
======================

Design
------

orvts characterises sky130_fd_sc_hd cells with ngspice 45 and writes NLDM Liberty at each condition of a study. The direct characterisation is the reference that the prediction methods are measured against, and the device parameters extracted beside it are what those methods are built from. A study file names the kit, the cells, the conditions and the anchor. ``orvts run`` reads the kit, extracts the device parameters, renders one deck per cell, condition and timing group from the templates in ``decks/``, runs them through a job pool with a result cache, and writes one Liberty file per condition with short reports. It then predicts the tables of every other condition from the anchor and the device parameters, and writes each method's admitted arcs to a Liberty file of their own.

Every error ends the command with one line on standard error that starts with ``orvts:``, and with exit status 1. Where several jobs or checks fail together, that line names each of them, separated by semicolons.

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
   * - the kit's tables
     - ``libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<process>_<temp>C_<volts>v<hundredths>.lib``
     - the delay and slew tables of each condition that the kit ships, compared with the run's in ``kit_reference.<condition>.csv``
   * - layouts
     - ``libs.ref/sky130_fd_sc_hd/mag/<cell>.mag``
     - each cell's layout, for a study with extracted netlists
   * - Magic and netgen set-up
     - ``libs.tech/magic/sky130A.magicrc``, ``libs.tech/netgen/sky130A_setup.tcl``
     - the extraction rules and the device classes of the comparison with the schematic

Decks include the section's files directly and carry the cell's ``.subckt`` inline. A missing section, a kit name that is not installed, an include that cannot be read, a netlist line of an unknown form and a Liberty attribute that does not parse all stop the run with the file and line. The six cells use nfet_01v8 and pfet_01v8_hvt only, which ``orvts kit`` reports and a unit test holds.

Job pool and cache
------------------

A job is one rendered deck. Its key is the SHA-256 of the deck text, the digests of the model files it reaches and the ngspice version line. The deck text holds the absolute paths of the kit's model files, so a kit installed elsewhere gives other keys, while the project's own path is in no deck and two copies of the project share their cache. A job whose key is in ``build/cache/`` is read back and parsed again instead of being run. An entry that the parser rejects, such as an empty or cut-off log, is removed from the cache, named on standard error and simulated again. Each worker has its own folder under ``build/run/`` with a ``.spiceinit`` that sets one thread, ``ngbehavior=hsa`` and ``ng_nomodcheck``. The pool runs two workers unless ``-j`` says otherwise.

A deck may also write tables with ``wrdata`` under ``wr_singlescale`` and ``wr_vecnames``. The job's plan names each such file with its column names and its sweep, and the file is held to them: a header that differs, a row with a missing or garbled number, a sweep value off its step, a row count other than the plan's and a last line without a newline all fail the job. The files are cached beside the log, which is written last, so that an entry with a log is complete. An entry whose file is missing is simulated again.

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
     - every side state of the group at every slew and load asked for, each edge found by a coarse transient
   * - ``leakage.sp`` with ``leakage_point.sp``
     - cell and condition
     - every input state, as an operating point
   * - ``leakage.sp`` with ``leakage_currents_point.sp``
     - cell, at the anchor
     - every input state, as an operating point
   * - ``arc_table.sp`` with ``arc_point_sized.sp``
     - cell, condition and timing group
     - as above, each point sized from its window in the frozen index at the anchor and from the anchor's values elsewhere
   * - ``pin_cap.sp`` with ``pin_cap_point.sp``
     - cell and condition
     - each input pin, rising and falling
   * - ``input_power.sp`` with ``input_power_point.sp``
     - cell and condition
     - each input pin that can switch with the outputs still, rising and falling at each slew of its kit index
   * - ``pin_cap_ac.sp`` with ``pin_cap_ac_point.sp``
     - cell and input pin, at the anchor
     - 361 bias points of a DC sweep from 0 to VDD
   * - ``input_edges.sp``
     - a21oi_1 A2, at the anchor
     - one transient in which the pin rises and then falls
   * - ``output_cap_ac.sp``
     - extracted cell and netlist, at the anchor
     - small-signal capacitance at 1 MHz of the output held at half the supply
   * - ``device_iv.sp`` with ``device_iv_point.sp``
     - process corner and temperature
     - \|VDS\| = 50 mV, each grid supply and 0.9 V, each a gate sweep of every device
   * - ``device_playback.sp``
     - condition of the grid
     - one sweep of ten gate voltages for every fitted model beside its transistor

Device extraction
-----------------

``orvts run`` starts with the device step, and ``orvts devices`` runs it alone. The step covers the five 1.8 V flavours, nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt, at three sets of geometries.

.. list-table::
   :header-rows: 1

   * - set
     - geometries
   * - cells
     - every W and L that the study's cells use, read from their netlists in the kit, for every flavour of the same polarity
   * - Lab 1
     - W 5 um at L 0.15, 0.5 and 2 um for the NMOS flavours, and 5/0.5 for the PMOS flavours
   * - device reference
     - W 7 um at L 0.15 and 8 um for nfet_01v8 and pfet_01v8, the geometries of its tables
   * - check
     - nfet_01v8 0.65/0.15, whose Vth the step checks, also in a study whose cells do not use it

Before a deck is written, each geometry is checked against the bins of its model card, read from the section's model files. The installed pfet_01v8_lvt has no bin below L 0.35 um, so that flavour takes the cells' widths at L 0.35 um, and the report says so. Any other geometry without a bin stops the step. A study with extracted netlists takes its geometries from the kit's netlists as well, since the comparison with the schematic holds the extracted flavours, W and L to them.

Before anything is simulated, and after the frozen indexes are read, ``orvts run`` checks that every device through which a single-stage group drives its output has its rows. For each cell, single-stage group and side state, the switching devices of the pull-up and the pull-down, taken from the study's own netlists as the predictions take them, must be among the planned devices once their lengths are mapped to the bins as above. A miss stops the run with one line that names the cell at its line of the study file, the group, the flavour and the geometry. ``orvts kit`` prints the number of planned devices and fails in the same way.

The step runs a deck for every process corner and temperature of the study grid, nine in all, whatever conditions the study names, because the temperature model needs every temperature of a corner. A condition off the grid adds its supply to each deck and a deck at its temperature for each corner, as the section on conditions describes. Each device has its own drain source, all gates hang on one source, and one sweep of it from 0 to 1.95 V in 1 mV steps serves every device. The points of a deck set the drain biases with ``alter`` to \|VDS\| = 50 mV, to each grid supply and to 0.9 V, the Lab 1 bias of VDD/2. A PMOS device is driven upside down, with source and bulk at ground, its gate at the negative of the sweep through an E source and its drain at -VDS. Each point prints every device's applied \|VDS\| as ``vds_<k>``, and the reader holds each to the plan within 1e-4 of it.

Each figure below is taken per device, corner and temperature, and per supply where it is read from a saturation curve.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - Vth
     - on the 50 mV curve, the tangent at greatest gm extended to zero current. gm at a point is the least-squares slope over the 21 points centred there, 1 mV apart. A greatest gm at the last point that has a whole window fails, since gm may still be rising there.
   * - subthreshold slope
     - the least dVGS/dlog10(ID) over the points at or below Vth on the curve at the supply (0.9 V for the Lab 1 figures), each taken over 21 points. A current that is not positive there fails.
   * - square law
     - a least-squares line of sqrt(ID) against VGS from Vth + 0.1 V to Vth + 0.4 V. K is the slope squared and Vth_sq the intercept. uCox is 2 K L / W.
   * - alpha power
     - ID = K (VGS - Vth)^alpha fitted to ln ID against ln(VGS - Vth) from Vth + 0.2 V to the supply, with Vth from the 50 mV curve. It is missing where the supply leaves fewer than five points in that window.
   * - temperature model
     - per device and corner over -40, 27 and 125 C: Vth(T) = Vth(27 C) + kT (T - 27 C), and per supply K(T) = K(27 C) (T / 300.15 K)^-m and alpha linear in T. The square law's K and Vth_sq take the same forms. The alpha-power model of a supply is missing where the alpha-power fit at any of the three temperatures is.
   * - ZTC
     - the gate voltage where the -40 C and 125 C curves at \|VDS\| = 0.9 V cross, with ID/W there, or "none" with the hot over cold current at 1.95 V. Curves that cross more than once, or where the hot current rises above the cold one, fail.
   * - corner ratio
     - the current at ss or ff, 27 C and 0.9 V, at the gate voltage that carries 50 uA at tt, over 50 uA. A device whose tt curve does not reach 50 uA by 1.95 V has none.
   * - dVth
     - Vth at ss or ff less Vth at tt, at 27 C

Every fit is a least-squares solve with Eigen and reports its residual as the rms relative current error over its window. A window with fewer than five points fails, and the temperature fits need the three grid temperatures. A model asked for a current below Vth + 0.1 V, with its own Vth, refuses with "outside the model's range".

Only the alpha-power window ends at the supply. At a supply below about 1.4 V it holds too few points for the slower devices at ss or at -40 C, such as pfet_01v8_hvt, and the fit is then recorded as missing rather than stopping the step. Its reason names the device, the point as a condition name, the supply and the fit's own message, for example ``pfet_01v8_hvt 5/0.5 at ss_1v00_n40c (1.00 V): alpha power: the fit window from Vth + 0.2 V = 1.408 V to the supply holds 0 points, fewer than 5``. A missing alpha-power model carries the reason of the first missing fit in the order -40, 27 and 125 C. The windows of Vth, the subthreshold slope and the square law do not depend on the supply, so any failure of theirs, like any other failure of the alpha-power fit, still stops the step.

The step checks the following. When a check does not hold, the run stops after the device step, writes none of its files and names the row of each failed check.

.. list-table::
   :header-rows: 1

   * - check
     - limit
   * - nfet_01v8 at W 0.65 um, Vth at tt between -40 C and 125 C
     - more than 50 mV apart
   * - greatest tempco of \|Vth\| over each flavour's geometries and corners
     - negative
   * - corner ratio and dVth of every device
     - ratio below 1 at ss and above 1 at ff, dVth positive at ss and negative at ff
   * - worst alpha-power playback error at the supply over the grid
     - within 10% either way

A device without a corner ratio, pfet_01v8 7/8 in the CI run, is held to the sense of its dVth alone, and the check's row names it. The corner check fails when no device has a ratio.

The ZTC of the 5/0.5 NMOS at tt is a pass mark when it lies within 5 mV and 0.5 uA/um of the Lab 1 figures, 0.934 V and 24.7 uA/um, and is reported as compared only otherwise. It does not fail the run.

Each model is played back in ``device_playback.sp`` at every condition of the grid, with the parameters that its temperature model gives there. A B source carries the model's current at the gate voltage of a transistor of the same flavour and geometry at the same drain bias, and ten gate voltages run evenly from the model's Vth + 0.1 V to the supply. A model whose range starts above the supply is not played back and is counted in the report.

The playback check bounds the alpha-power model's error at the supply, because the fit's window ends there and the on-current there sets the load-dominated delays of a prediction. A model that misses the on-current by that bound misses such a delay by twice the 5% that an arc is allowed. The check fails when no alpha-power model is played back or an error at the supply is not a number. A missing model is not played back. The check's row gives how many models were played back and how many were left out, those whose range starts above the supply and those missing, and the playback section counts them too. The square law is fitted near threshold only, from Vth + 0.1 to Vth + 0.4 V, so its error at the supply, up to +114% in the CI run, is reported and not bounded.

.. list-table::
   :header-rows: 1

   * - file in the output folder
     - contents
   * - ``devices.csv``
     - one row per corner, supply, temperature and device: Vth, subthreshold slope, both fits with their residuals, and the temperature model of that device, corner and supply. A missing fit or model leaves its fields empty, and the last column, ``reason``, gives the reason of the row's own fit where that is missing and of the model otherwise. It is empty where nothing is missing, and it may hold commas.
   * - ``playback.csv``
     - one row per condition, device and model: where its range starts, its worst error with the gate voltage and both currents there, and its error at the supply. The last column, ``missing``, gives the reason of a model that is missing and so was not played back.
   * - ``devices.md``
     - the checks, the parameters of the cells' devices at the study's conditions, the ZTC and corner ratios, the run's figures beside those of Lab 1 (Table 18.2) and of the device reference, the playback errors, and a table of the missing fits with device, condition, supply, fit and reason, or "none"

Timing groups and side states
-----------------------------

Each output's function is read from the shipped Liberty. An input has a timing group for each sense in which some state of the other inputs makes the output follow it, and those states are the group's side states. A derived group that the kit does not have, or a kit group that the function does not give, stops the run. The leakage run of every condition doubles as the truth table: each output must settle within 10% of a rail at every input state and agree with its function. A table entry is the largest value over the group's side states. The six cells have 24 timing groups with 37 side states, and fa_1 has two outputs, COUT and SUM.

Transients
----------

The input is a straight ramp whose full swing lasts the table slew times ``slew_derate_from_library`` over the 20 to 80% span. Each input edge is a transient of its own that starts from the operating point at the edge's initial level, so that no internal node of a stack carries charge left over from the other edge. Delays run between 50% crossings and transitions between 20% and 80%, as the kit's header gives them.

A point whose window is not known has each edge simulated twice in the same deck. A coarse transient over a window of 4 ns plus four ramps plus 80 ns per pF of load finds the output edge. The measured transient lasts until the output has had its delay and four transition times to settle. Its largest step is a fortieth of the output transition that the coarse run measured, or a thousandth of its length where that is longer, because a fast output under a slow ramp would otherwise force a step near 0.1 ps over the whole ramp. ``orvts refine``, the points that a check centre adds and the second simulation with the finer step run this way.

``orvts run`` sizes every point of the frozen index instead and runs only the measured transient of each edge. At the anchor each point takes its window from the frozen index, the same for every side state, as the section on index refinement describes. The anchor's tables are simulated first, and at the other conditions each point of each side state is sized from the anchor's values at the same point and state. The on-current of the flavour that drives the edge, nfet_01v8 for a falling output and pfet_01v8_hvt for a rising one at the cells' geometries, is taken from the device curves at the anchor and at the condition, and their ratio scales the anchor's transition for the step. The window is the ramp plus 1.5 times the anchor's delay and four transitions, scaled by the ratio where it is above one. A faster condition keeps the anchor's window, because a slow ramp's delay follows the switching threshold rather than the current. Where the output has not passed its far slew threshold, or its delay and four transitions end after the window, the point prints ``window_short = 1`` and the job is run again with the coarse transient.

A deck's points are split into jobs of at most 120 transient pairs (points times side states), so that a long timing group does not leave the other workers idle at the end of a step. Where the output has not passed its far slew threshold by the end of the coarse window, the point measures nothing and prints ``window_short = 1``. A log that is clean but for such points fails its job as a short window, and only such a job is run again with the window doubled, at most three times after the first coarse run. Any other failure, an ngspice error or a TEMP line that differs included, stops the step at once with its own reason. The integration is gear with ``reltol`` 1e-3. Each point ends with ``destroy all``, because ngspice slows down as the plots of finished analyses accumulate. The Y_B1_neg deck of a21oi_1 at tt_1v80_27c, 708 points, took 210 s in one ``ngspice -b`` run with the plots kept and 33 s with them dropped, both while a CI run used two of the eight cores.

Index refinement
----------------

``orvts refine`` starts each timing group at the kit's 7 by 7 index at the anchor and simulates the centre of every cell of the grid. A centre that bilinear interpolation misses by more than half the arc bound, 2.5% of the value or 1 ps whichever is larger, adds its slew to ``index_1`` and its load to ``index_2``. The test is repeated on the new index for at most three passes. The result is written to ``index/<cell>.toml`` as a generated file, with the centres of the two intervals of largest anchor miss as the group's checks.

``orvts refine`` rewrites the committed files under ``index/``. Before anything is simulated, ``orvts run`` reads the frozen index of every cell of the study and stops, naming each index at fault, where one is missing, cannot be read or has no group for one of the cell's timing groups. ``orvts kit`` prints each cell's index file, or what is wrong with it, and does not fail on it. ``orvts run`` simulates the frozen index at every condition, the anchor included, together with the two check centres. A check centre that misses by more than half the bound at a condition adds its slew and load to that condition's index, and the new points are simulated. One that misses at the anchor adds its slew and load to the index of every condition, so that each condition simulates the whole of the anchor's index. The full refinement is run outside CI, and its files are committed.

Each ``[[group]]`` of a frozen index holds the keys below.

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - ``id``
     - the timing group, as ``Y_A1_neg``
   * - ``index_1``
     - the input slews in ns, increasing
   * - ``index_2``
     - the output loads in pF, increasing
   * - ``checks``
     - the two check centres, each ``[slew, load]``
   * - ``check_ratios``
     - the anchor's miss at each check centre, in half bounds
   * - ``windows``
     - one entry per point, each ``[stop, step, stop, step]`` in ns for the first and the second input edge

The points of ``windows`` are in the order in which the study simulates them, every load of ``index_2`` at the first slew of ``index_1``, then at the second, and the check centres last. Each side state of a point is sized from its own coarse run at the anchor as the other conditions are sized, at an on-current ratio of 1 and with 1.1 times the delay and four transitions in place of 1.5, because the window comes from a run at the same condition. The entry takes the longest stop and the shortest step of each edge over the group's side states. Stops are rounded up and steps down to four significant figures. ``orvts refine`` simulates the points that its last pass added before it writes the windows. A group whose windows are missing, not one per point, not four positive numbers or with a step not shorter than its stop stops ``orvts run`` with the file and the group.

``orvts refine CONFIG --windows`` keeps every ``index_1``, ``index_2``, ``checks`` and ``check_ratios`` of the committed files and makes only their windows again, from a coarse run of the frozen points at the anchor. It splits the points into jobs as ``orvts run`` does, so that a repeated run finds every job in the cache, and it prints how many of its jobs were cached.

Internal power
--------------

The internal energy of an output edge is the energy drawn from the supply between the start of the input edge and the end of the measured transient, less the static supply current at the transient's operating point over the same time and, where the output rises, less the load's C V^2. It is measured in the transients of the timing tables, from the integral of the supply current, and each entry is the largest over the group's side states. Each output pin has an ``internal_power`` group per related input with ``rise_power`` and ``fall_power`` on the timing group's own index, in pJ. An input with a timing group of each sense (xnor2_1 A and B, fa_1's SUM inputs and mux2i_2 S) has one group per sense, told apart by a ``when`` of its side states. A negative energy, as on the falling output of clkinv_8, where the supply takes back more charge over the edge than it gives, is written as it comes.

An input pin that can switch while every output stays still has an ``internal_power`` group of its own, on the slews of the kit's index of its first timing group. Its other inputs are held at the first state, in the order of the truth table, that leaves the outputs still, and each edge is one transient from the operating point at its initial level that lasts the ramp and 1 ns. The energy drawn from the supply less the static current over that time is ``rise_power`` for the rising input and ``fall_power`` for the falling one. A run in which an output moves by more than a tenth of the supply fails. Each input pin's ``max_transition`` is the last ``index_1`` value of the tables that it is related to.

The input pin's group carries no ``when``, so it stands for every state of the other inputs, but its energy is that of the one state it was measured in, and where the rising and falling energies nearly cancel, the state sets even the sign of their sum. In the two-core CI run of commit fa78cf0, ``signoff run signoff/direct.toml`` found -0.0091 fJ for rise plus fall of a21oi_1 A1 at ss_1v62_125c, 0.01 ns and 0.5 fF, measured with A2 low and B1 high, where the library holds 0.4053 fJ from A2 and B1 low. A probe that ran ``input_power.sp`` in signoff's state gave -0.0133 fJ. The other two, A2 at ss_1v62_125c with A1 low and B1 high (-0.0094 fJ by signoff, -0.0132 fJ by ``input_power.sp`` in that state, 0.0730 fJ written) and A2 at ff_1v95_n40c with A1 and B1 high (0.1752 fJ, 0.1541 fJ and -0.0002 fJ), differ by their state in the same way, and in the same state signoff's definition, the energy from the supplies less leakage over a 2.07 ns transient, and ours differ by 0.021 fJ at most.

Pin capacitance and leakage
---------------------------

Pin capacitance is the charge drawn from the input's source over a full swing and its settling, divided by the supply, with the other inputs at the first side state of the pin's first group and the output at the group's smallest load. The Liberty ``capacitance`` is the mean of the rising and falling values. Leakage is the power drawn from every source at an operating point with ``gmin`` 1e-15, for each input state, which the deck forms in one expression of the supply's current and those of the high inputs. ``cell_leakage_power`` is the mean over the states.

Liberty output
--------------

``<output>/liberty/direct/<condition>.lib`` is the library ``orvts_<netlists>_direct_<condition>``, where ``<netlists>`` is ``kit`` or ``extracted``, and a method's library is named the same way with the method in place of ``direct``, so that OpenSTA can read the libraries of several studies together. It carries the kit's units and thresholds, ``nom_voltage``, ``nom_temperature``, ``operating_conditions`` and ``voltage_map`` at the condition, and the kit's cell, pin and pg_pin names, footprints and areas. Its opening comments say which values were simulated at the condition and which were read from the kit. Each timing group is written with its own ``index_1`` and ``index_2``. The NLDM table class interpolates bilinearly inside its grid and refuses a point outside it.

Second simulations
------------------

``orvts run`` compares the following figures at the anchor with a second simulation and fails when one differs by more than its tolerance, unless the miss stands in ``signoff/pending`` as a row ``orvts:second:<study>:<cell>/<item>``, where the study is the ``name`` of the study file and the item is the timing group, the pin or ``leakage``. A study judges only its own rows, so a cell of two studies is listed apart in each. The reason of such a row starts with the run's figures of every missed comparison of the item, each written ``<figure>: <value> against <second> <unit> (<difference>%)`` to four significant figures and the difference to 0.1 percentage point, joined by ``;`` and closed by a period, and goes on in free text. A row whose figures differ from the run's or that gives none fails the run, and so do a miss with no row and a listed item that has no miss. The run prints the figures that it expects. The comparisons are printed in the report, a listed miss as "DIFFERS, listed".

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - tolerance
   * - the four tables of every timing group at the kit's fourth slew and fourth load
     - the same point with a step 100 times finer
     - 1% or 0.5 ps, whichever is larger
   * - the rise and fall internal energy of every timing group at the same point
     - the same run
     - 2% or 0.0005 pJ, whichever is larger
   * - rising and falling pin capacitance of every input
     - small-signal capacitance at 1 MHz over a DC sweep of the pin, integrated over the swing
     - 10%
   * - leakage of every input state
     - an operating point at ``gmin`` 1e-17 that prints the voltage and current of the supply and of each input source apart, with the power summed by orvts as -V I of every source
     - 10%
   * - rise and fall input energy of a21oi_1 A2 at the kit's fourth slew, 0.122474 ns
     - one transient in which A2 rises and then falls, each edge over its own window of the ramp and 2 ns, with the supply's power integrated in the deck less the power standing at the window's start
     - 2% or 0.0001 pJ, whichever is larger
   * - in a study with extracted netlists, the ``cell_fall`` that the extraction adds at the first entry of each cell's first single-stage group
     - the kit's netlist at that entry, and at the same slew with its load raised by the output capacitance that the extraction adds, which equals one capacitor added at the output. That capacitance is the difference of ``output_cap_ac.sp`` on the two netlists, which run first. Both added delays are taken from the kit netlist's delay at the entry
     - 25% of the kit netlist's added delay, both positive

The bound of 25% on the added delay is chosen so that, where an added delay agrees, its double and its half would not, as with any bound below a third.

The leakage check shares neither the power expression nor the ``gmin`` of the characterisation, so a wrong factor in the expression shows, and so does any share of the leakage that gmin carries.

The input energy is checked at one point, chosen so that a swap of the rise and fall figures shows. With A1 and B1 low, the rising and falling energies of A2 are of opposite sign, -0.003265 pJ and 0.003245 pJ, and a swap moves each by 65 times its tolerance. The rising edge of A2 drives every inner node of a21oi_1 to a rail, a_199_47 to ground through its NMOS and a_113_297 to VPWR through the A1 PMOS, so the falling edge in the same transient starts from the operating point of the table's own falling edge. At most other pins an inner node of a stack floats after the rising edge, and the falling energy that follows differs from the table's, by 73% at a21oi_1 B1 at the same slew. A study without a21oi_1 reports this check as not run.

Study file
----------

The study file is TOML with one ``[study]`` table. An unknown key fails, and every error in the file names its line. A kit that is not installed under ``$PDK_ROOT`` and a cell that the kit's Liberty does not hold are found when the kit is read, and are named at their line too. The project root is the nearest folder above the study file that holds ``decks/`` and ``index/``. The ``index`` and ``output`` folders are taken relative to it, whatever the working folder, and must lie below it. ``config/ci.toml`` is the CI sample and ``config/study.toml`` the full grid of 27 conditions for the same six cells. ``config/low_supply.toml`` holds clkinv_8 at the anchor and at tt_1v42_27c, where the thresholds of its two devices add up to more than the supply, and CI runs it with its own ledger rows.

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
     - the folder for Liberty and the reports
   * - ``netlists``
     - ``kit``, the default, for the kit's SPICE netlists, or ``extracted`` for Magic's extraction of the kit's layouts
   * - ``methods``
     - the prediction methods run, ``alpha`` and ``square`` by default. An empty list characterises the cells directly and predicts nothing

Conditions
----------

A condition is named ``<process>_<volts>v<hundredths>_<temp>c``, with ``n`` before a negative temperature, such as ``tt_1v80_27c``, the anchor, or ``ff_1v95_n40c``. The process is tt, ss or ff, and the kit's other model corners (sf, fs, ll, hh, hl and lh) are refused as not supported yet. The study grid is every combination of these processes with the supplies 1.62, 1.80 and 1.95 V and the temperatures -40, 27 and 125 C.

A condition may also lie off the grid, anywhere within the devices' range of 1.00 to 1.95 V and -40 to 125 C. The upper supply is the absolute maximum of the 1.8 V devices in the SkyWater SKY130 MOSFET Device Reference (Instance Parameter Limits), the lower one is the foot of the temperature-inversion search, and the temperatures are the ends of the span over which the temperature model is fitted. A condition outside the range fails at its study-file line.

A condition off the grid is characterised directly and predicted like any other. The device step adds its supply to every device deck as a curve at that \|VDS\|, and runs a deck of its own at its temperature for every corner. The fits on the added curves at the three grid temperatures give the temperature model of that supply, which is then evaluated at the condition's temperature. The decks at the added temperature give the on-currents that size the condition's transients and the condition's rows in the device report, and the temperature model does not read them. Below about 1.4 V some alpha-power fits are missing, as the section on device extraction describes, and the arcs that need them lie outside the model's range of method (a). The checks, the playback and the corner figures cover the grid only, so that a study with conditions off the grid leaves them as they are. ``orvts kit`` prints each condition of the study with the device decks that it adds.

Extracted netlists
------------------

A study with ``netlists = "extracted"`` characterises each cell from its layout. When the kit is read, orvts runs Magic in batch for each cell in a staging folder of its own process, ``build/extraction.<process id>/``, with the kit's ``sky130A.magicrc`` and ``tcl/extract.tcl``. The script copies the cell's ``.mag`` there first, because Magic writes its ``.ext`` file beside the layout that it loads, and extracts with capacitance and without resistance. ``ext2spice`` with ``cthresh 0`` writes ``<cell>.magic.spice``, whose devices carry ``ad``, ``pd``, ``as`` and ``ps`` and whose parasitic capacitors join pairs of nets. Magic writes devices and capacitors in an order that changes from run to run, so orvts sorts them, numbers them again and writes ``<cell>.spice``, which is the netlist characterised, compared and signed off. Nothing is written under ``$PDK_ROOT``, and ``.ci/run`` fails when a file there is newer than its start.

orvts keeps the files of each cell in memory and removes the staging folder once the kit has been read, whether the extraction succeeded or not. ``orvts run`` writes them to ``<output>/netlists/`` with its other files, so that they appear there only when the run succeeds (see Output files). ``orvts kit``, ``orvts devices`` and ``orvts refine`` extract in the same way and leave ``<output>/netlists/`` as it was. A deck carries the ``.subckt`` text, which names no folder, so the staging folder changes no cache key. The two logs name the staging folder, which no longer exists when they are read.

.. list-table::
   :header-rows: 1

   * - file in ``<output>/netlists/``
     - content
   * - ``<cell>.mag``
     - the copy of the kit's layout that Magic loads
   * - ``<cell>.ext``
     - Magic's extraction
   * - ``<cell>.magic.spice``
     - the netlist of ``ext2spice`` in Magic's order
   * - ``<cell>.spice``
     - the netlist characterised, in a fixed order
   * - ``<cell>.magic.log``
     - Magic's output
   * - ``<cell>.lvs``
     - netgen's report
   * - ``<cell>.netgen.log``
     - netgen's output

netgen compares ``<cell>.spice`` with the cell's ``.subckt`` in the kit's SPICE netlist, with the kit's ``sky130A_setup.tcl`` sourced by ``tcl/lvs_setup.tcl``, which leaves the extraction's capacitors out of the comparison. The run goes on only where netgen's report ``<cell>.lvs`` meets all four rules below. The reason of a refusal names each rule that the report breaks and quotes netgen.

.. list-table::
   :header-rows: 1

   * - rule
     - refuses
   * - a line reads ``Netlists match uniquely.`` and no other line begins with ``Netlists``
     - port errors, property errors, symmetries and netlists that do not match
   * - no row of the pin tables is marked ``**Mismatch**``
     - swapped or renamed pins
   * - every final result reads ``Circuits match uniquely.``
     - a failed pin or subcell match, a report without a final result
   * - no line begins with ``Property errors``
     - a changed W or L

A missing device, an extra port, swapped inputs, a renamed output and a changed W or L thus each stop the run, and an empty or cut-off report fails. A failed extraction or comparison stops the run naming the cell and the reason, and the cell's files of the staging folder, netgen's report among them, are kept in ``build/failed/extracted_<cell>/``. A netlist line other than a device or a capacitor of the one ``.subckt`` fails with its line. The flavours, W and L and channel-connected stages read from the extracted netlists equal those of the kit's, so the timing groups and the single-stage arcs are the same.

``config/extracted.toml`` holds a21oi_1 and xnor2_1 at the three CI conditions with ``methods = []``. Its frozen indexes are in ``index/extracted/``, made by ``orvts refine config/extracted.toml``. ``signoff/extracted.toml`` names the extracted netlists with the sign-off's ``netlist`` key, so the sign-off simulates the netlists that were characterised. It holds the extracted libraries to a kit median of 10%.

A condition whose median in the run is above that bound is left out of the written libraries, and one at the bound stays in. ``orvts run`` writes no ``liberty/direct/<condition>.lib`` for it and removes one that a run before left. Its tables are still made, written to ``kit_reference.<condition>.csv`` and reported in ``report.md``, which names the conditions left out. Its ``lib`` is not named in ``signoff/extracted.toml``, and it stands in ``signoff/pending`` as ``extracted:liberty:<condition>/present``. The reason of that row starts with ``kit median <median>% at <condition> against the <bound>% bound, worst cell <cell> at <median>%``, each median to two decimals, and the worst cell is the one whose own median is greatest. The bound is ``reference_extracted_pct`` of ``signoff/extracted.limits.toml``. ``orvts run`` of an extracted study fails where a condition over the bound has no such row or one with other figures, and where a row stands for a condition within the bound, with no kit tables, or outside the study.

Against the kit's tables
------------------------

Every run compares each delay and slew entry of its direct tables with the kit's table of the same arc and timing sense at the same condition, interpolated bilinearly at the entry's slew and load. The kit's library of a condition is the one of the same process, the supply rounded to 10 mV, and the nearest temperature within 2 C, so tt_1v80_27c is compared with ``tt_025C_1v80`` and ff_1v95_n40c with ``ff_n40C_1v95``. The kit ships nothing at ss_1v62_125c. The entries are written to ``kit_reference.<condition>.csv`` with the columns ``cell``, ``arc``, ``timing_sense``, ``table``, ``slew_ns``, ``load_pf``, ``own_ps`` and ``kit_ps``, and ``report.md`` gives the median of the absolute errors of each condition with its worst cell. A timing group with no partner in the kit, a kit value of zero and an entry outside the kit's grid stop the run.

``scripts/ff_tt_ratio.py`` reads the tt and ff files of one or more runs and gives, for each entry present at both conditions, the excess of the project's ff over tt ratio over the kit's, ``100 * ((own ff / own tt) / (kit ff / kit tt) - 1)``. Entries pair by cell, arc, sense, table, slew and load, so points that a check centre added at one condition only are counted as unpaired, and an entry with a value of zero or less is counted and left out. It writes the median of each run and of each cell and table kind to a short report. ``--listed PENDING KEY`` makes it fail unless the named row of the pending list gives each run's figure, written ``<set> <median>% over <count> entries``. The figure is reported, not bounded.

Prediction methods
------------------

At every condition of the study other than the anchor, ``orvts run`` predicts each single-stage arc by two methods, (a) alpha power and (b) square law, and compares every prediction with the direct tables of that condition. A prediction reads the anchor's direct tables and the device parameters of ``devices.csv``, and nothing of the condition's own tables. An arc is single-stage when its input is a gate of the stage that drives its output and of no stage whose outputs lead to that stage. clkinv_8, a21oi_1, nor3_4 and the data inputs of mux2i_2 are single-stage. fa_1, xnor2_1 and the select input of mux2i_2 are not single-stage. Each of their arcs gets a verdict by each method at every predicted condition, with the result ``stages``, no tables and the reason ``not predicted: <input> reaches <output> through more than one stage``.

Device parameters
~~~~~~~~~~~~~~~~~

A flavour's parameters at a condition come from the temperature model columns of its ``devices.csv`` rows at the condition's process and supply: Vth linear in temperature, K as a power of absolute temperature, and alpha linear in temperature. Method (a) uses Vth from the 50 mV curve with K and alpha of the alpha-power fit. Method (b) uses Vth and K of the square-law fit with alpha of 2. The subthreshold slope is taken linear in temperature over the three rows. A missing flavour or geometry, a missing grid temperature, a garbled number, model columns that differ between the three rows and a device that stands twice in ``devices.csv``, with the same process, supply, temperature, flavour, W and L, fail the run. So do an empty field in a row that gives no reason and a reason in a row with no empty field.

A method's law of a flavour is missing where any of the three rows leaves a field empty that the method reads, with the reason of the first such row. The switching threshold needs the laws of both sides of the output stage. Where either is missing at the anchor or at the condition, the arc is outside the model's range for that method and gets no prediction, with the reason ``outside the model's range: <flavour> <W>/<L> has no law by method <method> at <condition> (<supply> V), as a fit is missing: <reason of devices.csv>``. The condition is checked before the anchor and the driving side before the other. Where the supply is below Vth + 0.1 V of the flavour that drives an edge, at the anchor or at the condition, the arc is likewise outside the model's range and gets no prediction.

The output stage
~~~~~~~~~~~~~~~~

Each table is modelled in one side state of its group, the one that is slowest in that table at the most grid entries of the anchor. With the side state applied, the levels of internal nets follow by switch-level evaluation, and the pull-down and the pull-up of the output stage are the devices that conduct with the arc's input on. Each side's strength is the conductance of its network between the output and its rail, each device taken as W/L, over that of the switching device, so that parallel fingers add and a stack of two halves it. The driving flavour and geometry of an edge are those of the switching device on the side that pulls the output that way.

A side's current is its strength times K (V - Vth)^alpha of its switching device above Vth + 0.1 V, and the subthreshold exponential with the extracted slope below, joined at Vth + 0.1 V. The stage's switching threshold Vm is the input voltage where the pull-down current at VGS = Vm equals the pull-up current at VGS = V - Vm, found by bisection.

Table model
~~~~~~~~~~~

Each entry at slew s and load c is the sum of the terms below, with T the full ramp time of the slew, V the supply, v = Vth / V and alpha of the driving flavour, I the driving side's current at VGS = V and Im the current at Vm.

.. list-table::
   :header-rows: 1

   * - term
     - value
     - fitted
   * - threshold
     - (Vm / V - 1/2) T for a rising input, (1/2 - Vm / V) T for a falling one, in delay tables only
     - no
   * - slope
     - p s (1/2 - (1 - v) / (1 + alpha))
     - p
   * - crossover
     - x sqrt((c + c0) T V / Im)
     - x, c0
   * - load
     - q (c + c0) V / I
     - q, c0
   * - residual
     - the anchor's value less the model there, times (V / I at the condition) / (V / I at the anchor)
     - no

A transition table carries no threshold term, which moves the output's crossing and not its slope. p, x and q are fitted by unweighted least squares over the anchor's grid entries for each c0, and c0 by a scan of 41 points from zero to the table's largest load followed by 60 golden-section steps about the best of them. A table with fewer entries than the four fitted parameters fails. Currents are in mA, times in ns and loads in pF.

Comparison and admission
~~~~~~~~~~~~~~~~~~~~~~~~

A method's tables at a condition use the anchor's index, which is the frozen index with the slew and load of each check centre that missed at the anchor. Every condition simulates that index and the check centres, and adds the slews and loads of its own misses, so the condition's grid holds the anchor's and is finer where a centre missed at the condition alone. Each of the condition's direct points is compared in all four tables. At a grid point the prediction is the table's entry. At a point off the method's grid, a check centre or a point that the condition's check added, it is the bilinear value of the method's table, as a timer reads the library. The error is the prediction less the direct value, and the allowance is the larger of 5% of the direct value's magnitude and 2 ps. A grid entry of the method's table that the condition did not simulate would not be compared, but the check-centre step leaves none. An arc is admitted when every compared grid entry lies within half its allowance and every other point within the whole of it. The worst entry of an arc is the one farthest past its limit, as a share of the limit.

``liberty/alpha/<condition>.lib`` and ``liberty/square/<condition>.lib`` hold the admitted arcs only, with the predicted delay and transition tables. Their pin capacitances, leakage and internal power are the direct ones of the condition. A cell with no admitted arc is left out, and a library may hold no cell.

Ledger
~~~~~~

``orvts ledger <study file>`` reads the run's ``admission.csv`` and ``signoff/pending``. Each arc that is not admitted needs the row ``orvts:<method>:<condition>:<cell>/<arc>``, whose reason starts with its worst error to 0.1 percentage point of the direct value, the table and the entry, in the form ``worst error <signed percent>% in <table> at <slew> ns and <load> pF``. An arc outside the model's range or through more than one stage needs its reason instead, and the ledger compares that reason whole. In ``admission.csv`` the result is ``admitted``, ``missed``, ``outside`` or ``stages``, and the last column, ``reason``, holds the reason of an outside or stages arc and is empty otherwise. A row of either kind without its reason, or an admitted or missed row with one, fails with its line. Each cell without an admitted arc needs the sign-off row ``<method>:liberty:<cell>/<condition>/present`` where ``signoff/<method>.toml`` names a ``lib`` for that condition, and has no such row elsewhere, because sign-off refuses a row of a corner that it does not judge. The ledger fails on a miss with no row, a row with no miss, a row whose figure, table or entry differs, and a row whose figure it cannot read. Rows of conditions that the run did not cover are printed as not run. ``orvts ledger --update`` rewrites the ledger's rows of the run's conditions and keeps every other row.

Output files
------------

The files of a run are planned before its first job. Each folder of the plan is made, a trial file is written and removed in it, and the folders that the trial made are removed again, so that an output that cannot be written, or a folder in the place of a file, stops the run before any simulation and leaves nothing behind. Once the run has made every file, its folders are made again, each file is written under a temporary name beside its target, and the targets are replaced only when every file of the run has been written. A run that fails before then leaves no file or folder of its own in the output folder and keeps those of the run before. A run whose device checks or second simulations fail writes none of its files either, and its error names each failed check. The renames follow a last check that no target has become a folder; a rename that fails after that leaves the files renamed before it in place. A planned file that the run does not write, the library of a condition left out, is removed after the renames where a run before left one. ``orvts devices`` and ``orvts refine`` write their files in the same way.

``orvts run`` writes the files below, named relative to the study's output folder.

.. list-table::
   :header-rows: 1

   * - file
     - written for
   * - ``devices.csv``, ``playback.csv``, ``devices.md``
     - every study
   * - ``liberty/direct/<condition>.lib``
     - each condition, but one that an extracted study leaves out
   * - ``kit_reference.<condition>.csv``
     - each condition that the kit has tables for
   * - ``report.md``
     - every study
   * - ``liberty/alpha/<condition>.lib``, ``liberty/square/<condition>.lib``
     - each condition other than the anchor, for each method of the study
   * - ``errors.csv``, ``admission.csv``, ``predictions.md``
     - a study with methods
   * - ``netlists/<cell>.*``
     - each cell of an extracted study

Outside the output folder, the pool keeps its cache in ``build/cache/`` and its workers' folders in ``build/run/``, and a failed job or extraction leaves its files in ``build/failed/``. These are not outputs of the run and are kept whether it succeeds or not.

Results of the CI sample
------------------------

The committed report ``reports/direct_ci.md`` and the Liberty sample ``reports/liberty/direct_tt_1v80_27c.lib`` come from one run of ``orvts run config/ci.toml``. The figures of sign-off, such as the kit medians, are those that ``signoff run signoff/direct.toml`` prints for that run. ``reports/predictions_ci.md`` is the prediction report of the same run, and the ledger rows of ``signoff/pending`` hold each arc's worst error from it. ``reports/devices.md`` is the device report of a CI run. ``reports/low_supply_direct.md`` and ``reports/low_supply_predictions.md`` are the reports of ``config/low_supply.toml``, a condition off the grid characterised and predicted the same way. ``reports/README.md`` names the run of each file.

Source layout
-------------

Each folder under ``src/`` is one layer, and a layer builds on the layers below it only. A file includes the project headers of its own layer and of lower layers, and ``src/main.cpp`` stands above every layer. A type that two layers share is declared in the lower of them. The order is kept in ``src/layers.txt``, lowest first. The ctest ``Layers.Source`` runs ``tests/layers.sh`` over ``src/``, which fails on an include of a higher layer, on a folder that the order does not name and on a file that cannot be read.

.. list-table::
   :header-rows: 1

   * - layer
     - folder
     - contents
   * - 1
     - ``common``
     - the error type, text helpers and the running of other programs
   * - 2
     - ``spice``
     - deck templates, the parser of ngspice logs and sweep files, SHA-256 digests and the job pool with its cache
   * - 3
     - ``liberty``
     - the Liberty parser, NLDM tables, the library header and pg pins, and the writer
   * - 4
     - ``kit``
     - the kit's model sections and bins, its cell netlists, the extraction of its layouts with the comparison against its schematics, and the reader of its shipped Liberty
   * - 5
     - ``cell``
     - conditions, pin functions, timing groups, the decks of a cell and the reading of their results, and index refinement
   * - 6
     - ``device``
     - device sweeps and the extraction of device parameters
   * - 7
     - ``predict``
     - the parameters of each method, the output stage and the table model
   * - 8
     - ``study``
     - study files, the steps of each command, the libraries, reports, the comparison with the kit's tables and the ledger
