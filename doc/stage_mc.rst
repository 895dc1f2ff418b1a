Stage mismatch bench
====================

``benches/stage_mc.py`` measures the delay of one stage of the line (``dly_nand2_1`` into ``dly_inv_4``) over device mismatch samples at tt, 1.8 V and 25 C, and compares the spread with an estimate built from single-device sensitivities. The stage is loaded as the routed block loads it: every tap carries the sampler, or a stand-in checked against it, and the wiring that the block puts there. It takes the extracted netlists of one or more sizings and prints one table, and it writes the figures to ``build/stage_mc/stage_mc.json``.

::

    python3 benches/stage_mc.py [--sizing NAME:NAND.spice:INV.spice ...] [--load auto] [--samples 200] [--pair 10]
                                [--seed 1] [--devices]

Without ``--sizing`` it runs the library's cells from ``build/extracted/``. ``make stage-mc`` runs the default, which ``make check`` includes, and ``make stage-sizings`` runs the comparison below with 1000 samples of each sizing. ``make stage-loads`` (``benches/stage_loads.py``) measures what each tap load costs and how far its delay lies from the full sampler's.

Testbench
---------

The device under test is the middle one of three slices, so that its input edge comes from a real stage and its output drives the next slice. Every slice holds the NAND of the sizing under study. EN and EN_TOP of every NAND are on one net held at the supply.

==================  ==================================================================================
element             value
==================  ==================================================================================
driver slice        ``dly_nand2_1`` and ``dly_inv_4``, A from a 40 ps ramp that rises at 100 ps and falls at 1100 ps
device under test   ``dly_nand2_1`` and ``dly_inv_4`` from tap0 to tap1
next slice          ``dly_nand2_1`` and ``dly_inv_4`` from tap1 to tap2
tap load            on every tap: a capacitor equal to the sampler's D capacitance, or the sampler (Tap load)
tap wiring          2.424 fF on every tap, the routed block's mean (Block wiring)
NAND output wiring  0.375 fF from every NAND output to its inverter, the routed block's mean
run                 2.2 ns, at most 2 ps a step
==================  ==================================================================================

The rise delay runs from the 50% point of a rising tap0 to the 50% point of a rising tap1, and the fall delay the same for falling edges. The stage delay of a sample is the mean of the two. The 20% to 80% slews of tap0 and tap1 are kept in the JSON file.

The decks use ngspice's KLU solver, because the samplers' coupling capacitors make the default solver take twice as long for the same delays. Against a largest step of 1 ps, the 2 ps step moved no delay of 20 capacitor-loaded samples by more than 0.013 ps and halved the time. The deck loads a copy of the kit's model section in which the transistor models are cut to those that the deck names (``nfet_01v8`` and ``pfet_01v8``). Every other file of the section is read from the kit. The copy is written under the system's temporary folder and loads in about a second, where the whole section takes about nine. With it, a unit test gives an inverter's delays to the last printed digit of the whole section's, and the sampler bench, which loads its decks the same way, printed the same table as with the whole section.

Tap load
--------

The line's taps carry ``tdc_samp_dff_1`` as ``signoff extract`` writes it with wire resistance (``build/extracted/tdc_samp_dff_1.spice``, the full sampler). Its D enters through an inverter, so its load on the tap is the same with CLK low as with CLK high. Two stand-ins cost less: the same layout extracted with capacitance only (``tdc_samp_dff_1_c``, from ``make twins``), and a capacitor equal to the sampler's D capacitance at the tap's slew. That capacitance is the charge into D over each tap edge, divided by the tap's swing, taken from a nominal run of the full sampler on tap1 of the sizing under study. With the first drawing of the sampler it was 1.727 fF at tt and 1.695 fF at ss, the same on both edges, and the same for every sizing to the third decimal. The redrawn sampler's D inverter is twice as wide (cells document, Sizing), and its D charge is 3.015 fF at tt.

``make stage-loads`` at ``7af543c`` gave the figures below on the library's stage. A sample's time is the difference between runs of five samples and of one, each alone on an otherwise quiet machine, which share the model loading. Two earlier runs of the bench, one of them with runs of three samples, gave 3.06 and 3.61 s for the full sampler, 0.75 and 1.91 s for the twin and 0.26 and 0.43 s for the capacitor, so the times are good to about a third, and their order holds.

==========  ============  ===========  ===============  ===========  ===============
load        one sample    tt (ps)      against full     ss (ps)      against full
==========  ============  ===========  ===============  ===========  ===============
sampler     2.66 s        94.198       0                136.140      0
twin        1.30 s        94.221       +0.025%          136.155      +0.011%
capacitor   0.31 s        94.595       +0.421%          136.681      +0.397%
==========  ============  ===========  ===============  ===========  ===============

Before the copy of the kit's library and the 2 ps step, a sample took about 5.7 s with the full sampler, 3.8 s with the twin and 0.35 s with the capacitor, in a scratch run of one and of three samples of each load with six runs at once on the eight-core machine. With the first drawing, the capacitor was the cheapest load whose nominal stage delay lay within 0.5% of the full sampler's at tt and at ss, so it was the library stage's stand-in. With the redrawn sampler the capacitor's stage delay lies 0.81% (tt) and 0.73% (ss) above the full sampler's, and the library stage carries the twin (``python3 benches/stage_mc.py --workers 2`` at ``36a5a7d``). The bench makes this choice for each sizing (``--load auto``, the default): the capacitor where its nominal stage delay is within 0.5% of the full sampler's at both corners, and the twin elsewhere. ``--load`` can also name one load for every sizing.

Every run checks its stand-in against the full sampler. The first ten seeds of the Monte Carlo (``--pair``) are run again with the full sampler, and the bench fails when the nominal stage delays differ by more than 0.5% or when the mean of the per-sample relative differences is larger than 0.5%. The samplers, or the capacitors that stand for them, are listed after every slice in the deck, so that the devices of the slices draw the same mismatch values whatever the load. With the samplers between the slices, as the bench had them before, one seed gave the fall delay other draws and the per-sample differences spread by 2.27 ps. Listed after, the twin follows the full sampler to within 0.005 ps in the pairs measured, and the capacitor to within 0.11 ps, because it does not follow the sampler's own mismatch. The bench prints how far each pair's difference strays from the nominal difference.

Block wiring
------------

``make block-extract`` extracts the routed delay line (``make block``) flat with capacitance only, with Magic and the settings that ``signoff extract`` uses for the cells. ``make tap-wiring`` (``block/tap_wiring.py``) sums every capacitor on each measured tap net, to ground and coupling alike, and takes off the capacitance that the cells' own capacitance-only netlists hold on the tap's pins, Y of ``dly_inv_4``, A of ``dly_nand2_1`` and D of ``tdc_samp_dff_1``. What is left is the wiring that the block adds, routed wire and its coupling to EN, Q and STOP included. It does the same for each slice's NAND output, between Y of ``dly_nand2_1`` and A of ``dly_inv_4``. The results are in the committed ``benches/tap_wiring.toml``, which names the block run, and the bench puts the two means on every tap and every NAND output.

.. list-table:: Block wiring (``make tap-wiring`` from ``make block`` at ``e3fd988``)
   :header-rows: 1

   * - net
     - in the block (fF)
     - in the cells' pins (fF)
     - wiring, mean (fF)
     - least (fF)
     - greatest (fF)
   * - tap, T[0] to T[15]
     - 4.383 to 4.754
     - 2.200
     - 2.424
     - 2.182 (T[13])
     - 2.553 (T[6])
   * - NAND output, slice 0 to 15
     - 2.092 to 2.263
     - 1.797
     - 0.375
     - 0.295 (slice 0)
     - 0.466 (slice 1)

The hop of T[3] is compared with a hand estimate, its routed length on each layer in the DEF times the capacitance per length that the sky130hd platform gives OpenROAD for the kit's layers (``setRC.tcl``). The script fails if the two differ by more than a factor of 1.5.

=========  ==============  =====================  ==============
layer      length (um)     capacitance (fF/um)    capacitance (fF)
=========  ==============  =====================  ==============
met1       7.92            0.1724                 1.365
met2       6.80            0.1362                 0.926
hand       14.72                                  2.292
extracted                                         2.457
=========  ==============  =====================  ==============

The hand estimate is 0.93 of the extracted wiring. Capacitance to the substrate alone from the kit's Magic tech file (25.78 aF/um2 and 40.57 aF/um for met1, 17.5 aF/um2 and 37.76 aF/um for met2) gives about 1.2 fF, half the extracted figure, because the wire runs over the cells and beside other nets. Before the block wiring, each tap carried a 0.472 fF hop, the substrate capacitance of one row of met1 at its least width, and nothing was on the NAND output.

Mismatch samples
----------------

Section ``tt_mm`` of the kit's combined model library sets ``MC_MM_SWITCH`` to 1. Each device subcircuit of the library then adds ``AGAUSS(0,1.0,1)`` times a matching constant over the square root of ``l*w*mult`` to its ``delvto``, which for ``nfet_01v8`` is further scaled by a factor that grows at short and narrow sizes. ngspice draws the ``AGAUSS`` values once for each instance when it parses the deck, in the order of the instances, so every device of every slice gets its own. No other parameter of these two devices varies.

Each sample sets its own seed with ``setseed`` and parses the deck again with ``mc_source``, so a sample depends only on its seed. The seeds of a run are drawn from the base seed (``--seed``, 1 by default), so that two base seeds share no sample and a run gives the same numbers whatever the number of workers. The samples are split among as many ngspice processes as there are cores (``--workers``), each in its own folder under ``build/stage_mc/runs/`` with one thread.

Sensitivity estimate
--------------------

Each device of the three slices in turn has its gate driven through a voltage source in series, which stands for a threshold shift. The delay change for one sigma is half the difference between the runs with the gate lowered and raised by one sigma, and the estimate is the root sum of squares of these changes over the 24 devices of the three slices' NANDs and inverters. The runs carry the stand-in load, use section ``tt`` with the mismatch off, and are split among the workers. With the twin on the taps, its 96 devices are varied in the Monte Carlo but left out of the estimate: with the full sampler all of them together added 0.06% to the estimate in one run, far inside the 5% error of sigma at 200 samples. The part of the estimate from the stage under test alone is printed beside it.

The sigma of each device size is measured by a Monte Carlo of copies of that device alone (500 by default). Its drain is held at 0.9 V, and the gate voltage is found at which it draws the current of the nominal device at a gate voltage of 0.9 V, which is roughly where a gate sits at the 50% point of its input. The spread of that gate voltage is the sigma used. The spread of ``delvto`` from the model expression is kept as a hand check in the tests. The two agree within 7% for the nMOS, and the Vgs spread of the pMOS at L = 0.15 um is 12% to 14% below its delvto spread.

.. list-table::
   :header-rows: 1

   * - device (W / L in um)
     - current at 0.9 V (uA)
     - delvto spread (mV)
     - Vgs spread (mV, 504 copies)
   * - nfet 0.84 / 0.15
     - 27.7
     - 24.3
     - 25.1
   * - nfet 0.84 / 0.25
     - 20.3
     - 14.5
     - 15.5
   * - nfet 1.00 / 0.15
     - 32.7
     - 20.4
     - 20.4
   * - nfet 1.10 / 0.15
     - 37.7
     - 18.6
     - 19.6
   * - nfet 1.30 / 0.15
     - 47.5
     - 16.0
     - 16.5
   * - nfet 1.36 / 0.15
     - 50.4
     - 15.4
     - 15.5
   * - pfet 1.26 / 0.15
     - 13.7
     - 13.5
     - 12.0
   * - pfet 1.26 / 0.25
     - 1.4
     - 10.4
     - 10.5
   * - pfet 1.50 / 0.15
     - 15.8
     - 12.3
     - 10.9
   * - pfet 1.65 / 0.15
     - 17.1
     - 11.8
     - 10.2
   * - pfet 2.00 / 0.15
     - 20.0
     - 10.7
     - 9.4
   * - pfet 2.04 / 0.15
     - 20.4
     - 10.6
     - 9.2

The bench fails when the estimate and the Monte Carlo sigma of the rise, fall or stage delay differ by more than 25%. It also fails when the sample count leaves the result undecided, that is when three standard errors of sigma (about 1 / sqrt(2N) each) exceed 25%, which takes at least 73 samples. The table and the JSON file are written in both cases. A missing or garbled netlist or tap wiring file, an ngspice error, a measurement that never triggers and a result line that cannot be read stop the run with nothing written.

Results
-------

The default run holds 200 samples of the library's cells, so sigma is known to about 5%. ``make stage-mc`` in ``.ci/run`` at ``f37fb28`` on two cores took 70 s and gave the figures below, with the capacitor on the taps.

==========  ==========  ==========  ===================  ================
delay       mean (ps)   sigma (ps)  estimate (ps)        estimate / sigma
==========  ==========  ==========  ===================  ================
rise        100.75      1.16        1.15                 0.995
fall        88.42       0.94        0.90                 0.962
stage       94.59       0.75        0.71                 0.950
==========  ==========  ==========  ===================  ================

The stage's sigma is 0.79% of its mean. The stand-in check in the same run found the capacitor's nominal stage delay 0.421% above the full sampler's (94.59 against 94.20 ps) and the mean per-sample difference 0.432% over the ten paired seeds, with every pair within 0.086 ps (rise) and 0.032 ps (fall) of the nominal difference. Both are inside the 0.5% limit, the mean difference by 0.07 points. With the full sampler and the 0.472 fF hop on every tap, the same bench gave 87.78 ps and a sigma of 0.69 ps at ``8e0dc09`` and took 1808 s on two cores, so the block's wiring slows the stage by 6.4 ps at nominal (94.20 against 87.82 ps with the full sampler on both) and leaves its relative spread at 0.79%.

With the redrawn sampler on every tap, ``python3 benches/stage_mc.py --workers 2`` at ``36a5a7d`` gave a stage delay of 97.14 ps with a sigma of 0.77 ps (0.80%), rise 103.93 ps and fall 90.34 ps, with the twin on the taps and the block wiring of ``3510461`` (2.447 fF on every tap and 0.382 fF on every NAND output). The twin's nominal stage delay lay 0.123% above the full sampler's and the mean per-sample difference was 0.121%. The redrawn sampler and the block's new wiring slow the stage by 2.6 ps and leave its relative spread where it was. The run took 356 s on two workers beside other runs, where a run of the first drawing with the capacitor, also beside other runs, took 152 s.

Against the routed column
~~~~~~~~~~~~~~~~~~~~~~~~~

A review run extracted the routed column with capacitance only and simulated it: 86.35 ps at tt and 127.60 ps at ss. The bench run with the cells' capacitance-only netlists, ``python3 benches/stage_loads.py --sizing base_c:build/extracted/dly_nand2_1.spice:build/extracted/dly_inv_4_c.spice --sampler build/extracted/tdc_samp_dff_1_c.spice`` at ``44c4834``, gives 85.742 ps at tt and 126.658 ps at ss with the full (here capacitance-only) sampler, 0.70% and 0.74% short of the column. Without the wiring of the NAND outputs the same command gave 84.293 and 124.506 ps at ``51d68f0``, 2.4% short, so the 0.375 fF on each NAND output accounts for most of the difference that the tap wiring leaves. The rest was not examined. The bench uses one mean for every tap, where each tap of the column carries its own wiring, and it holds the neighbouring taps, Q and STOP still, where the column switches its neighbours.

Sizing comparison
~~~~~~~~~~~~~~~~~

The comparison below is ``make stage-sizings`` at ``44c4834``, 1000 samples of each sizing (sigma known to about 2%) in 774 s on eight workers, with the block wiring above on every tap and NAND output. Each sizing carries its own stand-in, chosen as above and checked against the full sampler on ten seeds. The capacitor fits every sizing but ``inv_w100``, whose smaller inverter puts the capacitor 0.532% above the full sampler at tt and 0.510% at ss, so that sizing carries the twin. plain_rc and plain_c are the library's NAND with EN on an ordinary pin, extracted with and without wire resistance.

.. list-table::
   :header-rows: 1

   * - sizing
     - NAND (pMOS / nMOS W in um)
     - inverter
     - tap load
     - rise (ps)
     - fall (ps)
     - stage (ps)
     - sigma of rise, fall, stage (ps)
     - sigma / mean
     - estimate / sigma (rise, fall, stage)
   * - base
     - ``dly_nand2_1`` (2.04 / 1.36)
     - ``dly_inv_4``
     - capacitor
     - 100.71
     - 88.48
     - 94.60
     - 1.20, 0.97, 0.75
     - 0.80%
     - 0.941, 0.918, 0.926
   * - nand_w084
     - ``nand_w084`` (1.26 / 0.84)
     - ``dly_inv_4``
     - capacitor
     - 122.09
     - 109.68
     - 115.89
     - 2.52, 1.48, 1.44
     - 1.24%
     - 0.905, 0.928, 0.902
   * - nand_w110
     - ``nand_w110`` (1.65 / 1.10)
     - ``dly_inv_4``
     - capacitor
     - 107.33
     - 95.46
     - 101.40
     - 1.57, 1.14, 0.95
     - 0.94%
     - 0.974, 0.910, 0.947
   * - nand_l025
     - ``nand_l025`` (1.26 / 0.84, L 0.25)
     - ``dly_inv_4``
     - capacitor
     - 162.57
     - 178.81
     - 170.69
     - 2.14, 2.78, 1.72
     - 1.01%
     - 0.945, 0.939, 0.921
   * - inv_w100
     - ``dly_nand2_1``
     - ``inv_w100`` (2 x 1.5 / 1.0)
     - twin
     - 101.06
     - 86.24
     - 93.65
     - 1.21, 1.04, 0.78
     - 0.83%
     - 0.951, 0.910, 0.930
   * - inv_f3
     - ``dly_nand2_1``
     - ``inv_f3`` (3 x 2.0 / 1.3)
     - capacitor
     - 102.69
     - 96.45
     - 99.57
     - 1.28, 1.07, 0.82
     - 0.82%
     - 0.931, 0.906, 0.905
   * - plain_rc
     - ``nand_plain``, rc
     - ``dly_inv_4``
     - capacitor
     - 108.20
     - 98.88
     - 103.54
     - 1.28, 1.12, 0.79
     - 0.76%
     - 0.923, 0.871, 0.938
   * - plain_c
     - ``nand_plain_c``, c
     - ``dly_inv_4``
     - capacitor
     - 100.82
     - 88.63
     - 94.73
     - 1.23, 1.04, 0.75
     - 0.79%
     - 0.917, 0.857, 0.928

The library's sizing still has the least relative spread of the six sizings, 0.80%, so the cells stay as they are. The order is the one the kit's capacitor and the 0.472 fF hop gave at ``72d4158``: the relative spread falls as the NAND widens (1.24% at 0.84 um, 0.94% at 1.10 um, 0.80% at 1.36 um, the largest nMOS finger), and the inverter's size moves it by about the sampling error of the sigmas (0.83% with the smaller inverter and 0.82% with the larger). The heavier load slows every sizing by 5.2 to 10.1 ps, 5.5% to 8.4% (88.11 to 94.60 ps for the library's stage), and leaves the relative spreads within 0.02 points of that run. A longer channel (L = 0.25 um) cuts the threshold spread of the nMOS by 40% but slows the stage by half against the 0.84 um NAND it starts from, so its relative spread (1.01%) stays above that of the wider NAND, and it takes two more sites.

The NAND's own wire resistance adds 8.8 ps (9.3%) to the stage delay (plain_rc against plain_c), and the capacitance-only extraction of ``dly_nand2_1`` leaves it out. The bus column itself changes the stage delay by 0.1 ps (base against plain_c).

The estimate is 0.86 to 0.97 of the Monte Carlo sigma across the sizings and edges, below it by more than the 2% error of the sigmas. The devices of the driver and of the next slice, which the Monte Carlo varies as well, add less than 0.5% to the estimate, so they do not explain it. The lower Vgs spread of the pMOS and terms beyond first order were not examined.
