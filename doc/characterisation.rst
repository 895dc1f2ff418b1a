Characterisation
================

The timing and power views of the library come from the project's own ngspice runs on the netlists that ``signoff extract signoff/beadline.toml`` writes, with the kit's models from ``libs.tech/combined/sky130.lib.spice``. Sign-off simulates the same netlists with the same models, so its ``arcs`` check compares like with like.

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

Work is split into units of one table at one corner. A table is one arc, one output edge and one side state, swept over 7 input slews by 7 loads from a ``.control`` loop in a single ngspice process that loads the models once. Loading the models takes about 9 s of each run and the 49 transients about 2 s, so the operating points for a cell's leakage are run at the start of its first table, and the sources are then set back, rather than in a run of their own. A cell with an output and no arc (a tie cell) gets a leakage run alone. The units run on a pool of workers, as many as the cores by default (``--jobs``), each in its own folder under ``build/char/run/`` with one ngspice thread.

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
     - energy from the VPWR and VPB sources over the window, less the leakage current (the mean of the currents before the edge and at the end) over the window, less half the load's C·V², in pJ
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge from the pin's source over the window, divided by the supply, at the middle slew (0.122 ns) and middle load; ``capacitance`` is their mean
   * - ``leakage_power``
     - supply power at the operating point of each legal input state, in nW; ``cell_leakage_power`` is the mean of the states

Half of C·V² is taken from each edge as the kit's own Liberty does, so the rising edge's internal energy is about as large as the falling edge's is negative at a heavy load. Their sum is what the cell dissipates for one rise and one fall beyond the energy that charges the load, which is what ``arcs`` compares.

The function in the pin description (``[function]`` of ``cells/NAME/NAME.toml``) is written with ``!``, ``^``, ``&`` and ``|``, which bind in that order as in Liberty, and parentheses. Liberty's other forms (``'``, ``*``, ``+`` and a space for AND) are refused.

Each input has its own arcs. The side inputs of an arc take every value that lets the output switch, each state in a table of its own, and at each point the written table takes the state with the longest delay, with that state's transition and energy. A pin with ``follows`` in its pin description (EN_TOP of ``dly_nand2_1``, ``follows = "EN"``) carries its leader's waveform in every run. It has a capacitance, measured in its leader's tables, and no arc, and the leakage states and ``when`` conditions set it equal to its leader.

Tap and fill cells have no signal pin. They are written with their area and supply pins only and are not simulated.

Verilog models
--------------

``cells/NAME/NAME.v`` is generated from the pin description and the function. Each arc has a ``specify`` path whose rise and fall delays are the typical corner's ``cell_rise`` and ``cell_fall`` at the middle slew and the middle load of the table, in ns to 1 ps. A follower pin is a port with no path. The power pins are ports under ``USE_POWER_PINS``.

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

The measuring step deletes the JSON files that it is about to write before it starts. A missing netlist, an ngspice error line, a measurement that never triggered, a point that did not settle and an output line that it cannot read each stop it with a non-zero exit, and it writes no JSON. The writing step deletes the Liberty and Verilog files that it is about to write, and writes none unless every table of every cell and corner is present, of the right shape and finite, the leakage states are exactly the legal states, and the Liberty texts, read back, have the functions' senses and agree between corners.

Results
-------

The figures below are those of ``make lib`` at ``e3905b0``, the run whose Liberty is committed. The delays are at the middle slew (0.122 ns) and the fourth load (9.49 fF for a drive of 1, 19.0 fF for ``dly_inv_4``).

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
     - 256
   * - ``inv_1``
     - ss
     - A 2.47
     - 145.2
     - 118.3
     - 1417
   * - ``dly_nand2_1``
     - tt
     - A 5.08, EN 6.09, EN_TOP 0.30
     - A 87.6, EN 97.2
     - A 74.5, EN 75.6
     - 343
   * - ``dly_nand2_1``
     - ss
     - A 4.99, EN 6.01, EN_TOP 0.30
     - A 103.4, EN 114.0
     - A 104.5, EN 109.0
     - 1592
   * - ``dly_inv_4``
     - tt
     - A 9.38
     - 96.1
     - 66.7
     - 674
   * - ``dly_inv_4``
     - ss
     - A 9.22
     - 110.9
     - 89.3
     - 3158

In ``signoff run signoff/beadline.toml`` at ``e3905b0``, ``logic``, ``liberty`` and ``arcs`` pass for every cell at both corners. Over the items of ``arcs``, the tables differ from signoff's own simulations by at most 0.34% in delay, 0.69% in slew and 1.3% in energy. The figures of ``dly_nand2_1`` come from its capacitance-only extraction, so they lack the wire resistance that Magic cannot extract with the bus resistor in place (``kit:pex:rli1_resistance`` in ``signoff/pending``).

The leakage of ``inv_1`` is far above that of the kit's ``sky130_fd_sc_hd__inv_1`` (5.3 pW at tt), because the pull-ups of this library are ``pfet_01v8`` and not the high-threshold device.
