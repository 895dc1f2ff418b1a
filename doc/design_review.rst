Design review
=============

The findings below come from the review of the architecture (R1 to R13), from a second reading of the plan (P1 and P2), from the review of steps 4 to 6 and of the first cells against the kit's (B1 to B8), from the review of the sampler step (S1 to S4), and from the review of steps 6 and 7 (T3 and T5, the two of T1 to T5 whose parts are built). Each row gives the failing case, how much it matters, the fix in the design or the reason there is none, and the test or run that covers it. A part that is not built yet says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A dummy NAND with EN on tiehi and EN_TOP on tielo fights through its own bus column and leaves EN between the rails.
     - degrades DNL; blocks clearing
     - Both dummies are slices on the EN bus. Tie cells drive only spare inputs.
     - Not built: the ``tdc16`` schematic and its LVS, and a bench with EN low (``plan:block:tdc16``, ``plan:bench:en_low_clear``).
   * - R2
     - Poly pads on stripes 0.46 um apart are 0.19 um apart, under poly.2.
     - blocks the mission
     - Gate contacts in two rows (tracks 5 and 7), alternating between neighbouring stripes. A poly-pad occupancy rule. The largest fingers are derived from the rows.
     - The ``RouterPolyPad`` unit tests, on each side of poly.2. ``inv_1``, ``dly_nand2_1`` and ``dly_inv_4`` generated and passing ``signoff run``.
   * - R3
     - The flow buffers every port and resizes after synthesis, so the routed hd TDC holds cells that its synthesised netlist lacks.
     - blocks the comparison
     - ``DONT_BUFFER_PORTS = 1``, repairs skipped, stages dont_touch.
     - Not built (``plan:study:tdc_hd``, ``plan:study:stage_count_test``).
   * - R4
     - Stage 0 is timed from the bench's own ramp, and one START edge gives one sense.
     - degrades DNL
     - A leading dummy stage, and rising and falling START edges.
     - Not built (``plan:bench:stage_delay``, ``plan:test:dnl_inl_hand``).
   * - R5
     - The A and B tables of a two-high stack differ by a few percent, so ``arcs`` may pass an EN table copied from A.
     - degrades a result
     - The fault runs as soon as Liberty exists. A survivor is a listed miss.
     - The ``arc_table_copied`` fault, caught by ``arcs:dly_nand2_1`` in ``signoff run`` at ``e3905b0``. Each table's A-to-EN margin is in the cells document (Arcs from A and from EN).
   * - R6
     - ``lef write`` leaves the rli1 piece of the bus under no PIN or OBS.
     - blocks the mission
     - The stream script adds an li1 OBS over the rli1 rectangle.
     - ``lef:dly_nand2_1`` in ``signoff run signoff/beadline.toml`` (passes with the obstruction), and the ctest ``Stream.ResistorObstruction``, which finds exactly the rli1 rectangle as an li1 obstruction in the LEF.
   * - R7
     - Generators wrote into the committed folders, so ``rebuilt`` compared a view with itself.
     - degrades a result
     - Every generator writes under ``build/``. ``make views`` copies the views, and ``[[rebuilt]]`` pairs the two.
     - ``rebuilt`` in ``signoff run signoff/beadline.toml``, and the planted fault ``stale_view``, which it catches.
   * - R8
     - A diffusion contact on the outermost track puts diffusion 0.105 um from the side, and two such cells abutted break diff/tap.3.
     - blocks abutment and routing
     - Diffusion keeps 0.135 um from each side. The first contact column is vertical track 1, and the shape check enforces the keep-out.
     - The ``CheckKeepOut.DiffusionLeft*`` and ``CheckKeepOut.DiffusionRight*`` unit tests, on each side of the keep-out. ``abutment`` in ``signoff run``.
   * - R9
     - Rebuilding the Liberty fault with the whole characterisation puts CI at about 67 minutes.
     - blocks CI
     - A measuring and a writing step. The fault rebuilds with ``make lib-write``.
     - The ``faults`` check time in the CI times document, with ``arc_table_copied`` rebuilt by ``make lib-write lib-views``.
   * - R10
     - 7 by 7 constraint tables with bisection take 20 to 38 minutes for the flip-flop alone.
     - blocks CI
     - 3 by 3 constraint tables, each search started within 64 ps of its neighbour.
     - The characterisation benchmark of the four first cells in the CI times document, with the projection for the flip-flop. The constraint tables are not built (``beadline:arcs:tdc_samp_dff_1/*``).
   * - R11
     - 30 Monte Carlo samples for each macro do not fit the sign-off budget.
     - blocks CI
     - 16 samples for each macro in CI, cut first and listed when over budget.
     - Not built (``plan:bench:line_mc``).
   * - R12
     - Two mcons on adjacent tracks are 0.17 um apart (mcon.2), and met1 pads of two nets on adjacent tracks are 0.11 um apart (met1.2).
     - degrades a result
     - Occupancy rules for mcon against mcon of any net, and for pads of other nets.
     - The ``RouterMcon`` and ``RouterMet1Pad`` unit tests, on each side of mcon.2 and met1.2. ``RouterRegression.TwoMconsOfOneNetOnAdjacentTracks`` for two cuts of one path.
   * - R13
     - A Monte Carlo cross-check within a factor of two cannot catch a factor of two.
     - degrades a result
     - A sensitivity estimate from extra simulations, within 25%.
     - ``make stage-mc``, part of ``make check``, fails outside 25% or when its sample count leaves the result undecided. Over the eight sizings of ``make stage-sizings`` at ``44c4834``, with the routed block's wiring and the sampler's load, the estimate is 0.86 to 0.97 of the Monte Carlo sigma (stage mismatch bench document).
   * - P1
     - No bench clocks STOP or reads Q. With taps 80 ps apart and STOP reaching bits 8 to 15 20 ps later than bits 0 to 7, the step from bit 7 to 8 is 60 ps (a DNL of -0.25 LSB) and the benches report 0. Sampler offset and a reversed Q order pass as well.
     - degrades a result
     - A bench for both macros that steps STOP through the line and takes DNL and INL from the STOP times at which each bit changes, mismatch samples included.
     - Not built (``plan:bench:stop_sweep``).
   * - P2
     - A poly licon on track 7 ends at y = 2.635 um, and psdm drawn from 2.72 um is 0.085 um from it, under licon.9 (0.11 um). The case held: a scratch ``inv_1`` with its gate contact on track 7 and psdm from 2.72 um passed ``signoff run --only drc``.
     - breaks licon.9 in every cell, unseen
     - psdm starts at 2.775 um, 0.14 um from the licon and still 0.125 um around p-diffusion at 2.90 um. licon.9 is in the shape check.
     - The template refuses a psdm edge under licon.9. The ``CheckSeparation.PolyContactToPsdm*`` unit tests. ``signoff`` cannot judge it (``kit:drc:licon.9``).
   * - B1
     - With alternate flips the EN bus of 18 slices passes 18 rli1 segments, and a block netlist that leaves EN_TOP open or leaves EN to abutment fails the block's LVS.
     - blocks ``routed``
     - EN and EN_TOP of every slice on the one net EN in both block netlists, routed by the block router. The first block is a three-row stack.
     - ``signoff run signoff/beadline.toml --only routed`` on the three-row stack (``make stack3``) and then on the delay line at ``9bb5d63``, both passing, and ``routed`` in every full run since. The fault ``en_left_to_abutment``, which leaves EN to abutment and is caught by ``routed`` in LVS. The ``tdc16`` netlists are not built (``plan:block:tdc16``).
   * - B2
     - OpenROAD's Verilog reader stops on a parameter header and a generate loop, and Yosys ``opt_clean`` deletes spares, ties and dummy flip-flops.
     - blocks both blocks
     - Yosys elaborates with ``hierarchy -chparam``, ``flatten`` and ``write_verilog -noattr`` and no ``opt`` pass. A test counts the flat netlist's instances.
     - ``tests/python/test_block_netlist.py``, which elaborates the delay line and refuses a copy with an instance missing, one extra, the load missing, a slice's A from the wrong tap, two taps exchanged or a bus pin off EN. ``block/netlist.py`` runs the same check in ``make block``. ``tdc16`` is not built (``plan:block:tdc16``).
   * - B3
     - A Monte Carlo run of the line with a flip-flop on every tap takes 113 s, so 16 samples and three corners do not fit the budget.
     - breaks the CI budget
     - The CI sample count is set from the first measured run, at no fewer than 8, and a count below 16 is listed.
     - Not built (``plan:bench:line_mc``).
   * - B4
     - When the block fails to route, ``make`` stops before ``signoff`` writes a verdict.
     - blocks CI reporting
     - The block target writes its DEF and report and fails only on a tool error, and ``make check`` always runs ``signoff``.
     - A scratch run of ``make check`` at ``e6122a8`` with a met1 obstruction added over A in the LEF of ``dly_inv_4``. The router stopped with DRT-0073 (no access point for A), ``make block`` wrote the DEF, the GDS and ``delay_line.route.rpt`` and succeeded, and ``signoff`` ran and failed ``routed`` in LVS. A second scratch run with the detailed router held to its first pass (``-droute_end_iter 0``) left 7 violations, which the summary counted and the KLayout deck found again (7 of m1.2).
   * - B5
     - ``inv_1`` had its devices against the rails, so its poly and output wire crossed the row: 0.65 and 0.61 fF on A and Y against the kit's 0.32 and 0.39 fF.
     - degrades every cell's delay and energy
     - Device rows against the gate-contact rows (n-diffusion top at 1.595 um, p-diffusion bottom at 2.90 um), sources strapped to the rails.
     - The wiring capacitance table of the row template document (``benches/wiring_cap_compare.sh`` at ``83bca3a``: 0.325 and 0.340 fF, 1.02 and 0.87 times the kit's), checked against the hand estimate. ``Template.NmosTop*`` and ``Template.PmosBottom*`` on each side of the derived edges.
   * - B6
     - Stripes between the tracks made every cell N + 3 sites wide.
     - degrades area
     - Stripes on the tracks and contacts midway, so N stripes take N + 2 sites.
     - ``inv_1`` in three sites (``inv_1.area_um2`` = 7.5072 in ``signoff run``). ``nand2_four_sites`` accepted and ``columns_exceed_sites`` refused among the reader cases. ``Placer.SingleFingerStaysWhole`` for the stripe position.
   * - B7
     - A tapered buffer, a row that breaks, a dummy gate on a rail and a fill cell were refused.
     - degrades the sampler and the delay stage; blocks ``fill_1`` and ``fill_4``
     - Breaks, own widths at a shared contact (one more site), rail-tied gates and fill cells in the slice format.
     - ``PlacerBreak``, ``PlacerStep``, ``GeneratedCell.GatesTiedToTheirRailsPassShapeCheck`` and ``GeneratedCell.FillCellsHoldNoDeviceAndAreSpacers``, with the ``break_*``, ``width_step_*`` and ``gate_tied_*`` cases on each side of their limits. ``fill_1`` and ``fill_4`` in ``signoff run``. A scratch sign-off of a buffer with a width step, a NAND2, two inverters on a broken row, a tie cell and a latch passed ``drc``, ``lvs``, ``pex``, ``lef`` and ``abutment``; the buffer without the extra site failed poly.4.
   * - B8
     - The n-well of a tapless cell carried no label, so the resistance extraction refused ``inv_1``.
     - degrades every delay figure
     - VPB on the n-well and VNB on a pwell region of every cell with devices, bodies on them in the schematics, ``parasitics = "rc"`` for the library.
     - ``pex`` with rc on every cell in ``signoff run signoff/beadline.toml``. ``GeneratedCell.BodyPortsOnEveryCellButTheTap``.
   * - S1
     - Crossed transmission-gate pairs need an isolation on each side, and with breaks the sampler is 24 sites, so a row with the tap at its left end is 34 sites and fails LU.2 and LU.3 (reach 15.0 um).
     - blocks the block's DRC; degrades area
     - The tap stands between ``dly_inv_4`` and the sampler. Rail-tied isolation in one site, and an area goal against ``dfxtp_1``.
     - ``routed`` in ``signoff run signoff/beadline.toml`` at ``d0e04a8``: Magic's full DRC (``drc(full)``) and the KLayout deck find no violation in the block, whose rows hold the tap between the inverter and the sampler. The sampler is 20 sites with four stripes on VGND that isolate one row each and one break, and ``goals`` passes its area (50.048 against at most 50.05 um2) in the same run. The split column is in the slice format with the ``PlacerSplit`` tests on each side of poly.2 at the cut and between the pads of a split stripe and its neighbour's, but no 19-site order of the sampler with it routed (cells document, Sampler). The redrawn sampler of 26 sites passed ``routed`` and ``goals`` (65.062 against at most 65.07 um2) in ``signoff run signoff/beadline.toml`` at ``3510461``.
   * - S2
     - The constraint search started within 64 ps of its neighbour, where the kit's tables jump by up to 621 ps.
     - breaks the characterisation budget or writes wrong tables
     - Start from the neighbour shifted by the change in ramp length, check both ends, widen by doubling, bisect to 1 ps.
     - Not built (``beadline:arcs:tdc_samp_dff_1/*``).
   * - S3
     - The kit's minimum pulse widths fail ``signoff``'s test as too large.
     - blocks ``arcs`` of the sampler
     - Pulse width by the same pass rule and bisection, in ``signoff``'s event order.
     - Not built (``beadline:arcs:tdc_samp_dff_1/*``).
   * - S4
     - The sampler's offset spread adds sqrt(2) sigma to a code width, not sigma.
     - degrades a result
     - The flip offset of each mismatch sample, added in quadrature as sqrt(2) sigma, cross-checked against a sensitivity estimate within 25%.
     - ``make sampler-offset`` (``benches/sampler_offset.py``, in ``make check``): 74 offsets an edge, which decide the agreement, and the bench fails an undecided or failed agreement. The search, the least and greatest offset, a missing or garbled netlist and one nominal offset against a deck that steps D by 0.5 ps are tested in ``tests/python/test_sampler_offset.py``. The estimate is 1.015 (rise) and 0.863 (fall) of the Monte Carlo sigma of the library's sampler at ``36a5a7d`` (sampler offset bench document).
   * - T3
     - The stand-in load of the stage bench was to be checked against the full sampler on the same seeds, but the samplers sat between the slices and shifted the mismatch draws, so the per-sample differences spread by 2.27 ps and the check needed 73 samples of the full sampler.
     - breaks the budget
     - The samplers (or the stand-in capacitors) follow every slice in the deck, so the slices draw the same values whatever the load, and ten seeds decide the check.
     - ``test_samplers_follow_every_slice``, ``test_twin_pairs_with_the_full_sampler`` and ``test_capacitor_pairs_with_the_full_sampler`` in ``tests/python/test_stage_mc.py``. On the first seed the capacitance-only twin of the sampler and the capacitor of the sampler's D charge shift the rise and fall delays by the same amount as the full sampler, to within 0.001 ps for the twin and 0.049 ps for the capacitor, which does not follow the sampler's own mismatch. The stand-in check of ``make stage-mc`` pairs ten seeds in every run (stage mismatch bench document, Tap load).
   * - T5
     - The sampler's decision-offset spread was about 11.4 ps at tt against 0.69 ps for the stage delay, so each code width spread by about 16 ps, and the sampler's devices were at the least width with no Monte Carlo behind them.
     - degrades the main result
     - The sampler sized by a Monte Carlo run of five sizings of the D inverter and the master latch, chosen for the least code-width spread for the slice's area, with the bench's own limit on its offset sigma.
     - ``make sampler-sizing-study`` at ``6557ea8`` (cells document, Sizing). The sampler was redrawn with its D inverter and master latch at 1.10 and 0.84 um, 26 sites, and its offset sigma on a rising D fell from 8.70 to 5.34 ps. ``make sampler-offset`` holds it to 5.6 ps in ``make check``.
