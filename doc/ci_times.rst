CI times
========

The times below were measured with ``.ci/run`` on a clean clone with an empty HOME, limited to two cores (``taskset -c 0,1``), at ``f37fb28`` on the development machine with nothing else running, and compared with the same run at ``8e0dc09``. The run at ``9db23a0``, after the sampler offset bench landed and the sampler was redrawn, was limited to cores 2 and 3 while another clean-clone run held cores 0 and 1. The budget is the architecture's, for two cores. Stages that are not built yet have no time. The install time is that of a machine whose Debian packages, pytest and pytest-xdist are already installed. A new machine adds their download.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - stage
     - budget (2 cores)
     - ``f37fb28``
     - ``8e0dc09``
     - ``9db23a0``
   * - install (apt and pip) and build
     - 2 min
     - 68 s
     - 89 s
     - 103 s
   * - generate and stream the seven cells, extract (the extraction is in the unit test line)
     - 1 min
     - 4 s
     - 6 s
     - 6 s
   * - unit tests (ctest, 318 tests, and pytest on both cores, 680 tests), extraction of the cells, their twins and the block included
     - 3 min
     - 97 s (ctest 7 s, pytest 77 s)
     - 338 s (pytest on one core)
     - 168 s (ctest 8 s, pytest 141 s, 731 tests)
   * - measure and write two corners (``make lib``)
     - 7 min
     - 18 s
     - 91 s
     - 19 s
   * - place and route the delay line with its samplers (``make block``)
     - 1 min (for ``tdc16``)
     - 9 s
     - 11 s
     - 10 s
   * - ``signoff run signoff/beadline.toml``, seven cells, the routed block, nine faults
     - 3 min
     - 84 s
     - 115 s
     - 96 s
   * - stage Monte Carlo with its stand-in check (``make stage-mc``), the sampler bench (``make sampler``) and the sampler's offset bench
     - 7 min
     - 179 s (70 s and 109 s, offset bench not built)
     - 2040 s (1808 s and 232 s)
     - 790 s (321 s, 181 s and 288 s)
   * - synthesised comparison flow
     - 4 min
     - not built
     - not built
     - not built
   * - ``signoff run signoff/tdc16.toml``
     - 14 min
     - not built
     - not built
     - not built
   * - ``signoff run signoff/tdc_hd.toml``
     - 11 min
     - not built
     - not built
     - not built
   * - whole ``.ci/run``
     - 53 min
     - 459 s
     - 2690 s
     - 1192 s

Most of the time saved came from three changes. The stage bench's taps carry a capacitor of the sampler's D charge in place of the sampler extracted with wire resistance, checked against the full sampler on ten paired seeds (stage mismatch bench document, Tap load). Every ngspice deck of the benches and the characteriser loads a copy of the kit's model section cut to the transistors that it names, which loads in about 1 s where the whole section takes about 9 s. pytest runs its tests on both cores (pytest-xdist).

The stage Monte Carlo and the sampler bench together took 179 s, inside the 5 minutes that leave the sampler's offset bench its share of the 7 minutes. The same run at ``a98203b``, after a change to the tap wiring script alone, took 492 s in all and 223 s for the two benches (79 s and 144 s), and at ``70ebbb7``, after the block scripts shared their DEF reading, 605 s in all, 133 s of unit tests and 247 s for the two benches (94 s and 153 s), and at ``4074e63``, after a change to the sampler bench's corner table alone, 710 s in all and 313 s for the two benches (120 s and 193 s). In that run every line was slower, the build 94 s against 62 to 88 s and sign-off 111 s against 79 to 94 s, so the host ran slower, and the two benches passed their 5 minutes by 13 s. The lines vary by up to half from run to run, so the benches hold no margin on a slow host, and the overrun stands in ``signoff/pending``. Within sign-off, the ``faults`` check took 55 s. It includes ``arc_table_copied``, whose copy is rebuilt by ``make lib-write lib-views`` in under a second (R9), and ``en_left_to_abutment``, whose copy runs ``make block`` again.

At ``9db23a0`` the three benches took 790 s, 13.2 minutes against the 7 of the budget, and the overrun stands in ``signoff/pending``. The offset bench took 288 s for 1041 transients of two samplers: 74 offsets of each edge, the count that decides its agreement with the sensitivity estimate, and 28 devices of the estimate, each search about ten transients. The redrawn sampler's wider D inverter puts the capacitor of its D charge 0.81% from the full sampler at tt, outside the stand-in check's 0.5%, so the stage bench now carries the capacitance-only twin on its taps, and it took 321 s where the capacitor had taken 70 to 120 s. The sampler bench took 181 s. The whole run took 20 minutes, inside the 60 that CI allows. A second run at ``758b1f4``, on cores 0 and 1 with nothing else of CI beside it, took 822 s for the three benches (331 s, 183 s and 308 s) and 1238 s in all.

Characterisation
----------------

The measuring step was timed by ``make char-benchmark`` at ``f37fb28`` on the development machine, with nothing else running. It characterises ``inv_1``, ``dly_nand2_1`` and ``dly_inv_4`` at both corners (``tap`` and the fill cells have no signal pin and are not simulated) in 16 ngspice runs: 784 transient points and 16 operating points.

=======  ===========  =================  ===========================
workers  time (s)     per run (s)        at ``980a161`` (s)
=======  ===========  =================  ===========================
1        25.9         1.6                171.8
2        14.4                            74.8
8        5.5                             21.0
=======  ===========  =================  ===========================

A run takes 1.6 s with the cut model section, against 10.7 s at ``980a161``, when loading the whole section took about 9 s of it. The writing step (``make lib-write``) takes 0.3 s.

The architecture allows 7 minutes on two cores for the whole library at both corners, sequential cells included. The other cells are estimated from these runs and from the flip-flop transients of the design review (0.43 s at tt and 0.83 s at ss each, R10), with 1 s of model loading per run:

=========================================  ====  ===========  ==================
cells                                      runs  transients   CPU time (s)
=========================================  ====  ===========  ==================
``inv_1``, ``dly_nand2_1``, ``dly_inv_4``   16    784          26 (measured)
``buf_8``                                  4     196          16
``tiehi``, ``tielo``                       4     none         4
``tdc_samp_dff_1``                         16    804          523
total                                      40                 569
=========================================  ====  ===========  ==================

The flip-flop's runs are clock-to-Q (two tables of 49 points), setup and hold for both data edges (four 3 by 3 tables with eight bisection steps a point) and the minimum pulse width (two searches of eight steps) at each corner. On two workers the total is at least 285 s (4.7 minutes), inside the budget. The longest run, an ss constraint table of about 60 s, is short enough that two workers stay busy to the end. The flip-flop takes 92% of the estimate, so its constraint searches are where time must be saved if its transients are slower than the review measured.
