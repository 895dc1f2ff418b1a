Sampler offset bench
====================

The code that a user reads from the line changes where each sampler decides, not where each tap crosses. ``benches/sampler_offset.py`` measures that decision offset for ``tdc_samp_dff_1`` over device mismatch at tt, 1.8 V and 25 C. The offset of one sampler in one mismatch sample is the time by which D must lead CLK, 50% to 50% at the pins, for Q to take the new value of D. The bench finds it by bisection to 0.1 ps, gives its mean and spread over the samples, and compares the spread with an estimate built from single-device sensitivities. It writes the figures to ``build/sampler_offset/sampler_offset.json`` and the table to ``build/sampler_offset/sampler_offset.txt``.

::

    python3 benches/sampler_offset.py [--netlist SAMPLER.spice] [--samples 74] [--seed 1] [--workers N] [--no-limit]

``make sampler-offset`` runs the library's sampler as ``signoff extract`` writes it with wire resistance (``build/extracted/tdc_samp_dff_1.spice``), and ``make check`` includes it. ``make sampler-offset-kit`` runs the kit's ``sky130_fd_sc_hd__dfxtp_1``, extracted the same way by ``signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1``, into ``build/sampler_offset_kit/``. ``make sampler-sizing-study`` runs the sizings of the sampler (Sizing, in the cells document).

Testbench
---------

Each sampler of a deck has a tap and a CLK driver of its own, so that its search can move its D edge alone.

==================  ==================================================================================
element             value
==================  ==================================================================================
D                   a ``dly_inv_4`` tap driven by a ``dly_nand2_1`` from a 40 ps ramp, loaded by the next slice (``dly_nand2_1`` into ``dly_inv_4``), 2.424 fF of tap wiring and 0.375 fF on each NAND output, the routed block's means at ``e3fd988``
CLK                 a ``dly_inv_4`` from a 40 ps ramp, loaded by 18 fF, which gives 63 ps (20% to 80%) at tt
Q                   2 fF
state before CLK    Q at the old value of D, held through the operating point on the input of the inverter that drives Q
read                Q, 600 ps after CLK crosses 50%
run                 1.05 ns, at most 10 ps a step, ngspice's KLU solver
models              ``tt_mm`` section of the kit, cut to the transistors that the deck names
==================  ==================================================================================

The bench takes STOP to reach every sampler with a slew of 60 ps (20% to 80%) at tt, the CLK ramp of the sampler bench, and fails when its CLK slew lies more than 10% from it. ``buf_8`` is not drawn yet, so the figure is still to be held against the slew that it gives.

The line's taps rise on a rising START, so the offset on a rising D is the one that sets the code. The falling D is measured as well, on a sampler of its own in the same deck. Each test starts from Q at the old value of D. A first CLK pulse that loaded the old value instead left the rising-D offsets 2 to 4 ps away from those of a run that waited 0.9 ns rather than 0.55 ns after the loading edge, because the slave had not settled. Holding the input of Q's driver through the operating point gave the same offsets with the CLK edge at 0.35 and at 0.8 ns. Q is read 600 ps after CLK, beyond the drawn cell's clock to Q of 350 and 456 ps.

The largest time step of 10 ps moved the offsets of twelve samplers by 0.4 ps or less from a run at 2 ps, against spreads of 5 to 18 ps, and took 40% of its time. A step of 20 ps moved them by up to 1.3 ps.

Search
------

The search variable is the lead of the D source's edge over the CLK source's edge. A test passes when Q has taken the new value at the read time. Each search tries both ends of its bracket first. While the two agree, the bracket doubles in width away from them and keeps the end that it already knew. Once they differ, the bracket is halved until it is 0.1 ps wide. A search fails the run when it needs more than 24 steps, when a test passes at the lower end and fails at the upper one, or when its bracket grows past leads of -300 to 310 ps, which keep the D edge inside the run.

The nominal search starts from 0 to 200 ps. Every mismatch search starts from the nominal lead of its edge, 12.8 ps to either side, and a sensitivity search 6.4 ps to either side. A search then takes about ten transients. The offset at the pins is the CLK crossing less the D crossing of the search's last transient, moved by the difference between the lead found and the lead of that transient, since D moves one for one with its source.

The runs go through ngspice's shared library (``libngspice``, ``benches/ngspice_shared.py``), which lets the bench alter each D source and run the next transient in the same process without loading the models again. A process holds one circuit, so every run has a process of its own, with one ngspice thread. A deck holds two samplers, one on each edge. A transient costs more per sampler as a deck holds more of them (0.25, 0.34 and 0.47 s a sampler for 2, 4 and 8 samplers of the capacitance-only twin), so more samplers a deck would save nothing.

Figures and cross-check
-----------------------

Every mismatch sample parses the deck again from its own seed (``setseed`` and ``mc_source``), and the two samplers of the deck draw their own values. The bench reports, for each edge, the nominal offset, the mean, sigma, least and greatest offset, and the metastable count, which is how many of the final search points left Q further than 10% of the supply from both rails at the read time. The width of code i moves by o\ :sub:`i` - o\ :sub:`i-1`, so the offset adds sqrt(2) sigma to the spread of each code width, in quadrature with the stage's.

The sensitivity estimate shifts the threshold of one device at a time by its sigma, through a source in series with its gate in a copy of the sampler that carries that one source, and adds the offset changes in quadrature. A device whose drain is its source carries no current and is left out (the four isolating pMOS). The threshold sigma of each device size is the spread of its gate voltage at constant current over 500 copies, as in the stage mismatch bench. The estimate must agree with the Monte Carlo sigma within 25% on both edges. The agreement is decided when three standard errors of the sigma fit inside that band, which takes 73 offsets an edge, and the bench runs 74 samples. An undecided or failed agreement fails the bench.

The library's sampler must also hold its offset sigma at tt to 5.6 ps on a rising D and 10.4 ps on a falling D. These limits are 5% above the sigmas of the run that chose its sizing. ``--no-limit`` leaves them out for another cell or sizing. The limit is the bench's own and not a ``[[spec]]`` row of ``signoff/beadline.toml``, for the reason given in the cells document (Decision offset).

Results
-------

The library's sampler is the redrawn one, in a run of ``python3 benches/sampler_offset.py --workers 4`` at ``36a5a7d``. The first drawing, as ``make sampler-sizing-study`` runs it, and ``dfxtp_1``, as ``make sampler-offset-kit`` runs it, are runs at ``6557ea8``, with the block's tap wiring of ``e3fd988`` (2.424 fF against 2.447 fF since).

=========================  =====  ==================  ==================  ==================
figure                     unit   ``tdc_samp_dff_1``  first drawing       ``dfxtp_1``
=========================  =====  ==================  ==================  ==================
nominal offset, D rise     ps     64.51               76.24               40.88
nominal offset, D fall     ps     31.86               87.36               83.79
mean offset, D rise        ps     63.35               76.54               40.16
mean offset, D fall        ps     33.05               91.25               85.06
sigma, D rise              ps     5.33                8.70                6.40
sigma, D fall              ps     9.91                17.62               10.37
least and greatest, rise   ps     50.50 to 76.44      47.97 to 94.37      25.65 to 54.23
estimate / sigma, rise            1.015               0.912               0.925
estimate / sigma, fall            0.863               1.001               0.831
metastable, rise and fall         65 and 74 of 74     73 and 74 of 74     55 and 52 of 74
=========================  =====  ==================  ==================  ==================

Near its decision point the sampler resolves slowly, because CK, CKB and SB run the length of the cell with their wire resistance, so nearly every final point leaves Q between the rails 600 ps after CLK. The bisection still places the point to 0.1 ps, because Q at the read time moves monotonically with the lead. A test deck that steps D in 0.5 ps and reads Q finds the same flip within the step.

The library's sampler took 170 s on four workers, the first drawing 174 s on four and ``dfxtp_1`` 199 s on three, on the development machine with other runs beside them. The library's run in CI is in the CI times document.
