Cells
=====

Every cell is drawn by ``beadline`` from ``cells/NAME/NAME.slice`` on the row template and signed off by ``signoff run signoff/beadline.toml``. The schematics (``cells/NAME/NAME.spice``) are written by hand.

==================  =====  ========  ===========  ========================================
cell                sites  width     area         function
==================  =====  ========  ===========  ========================================
``inv_1``           3      1.38 um   7.507 um2    Y = !A
``tap``             1      0.46 um   2.502 um2    n-tap to VPWR, p-tap to VGND
``dly_nand2_1``     5      2.30 um   12.512 um2   Y = !(A & EN), with the enable bus
``dly_inv_4``       4      1.84 um   10.010 um2   Y = !A
``tdc_samp_dff_1``  26     11.96 um  65.062 um2   Q = D at the rising edge of CLK
``fill_1``          1      0.46 um   2.502 um2    none
``fill_4``          4      1.84 um   10.010 um2   none
==================  =====  ========  ===========  ========================================

The areas are the ``area_um2`` figures of ``signoff run signoff/beadline.toml`` at ``3be170a``, and that of ``tdc_samp_dff_1`` at ``3510461``.

Delay stage
-----------

A stage of the delay line is ``dly_nand2_1`` followed by ``dly_inv_4`` in one row. The NAND passes the chain when EN is high and clears it when EN is low. The inverter drives the tap, the next slice's NAND and the sampler.

.. list-table:: Ports of ``dly_nand2_1``
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - place
   * - A
     - input
     - chain input, vertical track 0 at track 7
   * - EN
     - input
     - bus column on vertical track 4, bottom edge to y = 2.72 um
   * - EN_TOP
     - input
     - the same column from y = 3.06 um to the top edge
   * - Y
     - output
     - vertical track 3 at track 6
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well and pwell

.. list-table:: Ports of ``dly_inv_4``
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - place
   * - A
     - input
     - vertical track 1 at track 6
   * - Y
     - output
     - chain output, vertical track 3 at track 8
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well and pwell

The chain pins are A of the NAND on track 7 and Y of the inverter on track 8. With rows flipped in turn, a pin on track j of one row lies on track 15 - j of the next, so the hop from Y to the next row's A is 16 tracks (5.44 um) in either orientation. Track 8 is free beside the inverter's output only because its outer diffusion contacts are Y, with VPWR and VGND in the middle. A pin on track 8 beside a supply contact column would meet the contact's li1, which starts at y = 3.065 um.

EN enters at the bottom edge and EN_TOP leaves at the top edge of one li1 column, 0.29 um wide, with an rli1 piece between them (0.29 by 0.34 um, about 14 ohm at the typical 12.2 ohm per square). The schematic lists it as ``R0 EN EN_TOP sky130_fd_pr__res_generic_l1 w=0.29 l=0.34``. The EN gate is joined to the EN part on li1. In a block, EN and EN_TOP of every slice are one net and the router shorts each resistor. ``signoff/beadline.toml`` gives the cell ``legal = "!(EN ^ EN_TOP)"``, so that ``logic`` drives the two together. In ``cells/dly_nand2_1/dly_nand2_1.toml``, EN_TOP has ``follows = "EN"``, so the characteriser drives it with EN, and in the Liberty and the Verilog it is an input with a capacitance and no arc.

Device sizes
~~~~~~~~~~~~

=================  ========  ==========  ==========  ========  =============================
cell               device    W (um)      L (um)      fingers   note
=================  ========  ==========  ==========  ========  =============================
``dly_nand2_1``    nMOS A    1.36        0.15        1         next to Y
``dly_nand2_1``    nMOS EN   1.36        0.15        1         next to VGND
``dly_nand2_1``    pMOS A    2.04        0.15        1
``dly_nand2_1``    pMOS EN   2.04        0.15        1
``dly_inv_4``      nMOS      2 x 1.30    0.15        2         VGND in the middle
``dly_inv_4``      pMOS      2 x 2.00    0.15        2         VPWR in the middle
=================  ========  ==========  ==========  ========  =============================

The sizes come from the stage mismatch bench (``benches/stage_mc.py``), which runs a stage on the extracted cells between a driver slice and the next slice, with the routed block's wiring on each tap (2.424 fF) and NAND output (0.375 fF) and the sampler's load on each tap. The comparison below is ``make stage-sizings`` at ``44c4834``, 1000 mismatch samples of each sizing at tt, 1.8 V and 25 C. The sampler's load is a capacitor of the D charge of its first drawing (1.727 fF), checked against the extracted sampler on ten seeds, except for the smaller inverter, where the capacitor lies 0.53% from the sampler and the sampler's capacitance-only twin stands in. The stage mismatch bench document gives the testbench and every figure.

==============================  ===========  =============  ===============  ======
NAND (pMOS / nMOS W, um)        inverter     stage (ps)     sigma (ps)       sigma
                                                                             / mean
==============================  ===========  =============  ===============  ======
1.26 / 0.84                     dly_inv_4    115.89         1.44             1.24%
1.65 / 1.10                     dly_inv_4    101.40         0.95             0.94%
1.26 / 0.84, L = 0.25 um        dly_inv_4    170.69         1.72             1.01%
2.04 / 1.36 (``dly_nand2_1``)   dly_inv_4    94.60          0.75             0.80%
2.04 / 1.36                     2 x 1.5/1.0  93.65          0.78             0.83%
2.04 / 1.36                     3 x 2.0/1.3  99.57          0.82             0.82%
==============================  ===========  =============  ===============  ======

The spread falls and the stage gets faster as the NAND widens, up to the largest nMOS finger of the template (1.36 um), which ``dly_nand2_1`` uses. A wider NAND would split each column into three fingers and take at least eight sites instead of five. A longer channel matches better than the 0.84 um NAND it starts from, but it slows the stage by half and takes two more sites. The inverter's size changes the relative spread by about the sampling error of the sigmas (2%), so ``dly_inv_4`` keeps a drive of 2.6 um nMOS and 4.0 um pMOS, as the kit's ``inv_4``. No other sizing wins with the block's load: the order is the one that the kit's ``dfxtp_1`` D capacitance and a 0.472 fF hop gave at ``72d4158``, and every stage is 5.5% to 8.4% slower.

With the redrawn sampler (Sampler, Sizing), whose D pin takes 3.01 fF, the library's stage is 97.14 ps with a sigma of 0.77 ps (0.80%) in ``python3 benches/stage_mc.py`` at ``36a5a7d``, 2.6 ps slower than with the first drawing and the block's earlier wiring, at the same relative spread. The sizings above were not run again with it.

The Monte Carlo sigma is cross-checked against a sensitivity estimate, the delay change for a one-sigma threshold shift of each device (a source in series with its gate), added in quadrature over the devices of the three slices. The estimate lies between 0.86 and 0.97 of the Monte Carlo sigma for every sizing and edge in the run above, within the 25% that the bench requires.

Extraction
~~~~~~~~~~

``dly_nand2_1`` is signed off with ``parasitics = "c"``, and every other cell with devices with ``"rc"``. The Magic that ``signoff`` runs (8.3.629) stops with a segmentation fault in ``extresist`` on any layout that holds an rli1 resistor. A bare li1 bar with one rli1 piece and two labels fails the same way, so the fault does not depend on the cell. The item stays open in ``signoff/pending`` (``kit:pex:rli1_resistance``). A twin of ``dly_nand2_1`` with EN on an ordinary pin (``benches/sizings/nand_plain.slice``) holds no resistor, and its stage delay is 96.71 ps extracted with resistance against 88.23 ps without, so the capacitance-only extraction of ``dly_nand2_1`` is about 8.5 ps (10%) fast in the stage (``make stage-sizings`` at ``72d4158``).

Arcs from A and from EN
~~~~~~~~~~~~~~~~~~~~~~~

The A input of ``dly_nand2_1`` drives the nMOS next to Y and EN the one next to VGND, so the two inputs have their own tables. The table below compares them (EN less A, over A) at every point of each table, with the number of points at which the two differ by more than the 5% and 2 ps that ``arcs`` allows. It was written by ``python3 char/margins.py dly_nand2_1 A EN`` from the tables of ``make lib`` at ``80e93c1``.

==============  =================  ========  =========  ==============
corner          table              least     greatest   outside 5%
==============  =================  ========  =========  ==============
ss_100C_1v60    cell_rise          +0.9%     +45.3%     34 of 49
ss_100C_1v60    cell_fall          -7.3%     +29.6%     28 of 49
ss_100C_1v60    rise_transition    +0.2%     +35.1%     16 of 49
ss_100C_1v60    fall_transition    -19.6%    +0.1%      18 of 49
tt_025C_1v80    cell_rise          +0.9%     +43.5%     35 of 49
tt_025C_1v80    cell_fall          -7.9%     +29.9%     29 of 49
tt_025C_1v80    rise_transition    -2.6%     +39.2%     19 of 49
tt_025C_1v80    fall_transition    -16.7%    +0.2%      25 of 49
==============  =================  ========  =========  ==============

EN is the slower input at light loads, by up to 45% in ``cell_rise``, and the two come within 2% of each other at the heaviest load. In ``cell_fall`` at slow slews and heavy loads, EN is up to 8% faster than A. The ``arc_table_copied`` fault (``tests/faults/arc_table_copied.patch``) makes the writing step copy the A tables onto EN. In the ``faults`` check of ``signoff run signoff/beadline.toml`` at ``e3905b0`` it is caught by ``arcs:dly_nand2_1``. Run by hand on a copy at the same commit, ``arcs`` failed the EN delay at each of the four corner and edge pairs (by 9.6% to 27.6%) and the EN slew at both tt edges.

Sampler
-------

``tdc_samp_dff_1`` samples one tap of the line at the rising edge of STOP. It is a static master-slave flip-flop with transmission gates and 24 devices. D enters through an inverter (DB), so the tap sees one gate load in both clock phases. CLK drives one inverter (CKB) and CKB a second (CK), so STOP sees one gate load per sampler. The master passes DB to its node M while CLK is low and holds it through MB and F while CLK is high. The slave passes MB to its node S while CLK is high and holds it through SB and G while CLK is low. Q is driven from SB by an inverter of its own, so the load on Q never reaches the slave's loop.

.. list-table:: Ports of ``tdc_samp_dff_1``
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - place
   * - CLK
     - input
     - vertical track 2 at track 7, its gate contact
   * - D
     - input
     - vertical track 6 at track 7, its gate contact
   * - Q
     - output
     - vertical track 0 at track 6
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well and pwell

Stripes
~~~~~~~

The gates of each transmission-gate pair are crossed, so that every stripe carries one clock phase in both rows. In the master, the stripe on CK holds the input gate's pMOS and the feedback gate's nMOS, and the stripe on CKB the other two. Each pair's p row reads DB, M, F and its n row F, M, DB, one unbroken diffusion each, and the slave's pair is the same with MB, S and G. The ends of a pair are crossed as well, so its neighbours share a contact with it in one row only. The other row is isolated by a stripe on VGND, which holds its nMOS off and whose pMOS, on, joins two contacts of one net. The clock inverters face the rest of the cell with outputs that no other device shares, so they stand behind a break in both rows.

=======  =========  =================  =================  ==================================
stripe   gate       pMOS between       nMOS between       device
=======  =========  =================  =================  ==================================
1        SB         Q, VPWR            Q, VGND            output inverter
2        CLK        VPWR, CKB          VGND, CKB          first clock inverter
break
3        CKB        CK, VPWR           CK, VGND           second clock inverter
4        D          VPWR, DB           VGND, DB           input inverter (wide)
5        VGND       DB, DB             DB, F (off)        isolation
6        CK         DB, M              F, M               master input pMOS, feedback nMOS (wide)
7        CKB        M, F               M, DB              master feedback pMOS, input nMOS (wide)
8        VGND       F, F               DB, F (off)        isolation
9        MB         F, VPWR            F, VGND            master feedback inverter (wide)
10       M          VPWR, MB           VGND, MB           master forward inverter (wide)
11       VGND       MB, MB             MB, G (off)        isolation
12       CKB        MB, S              G, S               slave input pMOS, feedback nMOS
13       CK         S, G               S, MB              slave feedback pMOS, input nMOS
14       VGND       G, G               MB, G (off)        isolation
15       SB         G, VPWR            G, VGND            slave feedback inverter
16       S          VPWR, SB           VGND, SB           slave forward inverter
=======  =========  =================  =================  ==================================

Every gate on VGND is contacted below its nMOS and strapped to the rail (the beadline tool document, Diffusion rows), so the four isolating stripes take neither contact row and need no route. The stripes marked wide carry 1.10 um pMOS and 0.84 um nMOS (Sizing), and the others 0.55 and 0.42 um. Each of the six places where a row changes width at a shared contact takes a site, so the 16 stripes and the break take 26 sites (11.96 um). The schematic lists the eight devices of the isolating stripes beside the 24 of the flip-flop, because the layout holds them.

In the first drawing, with every device at the least width, a split stripe with its pMOS on VPWR and its nMOS on VGND would have isolated the clock inverters in one site instead of the break's two, for 19 sites in place of 20. Its pMOS half must take the upper contact row (track 7), which leaves both neighbours the lower one. In scratch runs of ``beadline`` while the cell was designed (not committed), none of the 1152 orders of the ten groups of stripes that need five isolations and at most one split stripe routed in 19 sites with the template's costs, with four to twelve pin places for each order, and none of the first 902 routed with the retry costs as well. With a break in place of the split stripe (20 sites), the best orders left one net open with the template's costs, and the order above routed with the retry costs (the beadline tool document, Router). The pin places are those of that order, and the redrawn cell keeps both. The redrawn cell routes with the template's costs.

Area
~~~~

The sampler is 26 sites, 65.062 um2, 3.25 times the 20.02 um2 of ``sky130_fd_sc_hd__dfxtp_1``, whose row is half as tall. The ``[[goal]]`` of ``signoff/beadline.toml`` holds ``tdc_samp_dff_1.area_um2`` to at most 65.07 um2, and ``goals`` passed in ``signoff run signoff/beadline.toml`` at ``3510461``. The first drawing was 20 sites (50.048 um2) under a goal of 50.05 um2. The goal was set again from the redrawn layout because the offset bench chose wider devices for the D inverter and the master latch, which cost the six sites of their width steps (Sizing). With breaks alone the first drawing would have taken 24 sites.

Device sizes
~~~~~~~~~~~~

The D inverter and the four stripes of the master latch (CK, CKB, M and MB) carry 1.10 um pMOS and 0.84 um nMOS, and every other device 0.55 um pMOS and 0.42 um nMOS, the least that diff/tap.2 allows. Every gate is 0.15 um long.

* The decision offset is set in the D inverter and the master latch, and its spread over mismatch sets the spread of the code (Decision offset). Their size comes from the sizing study below.
* The first clock inverter is the only load on STOP and stays at the least width. The CLK pin takes 1.72 fF after extraction, so the 18 samplers of the line put 31.0 fF on STOP, against 36.5 fF with ``dfxtp_1``.
* The D pin takes 3.01 fF, against 1.73 fF in the first drawing and 1.83 fF for ``dfxtp_1`` on the same bench, and it loads every tap of the line beside the next stage's A pin.
* The slave and the output inverter stay at the least width. Clock to Q only delays the moment at which the code can be read. It is the same for every bit of the line and does not enter the width of a code.

Sizing
~~~~~~

``make sampler-sizing-study`` generates the four sizings of ``benches/sampler_sizings/`` (``make sampler-sizings``), and runs the offset bench and the sampler bench at tt on each and on the library's sampler, all extracted with wire resistance. ``benches/sampler_sizing.py`` weighs them. A code width is one stage delay plus the difference of two neighbouring offsets, so its sigma is sqrt(s\ :sup:`2` + 2 o\ :sup:`2`), with s the stage's sigma (0.747 ps, ``make stage-mc``) and o the offset sigma on a rising D. Mismatch falls as the square root of the area, so the sizings are compared by that sigma times the square root of the slice's area, the sampler with ``tap``, ``dly_nand2_1`` and ``dly_inv_4`` (10 sites). The figures are the runs at ``6557ea8``, when the library's sampler was still the first drawing. The library's sampler is ``samp_m2`` since, so a run now gives that row twice.

===============  =====  ===============  =============  ===========  =========  ==========  =============  ==========  ===========  ===============
sizing           sites  D inv / master   rise sigma ps  fall sigma   D (fF)     CLK (fF)    clock to Q ps  slice um2   code ps      sigma x sqrt(A)
===============  =====  ===============  =============  ===========  =========  ==========  =============  ==========  ===========  ===============
first drawing    20     1x / 1x          8.70           17.62        1.727      1.699       391 / 433      75.07       12.33        106.9
``samp_d2``      22     2x / 1x          6.95           15.38        3.074      1.886       360 / 431      80.08       9.86         88.2
``samp_m2``      26     2x / 2x          5.34           9.91         3.014      1.722       350 / 456      90.09       7.59         72.0
``samp_m3``      26     3x / 3x          5.67           10.16        4.278      1.722       350 / 474      90.09       8.05         76.4
``samp_m4``      36     4x / 4x          5.44           10.39        6.138      1.720       374 / 523      115.11      7.73         83.0
===============  =====  ===============  =============  ===========  =========  ==========  =============  ==========  ===========  ===============

1x is 0.55 um pMOS and 0.42 um nMOS, and the nMOS of ``samp_m4`` is drawn as three fingers. ``samp_m2`` gives the least spread for its area and is the sampler now. Past twice the least width the offset sigma no longer falls in these runs, while the D capacitance and the area grow. ``samp_m3`` failed two checks of its own runs, which do not bear on the choice: its sensitivity estimate came to 0.743 of the Monte Carlo sigma on a falling D, outside the 25% band, and its lumped D load lay more than 20% from its charge figure. The larger D capacitance loads every tap and slows the stage (Delay stage), but the stage's own spread stays far below the offset's share of a code width.

Decision offset
~~~~~~~~~~~~~~~

The offset bench (sampler offset bench document) gives the sampler's decision offset over 74 mismatch samples at tt, against ``dfxtp_1`` on the same bench. The library's sampler is a run at ``36a5a7d``, and the first drawing and ``dfxtp_1`` are runs at ``6557ea8``.

=========================  =====  ==================  ==================  ==================
figure                     unit   ``tdc_samp_dff_1``  first drawing       ``dfxtp_1``
=========================  =====  ==================  ==================  ==================
mean offset, D rise        ps     63.35               76.54               40.16
mean offset, D fall        ps     33.05               91.25               85.06
sigma, D rise              ps     5.33                8.70                6.40
sigma, D fall              ps     9.91                17.62               10.37
code width sigma (rise)    ps     7.53                12.31               9.05
metastable, rise and fall         65 and 74 of 74     73 and 74 of 74     55 and 52 of 74
=========================  =====  ==================  ==================  ==================

The code width sigma is the offset's share alone, sqrt(2) times the sigma on a rising D. On a rising D the redrawn sampler spreads 17% less than ``dfxtp_1``, and it decides 23 ps earlier. The aperture (setup plus hold) comes with the sequential arcs and stands in ``signoff/pending``.

The bench's own limit on the offset sigma in ``make check`` (5.6 ps on a rising D and 10.4 ps on a falling D) stands in for a ``[[spec]]`` row of ``signoff/beadline.toml``. ``signoff`` runs a library's bench as one run a mismatch sample, and each run loads the models and the cells again. With the whole model section (about 7 s a load) and about ten transients of 0.5 s in each of 74 runs, the row would take an estimated 1000 s of CPU time, about eight minutes on two cores, where the library's sign-off has 3.

After extraction
~~~~~~~~~~~~~~~~

``make sampler`` (``benches/sampler.py``) runs the sampler as ``signoff extract`` writes it, with wire resistance, beside ``sky130_fd_sc_hd__dfxtp_1`` extracted the same way (``signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1``). D is driven by an extracted ``dly_inv_4`` tap, itself driven by a ``dly_nand2_1`` from a 40 ps ramp, and loaded by the next stage's A pin and one row hop (0.472 fF). CLK is a straight ramp of 60 ps (20% to 80%), and Q carries 5 fF. The bench checks that Q takes D at every rising edge and stays within 10% of the supply of its rail while D moves with CLK high and with CLK low, and fails otherwise. Pin capacitance is the charge into the pin over the swing, with the other input low. Energy is drawn from VPWR and VPB over two 4 ns cycles, less the load's C V\ :sup:`2` at each rise of Q. The figures below are ``make sampler JOBS=2`` at ``36a5a7d``, with the redrawn sampler.

======================  ====  ==============  ==============  ==========  ==========
figure                  unit  tdc_samp_dff_1  tdc_samp_dff_1  dfxtp_1     dfxtp_1
                              tt              ss              tt          ss
======================  ====  ==============  ==============  ==========  ==========
CLK to Q rise           ps    349.54          525.82          346.66      552.57
CLK to Q fall           ps    456.01          691.39          355.30      575.59
Q slew rise             ps    108.28          145.64          77.69       107.43
Q slew fall             ps    69.35           106.19          42.35       62.30
D capacitance rise      fF    3.01            2.96            1.83        1.78
D capacitance fall      fF    3.02            2.96            1.83        1.78
CLK capacitance         fF    1.72            1.69            2.03        1.99
energy, D low           fJ    58.70           46.71           41.38       33.01
energy, D high          fJ    58.42           46.32           41.48       33.16
energy, D toggling      fJ    131.38          106.08          78.24       62.28
Q off its rail, worst   mV    47.56           31.83           3.13        1.72
======================  ====  ==============  ==============  ==========  ==========

The rise and fall pin capacitances agree to within the last digit shown, because the charge taken on one edge comes back on the other. The first drawing gave 391 and 433 ps of clock to Q, 1.73 fF on D and 97.76 fJ a cycle with D toggling at tt on the same bench at ``d0e04a8``. The wider master and D inverter take more energy in every cycle. The corners are tt (1.80 V, 25 C) and ss (1.60 V, 100 C). The clock to Q of the first drawing was about twice that of its schematic on the same bench (196 and 203 ps at tt, ``python3 benches/sampler.py --netlist cells/tdc_samp_dff_1/tdc_samp_dff_1.spice`` at ``ad29e52``), because CK, CKB and SB each run most of the length of the cell on met1 and li1 with their resistance and capacitance.

The D capacitance is checked against a second simulation: the capacitor that, put on the tap in place of the sampler, gives the same tap delay, found by 12 steps of bisection between 0 and 20 fF. The bench fails if the two differ by more than 20%, which a factor of two or a charge taken on the wrong edge would exceed. The capacitor is 0.845 (rise) and 0.820 (fall) of the charge figure at tt for the sampler, and 0.827 and 0.807 for ``dfxtp_1``. It comes out smaller because part of the input inverter's Miller charge arrives after the tap has crossed 50%.

The sampler's aperture, its Liberty and its Verilog model come with its sequential arcs and stand in ``signoff/pending``.
