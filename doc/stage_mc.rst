Stage mismatch bench
====================

``benches/stage_mc.py`` measures the delay of one stage of the line (``dly_nand2_1`` into ``dly_inv_4``) over device mismatch samples at tt, 1.8 V and 25 C, and compares the spread with an estimate built from single-device sensitivities. It takes the extracted netlists of one or more sizings and prints one table, and it writes the figures to ``build/stage_mc/stage_mc.json``.

::

    python3 benches/stage_mc.py --sizing NAME:NAND.spice:INV.spice [--sizing ...] [--samples 200] [--seed 1] [--devices]

Testbench
---------

The device under test is the middle one of three slices, so that its input edge comes from a real stage and its output drives the next slice. Every tap carries the sampler's input and one hop of wire between rows. EN and EN_TOP of every NAND are on one net held at 1.8 V.

==================  ==================================================================================
element             value
==================  ==================================================================================
driver slice        ``dly_nand2_1`` and ``dly_inv_4``, A from a 40 ps ramp that rises at 100 ps and falls at 1100 ps
device under test   ``dly_nand2_1`` and ``dly_inv_4`` from tap0 to tap1
next slice          ``dly_nand2_1`` and ``dly_inv_4`` from tap1 to tap2
sampler input       1.678 fF on every tap
hop                 0.472 fF on every tap
run                 2.2 ns, 1 ps step
==================  ==================================================================================

The sampler input is the D pin capacitance of ``sky130_fd_sc_hd__dfxtp_1`` in the kit's Liberty for tt, 25 C and 1.80 V, because the line's own flip-flop is not built yet. The hop is a met1 wire at its minimum width (0.14 um) and one row (5.44 um) long. Its capacitance is the area (25.78 aF/um2) and perimeter (40.57 aF/um) capacitance to substrate of the default extract style in the kit's Magic tech file. Coupling to neighbouring wires is left out.

The rise delay runs from the 50% point of a rising tap0 to the 50% point of a rising tap1, and the fall delay the same for falling edges. The stage delay of a sample is the mean of the two. The 20% to 80% slews of tap0 and tap1 are kept in the JSON file.

Mismatch samples
----------------

Section ``tt_mm`` of the kit's combined model library sets ``MC_MM_SWITCH`` to 1. Each device subcircuit of the library then adds ``AGAUSS(0,1.0,1)`` times a matching constant over the square root of ``l*w*mult`` to its ``delvto``, which for ``nfet_01v8`` is further scaled by a factor that grows at short and narrow sizes. ngspice draws the ``AGAUSS`` values once for each instance when it parses the deck, so every device of every slice gets its own. No other parameter of these two devices varies.

Each sample sets its own seed with ``setseed`` and parses the deck again with ``mc_source``, so a sample depends only on its seed. The seeds of a run are drawn from the base seed (``--seed``, 1 by default), so that two base seeds share no sample and a run gives the same numbers whatever the number of workers. The samples are split among as many ngspice processes as there are cores (``--workers``), each in its own folder under ``build/stage_mc/runs/`` with one thread.

Sensitivity estimate
--------------------

Each device of the stage under test in turn has its gate driven through a voltage source in series, which stands for a threshold shift. The delay change for one sigma is half the difference between the runs with the gate lowered and raised by one sigma, and the estimate is the root sum of squares of these changes over the eight devices. The runs use section ``tt``, with the mismatch off.

The sigma of each device size is measured by a Monte Carlo of copies of that device alone (500 by default). Its drain is held at 0.9 V, and the gate voltage is found at which it draws the current of the nominal device at a gate voltage of 0.9 V, which is roughly where a gate sits at the 50% point of its input. The spread of that gate voltage includes how the models' mobility term moves with the threshold, so it differs from the spread of ``delvto`` itself.

=================  =============  ===============  ==================
device             current        delvto spread    Vgs spread (500)
=================  =============  ===============  ==================
nfet 0.84 / 0.15   27.7 uA        24.3 mV          25.1 mV
nfet 1.30 / 0.15   47.5 uA        16.0 mV          17.0 mV
pfet 1.26 / 0.15   13.7 uA        13.5 mV          11.7 mV
pfet 2.00 / 0.15   20.0 uA        10.7 mV           9.6 mV
=================  =============  ===============  ==================

The driver and the next slice vary in the Monte Carlo but not in the estimate. They move the stage delay through the input slew and the load.

The bench fails when the estimate and the Monte Carlo sigma of the rise, fall or stage delay differ by more than 25%. It also fails when the sample count leaves the result undecided, that is when three standard errors of sigma (about 1 / sqrt(2N) each) exceed 25%, which takes at least 73 samples. The table and the JSON file are written in both cases. A missing netlist, an ngspice error, a measurement that never triggers and a result line that cannot be read stop the run with nothing written.

Results
-------

The default run holds 200 samples, so sigma is known to about 5%. It took 66 s on four of the eight cores of the development machine.

The cells are not extracted yet. Until they are, the bench runs on stand-in netlists in ``tests/cases/stage/`` that hold the devices of the two slices and no wiring.

.. list-table::
   :header-rows: 1

   * - sizing
     - N
     - rise (ps)
     - fall (ps)
     - stage (ps)
     - sigma of rise, fall, stage (ps)
     - sigma / mean
     - estimate / sigma (rise, fall, stage)
   * - stand-in
     - 200
     - 94.09
     - 86.58
     - 90.33
     - 2.12, 1.17, 1.17
     - 1.29%
     - 0.877, 0.975, 0.904
