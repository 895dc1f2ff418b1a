Stage mismatch bench
====================

``benches/stage_mc.py`` measures the delay of one stage of the line (``dly_nand2_1`` into ``dly_inv_4``) over device mismatch samples at tt, 1.8 V and 25 C, and compares the spread with an estimate built from single-device sensitivities. It takes the extracted netlists of one or more sizings and prints one table, and it writes the figures to ``build/stage_mc/stage_mc.json``.

::

    python3 benches/stage_mc.py [--sizing NAME:NAND.spice:INV.spice ...] [--samples 200] [--seed 1] [--devices]

Without ``--sizing`` it runs the library's cells from ``build/extracted/``. ``make stage-mc`` extracts them and runs the default, and ``make stage-sizings`` runs the comparison below with 1000 samples of each sizing.

Testbench
---------

The device under test is the middle one of three slices, so that its input edge comes from a real stage and its output drives the next slice. Every tap carries the sampler's input and one hop of wire between rows. Every slice holds the NAND of the sizing under study. EN and EN_TOP of every NAND are on one net held at 1.8 V.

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

The sigma of each device size is measured by a Monte Carlo of copies of that device alone (500 by default). Its drain is held at 0.9 V, and the gate voltage is found at which it draws the current of the nominal device at a gate voltage of 0.9 V, which is roughly where a gate sits at the 50% point of its input. The spread of that gate voltage is the sigma used. It differs from the spread of ``delvto`` itself, by as much as 12% for the pMOS at L = 0.15 um, and the delvto spread is kept as a hand check in the tests.

.. list-table::
   :header-rows: 1

   * - device (W / L in um)
     - current at 0.9 V
     - delvto spread
     - Vgs spread (504 copies)
   * - nfet 0.84 / 0.15
     - 27.7 uA
     - 24.3 mV
     - 24.6 mV
   * - nfet 1.30 / 0.15
     - 47.5 uA
     - 16.0 mV
     - 15.8 mV
   * - nfet 0.84 / 0.25
     - 20.3 uA
     - 14.5 mV
     - 14.5 mV
   * - pfet 1.26 / 0.15
     - 13.7 uA
     - 13.5 mV
     - 11.8 mV
   * - pfet 1.95 / 0.15
     - 19.6 uA
     - 10.8 mV
     - 9.6 mV
   * - pfet 2.00 / 0.15
     - 20.0 uA
     - 10.7 mV
     - 9.7 mV
   * - pfet 1.26 / 0.25
     - 1.4 uA
     - 10.4 mV
     - 10.9 mV

The driver and the next slice vary in the Monte Carlo but not in the estimate. They move the stage delay through the input slew and the load.

The bench fails when the estimate and the Monte Carlo sigma of the rise, fall or stage delay differ by more than 25%. It also fails when the sample count leaves the result undecided, that is when three standard errors of sigma (about 1 / sqrt(2N) each) exceed 25%, which takes at least 73 samples. The table and the JSON file are written in both cases. A missing netlist, an ngspice error, a measurement that never triggers and a result line that cannot be read stop the run with nothing written.

Results
-------

The default run holds 200 samples of the library's cells, so sigma is known to about 5%. It took 72 s on four of the eight cores of the development machine, and the estimate came to 0.88 (rise), 0.93 (fall) and 0.89 (stage) of the Monte Carlo sigma.

The sizings of the stage bench compare the library's NAND (base) with a longer one (l025, L = 0.25 um) and a wider one (w130, 1.95 and 1.30 um), each driving the library's ``dly_inv_4``. plain_rc and plain_c are the base NAND with EN on an ordinary pin, extracted with and without wire resistance. The run below holds 1000 samples of each sizing (sigma known to about 2%) and took 1070 s on four cores.

.. list-table::
   :header-rows: 1

   * - sizing
     - rise (ps)
     - fall (ps)
     - stage (ps)
     - sigma of rise, fall, stage (ps)
     - sigma / mean
     - estimate / sigma (rise, fall, stage)
   * - base
     - 113.05
     - 102.73
     - 107.89
     - 2.37, 1.41, 1.35
     - 1.26%
     - 0.888, 0.907, 0.884
   * - l025
     - 151.93
     - 169.32
     - 160.63
     - 2.03, 2.67, 1.64
     - 1.02%
     - 0.891, 0.960, 0.915
   * - w130
     - 94.57
     - 84.39
     - 89.48
     - 1.21, 0.95, 0.75
     - 0.84%
     - 0.894, 0.907, 0.889
   * - plain_rc
     - 122.92
     - 113.23
     - 118.08
     - 2.54, 1.62, 1.46
     - 1.24%
     - 0.880, 0.855, 0.872
   * - plain_c
     - 112.84
     - 102.35
     - 107.60
     - 2.41, 1.51, 1.39
     - 1.29%
     - 0.870, 0.839, 0.860

The wider NAND is both the fastest and the best matched. The NAND's own wire resistance adds 10.5 ps (10%) to the stage delay (plain_rc against plain_c), and the capacitance-only extraction of ``dly_nand2_1`` leaves it out. The bus column itself changes the stage delay by 0.3 ps (base against plain_c).

The estimate is 9% to 16% below the Monte Carlo sigma for every sizing and edge, well outside the 2% error of the sigmas, so part of the spread has a source that the estimate lacks. The driver and the next slice are candidates, as are the terms beyond first order. Neither was examined.
