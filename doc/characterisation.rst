Characterisation
================

The timing and power views of the library come from the project's own ngspice runs on the netlists that ``signoff extract signoff/beadline.toml`` writes, with the kit's models from ``libs.tech/combined/sky130.lib.spice``. Each deck loads a copy of the corner's section in which the transistor models are cut to those that the cell's netlist names, written under the system's temporary folder, and every other file of the section is read from the kit. The copy gave the same tables as the whole section to the last digit for every cell at both corners (``char/measure.py`` at ``f37fb28`` against ``make lib`` at ``966a250``). Sign-off simulates the same netlists with the same models, so its ``arcs`` check compares like with like.

The characteriser in ``char/`` has two steps. The measuring step (``char/measure.py``) runs ngspice and writes each cell's tables at each corner to ``build/char/NAME_CORNER.json``. The writing step (``char/write.py``) turns those tables into the two Liberty files and each cell's Verilog model in about a second, so that a change to the writer, or the ``arc_table_copied`` fault, is rebuilt without simulating again.

.. list-table:: Make targets
   :header-rows: 1
   :widths: 25 75

   * - target
     - action
   * - ``make extract``
     - ``signoff extract`` of every cell to ``build/extracted/NAME.spice``
   * - ``make lib``
     - the measuring step, when a netlist, a pin description, the limits file or ``char/`` has changed, then ``make lib-write``
   * - ``make lib-write``
     - the writing step alone: ``build/lib/beadline__CORNER.lib`` and ``build/cells/NAME/NAME.v``
   * - ``make lib-views``
     - copies them to ``lib/`` and ``cells/NAME/`` (``make views`` does this too)
   * - ``make char-benchmark``
     - the measuring step on one core, two and all, each into ``build/char_benchmark/JOBS/``

Work is split into units of one table at one corner. A table is one arc, one output edge and one side state, swept over 7 input slews by 7 loads from a ``.control`` loop in a single ngspice process that loads the models once. Loading the models takes about 1 s of each run with the cut copy (about 9 s with the whole section) and the 49 transients about 2 s, so the operating points for a cell's leakage are run at the start of its first table, and the sources are then set back, rather than in a run of their own. A cell with an output and no arc (a tie cell) gets a leakage run alone. The units run on a pool of workers, as many as the cores by default (``--jobs``), each in its own folder under ``build/char/run/`` with one ngspice thread.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - corners
     - ``tt_025C_1v80`` (tt, 1.80 V, 25 C) and ``ss_100C_1v60`` (ss, 1.60 V, 100 C), read from ``signoff/beadline.limits.toml``
   * - delay threshold
     - 50% of the supply at input and output
   * - slew thresholds
     - 20% and 80% of the supply, with ``slew_derate_from_library : 1``
   * - input slews (index_1)
     - 0.01 to 1.5 ns, 7 points in geometric steps, the kit's own index
   * - loads (index_2)
     - 0.5 fF to 0.18 pF times the drive, 7 points in geometric steps; the drive is the number at the end of the cell's name (4 for ``dly_inv_4``)
   * - input waveform
     - a straight ramp from rail to rail lasting the slew over 0.6, starting at 20 ps
   * - supplies
     - one source for each supply and body pin, VPWR and VPB at the corner's voltage, VGND and VNB at 0 V

The window of each point lasts the ramp plus ten times a deliberately slow estimate of the output's 20% to 80% time (20 ps plus 20 kohm per unit of drive into the load), and the largest time step is a fiftieth of the larger of that estimate and a tenth of the ramp, but no less than 0.5 ps. A point whose output is not within 1% of the supply of its final rail at the end of the window fails the run, so an estimate that is too short is never measured as a result.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Liberty figure
     - measured as
   * - ``cell_rise``, ``cell_fall``
     - input crossing 50% to output crossing 50%. With a slow input into a strong stage this can be slightly negative, which is kept.
   * - ``rise_transition``, ``fall_transition``
     - output crossing 20% to crossing 80%
   * - ``rise_power``, ``fall_power``
     - energy from the VPWR and VPB sources over the window, less the leakage over the window, less half the load's C·V², in pJ. The leakage current is the mean of each source's current at the operating points of the input vectors before and after the edge.
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge from the pin's source over the window, divided by the supply, at the middle slew (0.122 ns) and middle load; ``capacitance`` is their mean
   * - ``leakage_power``
     - supply power at the operating point of each legal input state, with ngspice's ``gmin`` at 1e-18 S, in nW; ``cell_leakage_power`` is the mean of the states

The leakage is taken from operating points and not from the current at the end of the window, because the trapezoidal integration leaves a ringing current through the well and load capacitances there. In the first Liberty of the library that current, multiplied by a 36 ns window, moved the energy at the heaviest load of ``dly_nand2_1`` by up to 20% from row to row.

Half of C·V² is taken from each edge as the kit's own Liberty does, so the rising edge's internal energy is about as large as the falling edge's is negative at a heavy load. Their sum is what the cell dissipates for one rise and one fall beyond the energy that charges the load, which is what ``arcs`` compares.

The function in the pin description (``[function]`` of ``cells/NAME/NAME.toml``) is written with ``!``, ``^``, ``&`` and ``|``, which bind in that order as in Liberty, and parentheses. Liberty's other forms (``'``, ``*``, ``+`` and a space for AND) are refused.

Each input has its own arcs. The side inputs of an arc take every value that lets the output switch, each state in a table of its own, and at each point the written table takes the state with the longest delay, with that state's transition and energy. A pin with ``follows`` in its pin description (EN_TOP of ``dly_nand2_1``, ``follows = "EN"``) carries its leader's waveform in every run. It has a capacitance, measured in its leader's tables, and no arc, and the leakage states and ``when`` conditions set it equal to its leader.

Tap and fill cells have no signal pin. They are written with their area and supply pins only and are not simulated.

Leakage and gmin
----------------

ngspice puts its ``gmin`` conductance across every junction, 1e-12 S unless it is set. In each state of ``inv_1`` one drain junction holds the whole supply, so that conductance adds VDD² × gmin to the leakage: 3.24 pW at tt and 2.56 pW at ss. The device leakage of ``inv_1`` with A low is 0.21 pW at tt, so at the default ``gmin`` the Liberty figure was 16 times too large. The measuring step sets ``gmin`` to 1e-18 S, far below the off conductance of the smallest device (``inv_1`` with A low, 0.205 pW over 1.8² V², about 6e-14 S).

.. list-table:: Leakage of ``inv_1`` with A low
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - gmin 1e-12 S (pW)
     - gmin 1e-18 S (pW)
     - difference (pW)
     - VDD² × 1e-12 S (pW)
   * - tt, 1.80 V
     - 3.445
     - 0.205
     - 3.240
     - 3.240
   * - ss, 1.60 V
     - 9.321
     - 6.761
     - 2.560
     - 2.560

The figures at 1e-18 S are those of the committed Liberty (``make lib`` at ``80e93c1``) and those at 1e-12 S are the ones that ``signoff run signoff/beadline.toml --only liberty,arcs,logic,rebuilt`` at ``3c7cc05`` simulated at its configured ``gmin``. Its ``arcs`` check passes the new figures, because it also simulates at 1e-15 S and finds 0.208 pW and 6.764 pW. ``test_gmin_adds_vdd_squared_times_gmin`` in ``tests/python/test_char_kit.py`` runs ``inv_1`` at both values of ``gmin`` and holds the difference to VDD² times the difference of ``gmin`` within 1% in both states. ``test_committed_leakage_is_the_devices_alone`` holds the committed figures to the 1e-18 S run, and ``test_gmin_far_below_the_off_conductance`` keeps ``gmin`` a thousand times below the smallest off conductance.

Checks on the tables
--------------------

Before it writes anything, the writing step checks the shape of every delay, transition and energy table of every corner (``char/surface.py``). A table is refused, with its cell, arc, table name, corner and point, when:

* a delay or transition does not grow from each load to the next, or an energy table row does not move in the direction of its first row (``rise_power`` grows with load, ``fall_power`` falls), or
* a point stands off the surface through its neighbours by more than the bound at its place.

The surface is followed along three lines through the point: the load axis, the slew axis and the diagonal on which slew and load grow together. On each line the three nearest other points give a quadratic in the line's load or slew, and the distance from the point to its value is divided by the point's own size, but never by less than 1 ps or 1 fJ. The point's residual is the smallest of the three distances. A wrong point is off in every direction, while the tables themselves bend most where the input ramp stops setting the delay, which runs along the diagonal. Where several points are past their bounds, the one furthest past is named.

The bound at each place is 1.5 times the largest residual that the library's own tables show at that place, over every arc, edge and corner, and never less than 2%. ``char/surface.py --measure`` writes those residuals to ``char/surface.toml`` from ``build/char/*.json``, and the committed file was measured on ``make lib`` at ``80e93c1``. The largest residuals lie in the row of the slowest input (1.5 ns).

.. list-table:: Largest residual at any load, by input slew (``char/surface.toml``)
   :header-rows: 1
   :widths: 22 26 26 26

   * - slew (ns)
     - delay
     - transition
     - energy
   * - 0.01
     - 2.0%
     - 0.3%
     - 3.5%
   * - 0.0231
     - 1.1%
     - 3.4%
     - 2.9%
   * - 0.0533
     - 3.4%
     - 4.8%
     - 1.4%
   * - 0.1225
     - 3.3%
     - 6.9%
     - 0.7%
   * - 0.2826
     - 6.9%
     - 8.0%
     - 4.0%
   * - 0.6507
     - 6.8%
     - 7.7%
     - 9.2%
   * - 1.5
     - 42.3%
     - 16.3%
     - 17.5%

A 10% error at one point is caught wherever the neighbours' own curvature is smaller. Over the 784 points of each quantity in the committed Liberty, scaling one point by 1.1 is refused at 634 (delay), 600 (transition) and 733 (energy), and scaling by 0.9 at 726, 624 and 737. The points that pass lie in the bend of the slower slews, where the library's own tables leave a residual of several percent.

.. list-table:: Cases of the library review
   :header-rows: 1
   :widths: 50 50

   * - case
     - caught by
   * - ``cell_rise`` of ``inv_1`` at ss, point 1 6 (23 ps, 180 fF), scaled by 1.1 or 0.9
     - the surface bound, in ``test_inv_1_delay_point_scaled``
   * - ``fall_power`` of ``dly_inv_4`` at tt, one point scaled by 0.9
     - the surface bound at 47 of the 49 points, in ``test_dly_inv_4_energy_point_scaled``. At points 6 2 and 6 3 (1.5 ns, 3.6 fF and 9.5 fF) the bounds are 26% and 19%, and both stay listed as misses.
   * - a wrong ``[function]`` in a copy of ``dly_inv_4`` (``0``) or ``dly_nand2_1`` (a NOR)
     - the measuring step's operating points, in ``test_wrong_function_names_the_fault``
   * - leakage at the default ``gmin``
     - ``test_gmin_adds_vdd_squared_times_gmin`` and ``test_committed_leakage_is_the_devices_alone``

The tests of the check itself are in ``tests/python/test_surface.py``: a point just inside and just past its bound at an interior point and at two corner points, in both directions; a step along the load axis up and down; an energy table in either direction; the point furthest past its bound named in both orders; missing, short and garbled tables and bound files.

Verilog models
--------------

``cells/NAME/NAME.v`` is generated from the pin description and the function. Each arc has a ``specify`` path whose rise and fall delays are the typical corner's ``cell_rise`` and ``cell_fall`` at the middle slew and the middle load of the table, in ns to 1 ps. A follower pin is a port with no path. The power pins are ports under ``USE_POWER_PINS``.

The ports of every committed model, and of the writer's text for every modelled cell, are held to the cell's schematic and LEF in ``tests/python/test_verilog_ports.py``. The models are read by Yosys with ``USE_POWER_PINS`` defined, and every port of the ``.subckt`` line must then be a model port with the direction of its LEF pin (``INPUT`` as ``input``, ``OUTPUT`` as ``output``, ``INOUT`` as ``inout``), with no other port. Without the define, the model must have exactly the ports whose LEF ``USE`` is neither ``POWER`` nor ``GROUND``. A model that Yosys cannot read fails, as does a cell of ``MODEL_CELLS`` that has no model. Two planted patches in ``tests/cases/verilog_ports/`` rename a supply inside the ``USE_POWER_PINS`` block of ``dly_inv_4.v`` (``VPB`` as ``VNW``, ``VPWR`` as ``VDD``). The test applies each to a copy of the committed model, which must be refused with the port named, and a copy cut short inside the block must fail to read.

Senses, corners and library names
---------------------------------

Each corner's Liberty is a library of its own, named as its file is and as the kit names its corners (``beadline__tt_025C_1v80`` in ``lib/beadline__tt_025C_1v80.lib``). Both corners can therefore be read into one OpenSTA session, where two libraries of the same name give warning 1140.

Every arc is written with the sense that the cell's function gives it. The rule is ``Cell.sense`` in ``char/cells.py``, which the measuring step uses to pick the input edge of each table and the writing step uses for ``timing_sense``. The output is evaluated at both levels of the input in every side state, followers at their leader's value.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - output where it depends on the input
     - ``timing_sense``
   * - follows the input in every side state
     - ``positive_unate``
   * - inverts the input in every side state
     - ``negative_unate``
   * - follows it in some side states and inverts it in others (binate)
     - ``non_unate``

The measuring step refuses a binate input with a message that says so, because each of its tables is driven by one input edge. No cell of the library has one. The sign-off ``liberty`` check accepts a sense weaker than the function's (``non_unate`` for an inverter) and never compares one corner with the other, so both are left to the project's own checks below.

The two corners must agree in structure: the same cells, the same pins with the same ``direction`` or ``pg_type``, the same output functions, and for each output the same ``timing`` groups (``related_pin``, ``timing_type`` and ``timing_sense``) and the same ``related_pin`` of each ``internal_power`` group. Tables, operating conditions and the library name differ between corners and are not compared. ``char/liberty.py`` reads Liberty into groups, simple and complex attributes, with comments and backslash continuations, and reduces it to this structure. It stops at any text that it cannot read, including a missing semicolon that OpenSTA accepts without a warning.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - case
     - writing step
     - test
   * - a record whose sense differs from the function's
     - refused by ``read_record`` (the arcs are not those of the function)
     - ``test_writing_step_refuses_a_bad_record``
   * - a Liberty sense that differs from the function's, at one corner or both
     - nothing written (the texts disagree with the functions)
     - ``test_committed_corners_agree``, ``test_sense_changed_at_one_corner``, ``test_sense_changed_at_both_corners``
   * - corners that differ in cells, pins, functions, arcs, timing types or senses
     - nothing written, with one line for each cell, pin and item that differs
     - ``test_committed_corners_agree``, ``test_corners_differ_in_both_orders``, ``test_writing_step_refuses_corners_that_disagree``
   * - a library name that is not its file's, or one name for both corners
     - names are made from the corner
     - ``test_committed_library_names``, ``test_committed_files_in_one_sta_session``

The tests are in ``tests/python/test_char_corners.py`` and ``tests/python/test_char_lib.py``, with small hand-written Liberty cases in ``tests/cases/char/``. ``test_committed_files_in_one_sta_session`` runs ``sta -no_init -exit`` on a script with one ``read_liberty`` line for each committed corner and fails on any line that holds ``Warning`` or ``Error``, on a non-zero exit and when ``sta`` is not on the path.

Failures
--------

The measuring step deletes the JSON files that it is about to write before it starts. A missing netlist, an ngspice error line, a measurement that never triggered, a point that did not settle and an output line that it cannot read each stop it with a non-zero exit, and it writes no JSON.

Every run holds the cell's outputs to its function first. Each table starts with the operating points of the input vectors before and after its edge, and the table that carries the leakage holds every legal state. An output more than 10% of the supply from the rail that the function gives stops the step with the cell, the function, the input vector and the arc or leakage state, for example ``dly_nand2_1: the function Y = !(A | EN) gives 0 at A=1 EN=0 EN_TOP=0, but Y settles at 1.8 V (arc A to Y, output rise, before the edge)``. Because such a cell usually fails a measurement as well, the log of a failed run is read for its operating points, and a wrong output is reported in place of the run's error. When several runs fail, the units not yet started are dropped, the running ones finish, and the first failure in the order of the plan (corner, cell, arc, output edge) is reported. The writing step deletes the Liberty and Verilog files that it is about to write, and writes none unless every table of every cell and corner is present, of the right shape and finite, the leakage states are exactly the legal states, every table passes the checks above, and the Liberty texts, read back, have the functions' senses and agree between corners.

Results
-------

The figures below are those of ``make lib`` at ``80e93c1``, the run whose Liberty is committed. The delays are at the middle slew (0.122 ns) and the fourth load (9.49 fF for a drive of 1, 19.0 fF for ``dly_inv_4``).

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 16 16 16

   * - cell
     - corner
     - input capacitance (fF)
     - rise delay (ps)
     - fall delay (ps)
     - mean leakage (pW)
   * - ``inv_1``
     - tt
     - A 2.51
     - 123.3
     - 90.1
     - 252
   * - ``inv_1``
     - ss
     - A 2.47
     - 145.2
     - 118.3
     - 1415
   * - ``dly_nand2_1``
     - tt
     - A 5.08, EN 6.10, EN_TOP 0.30
     - A 87.6, EN 97.2
     - A 74.5, EN 75.7
     - 337
   * - ``dly_nand2_1``
     - ss
     - A 4.99, EN 6.01, EN_TOP 0.30
     - A 103.4, EN 114.0
     - A 104.5, EN 109.1
     - 1588
   * - ``dly_inv_4``
     - tt
     - A 9.38
     - 96.1
     - 66.7
     - 667
   * - ``dly_inv_4``
     - ss
     - A 9.22
     - 110.9
     - 89.3
     - 3153

In ``signoff run signoff/beadline.toml --only liberty,arcs,logic,rebuilt`` at ``3c7cc05``, ``logic``, ``liberty`` and ``arcs`` pass for every cell at both corners. The figures of ``dly_nand2_1`` come from its capacitance-only extraction, so they lack the wire resistance that Magic cannot extract with the bus resistor in place (``kit:pex:rli1_resistance`` in ``signoff/pending``).

The leakage of ``inv_1`` is far above that of the kit's ``sky130_fd_sc_hd__inv_1`` (5.3 pW at tt), because the pull-ups of this library are ``pfet_01v8`` and not the high-threshold device.
