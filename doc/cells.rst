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
``tdc_samp_dff_1``  20     9.20 um   50.048 um2   Q = D at the rising edge of CLK
``fill_1``          1      0.46 um   2.502 um2    none
``fill_4``          4      1.84 um   10.010 um2   none
==================  =====  ========  ===========  ========================================

The areas are the ``area_um2`` figures of ``signoff run signoff/beadline.toml`` at ``3be170a``, and that of ``tdc_samp_dff_1`` at ``d0e04a8``.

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

The sizes come from the stage mismatch bench (``benches/stage_mc.py``), which runs a stage on the extracted cells between a driver slice and the next slice, with the routed block's wiring on each tap (2.424 fF) and NAND output (0.375 fF) and the sampler's load on each tap. The comparison below is ``make stage-sizings`` at ``44c4834``, 1000 mismatch samples of each sizing at tt, 1.8 V and 25 C. The sampler's load is a capacitor of its D charge (1.727 fF), checked against the extracted sampler on ten seeds, except for the smaller inverter, where the capacitor lies 0.53% from the sampler and the sampler's capacitance-only twin stands in. The stage mismatch bench document gives the testbench and every figure.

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
4        D          VPWR, DB           VGND, DB           input inverter
5        VGND       DB, DB             DB, F (off)        isolation
6        CK         DB, M              F, M               master input pMOS, feedback nMOS
7        CKB        M, F               M, DB              master feedback pMOS, input nMOS
8        VGND       F, F               DB, F (off)        isolation
9        MB         F, VPWR            F, VGND            master feedback inverter
10       M          VPWR, MB           VGND, MB           master forward inverter
11       VGND       MB, MB             MB, G (off)        isolation
12       CKB        MB, S              G, S               slave input pMOS, feedback nMOS
13       CK         S, G               S, MB              slave feedback pMOS, input nMOS
14       VGND       G, G               MB, G (off)        isolation
15       SB         G, VPWR            G, VGND            slave feedback inverter
16       S          VPWR, SB           VGND, SB           slave forward inverter
=======  =========  =================  =================  ==================================

Every gate on VGND is contacted below its nMOS and strapped to the rail (the beadline tool document, Diffusion rows), so the four isolating stripes take neither contact row and need no route. The 16 stripes and the break take 20 sites (9.20 um). The schematic lists the eight devices of the isolating stripes beside the 24 of the flip-flop, because the layout holds them.

A split stripe with its pMOS on VPWR and its nMOS on VGND would isolate the clock inverters in one site instead of the break's two, for 19 sites. Its pMOS half must take the upper contact row (track 7), which leaves both neighbours the lower one. In scratch runs of ``beadline`` while the cell was designed (not committed), none of the 1152 orders of the ten groups of stripes that need five isolations and at most one split stripe routed in 19 sites with the template's costs, with four to twelve pin places for each order, and none of the first 902 routed with the retry costs as well. With a break in place of the split stripe (20 sites), the best orders left one net open with the template's costs, and the order above routes with the retry costs (the beadline tool document, Router). The pin places are those of that order.

Area
~~~~

The sampler is 20 sites, 50.048 um2, 2.50 times the 20.02 um2 of ``sky130_fd_sc_hd__dfxtp_1``, whose row is half as tall. The ``[[goal]]`` of ``signoff/beadline.toml`` holds ``tdc_samp_dff_1.area_um2`` to at most 50.05 um2, and ``goals`` passed in ``signoff run signoff/beadline.toml`` at ``d0e04a8``. With breaks alone it would take 24 sites.

Device sizes
~~~~~~~~~~~~

Every nMOS is 0.42 um wide, the least that diff/tap.2 allows, and every pMOS 0.55 um, all at L = 0.15 um. One width in each row lets every shared contact keep one width, where a width step would take a site. The sizes were chosen for the line:

* The D inverter is the tap's only load from the sampler. At 0.42 and 0.55 um the D pin takes 1.73 fF after extraction, against 1.83 fF for ``dfxtp_1`` on the same bench, beside the next stage's A pin on the same tap.
* The first clock inverter is the only load on STOP. The CLK pin takes 1.70 fF, so the 18 samplers of the line put 30.6 fF on STOP, against 36.5 fF with ``dfxtp_1``.
* Clock to Q with D from a real tap is 391 ps (rise) and 433 ps (fall) at tt, 13% and 22% slower than ``dfxtp_1`` on the same bench. Clock to Q only delays the moment at which the code can be read. It is the same for every bit of the line and does not enter the width of a code, so the smallest devices are kept.

After extraction
~~~~~~~~~~~~~~~~

``make sampler`` (``benches/sampler.py``) runs the sampler as ``signoff extract`` writes it, with wire resistance, beside ``sky130_fd_sc_hd__dfxtp_1`` extracted the same way (``signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1``). D is driven by an extracted ``dly_inv_4`` tap, itself driven by a ``dly_nand2_1`` from a 40 ps ramp, and loaded by the next stage's A pin and one row hop (0.472 fF). CLK is a straight ramp of 60 ps (20% to 80%), and Q carries 5 fF. The bench checks that Q takes D at every rising edge and stays within 10% of the supply of its rail while D moves with CLK high and with CLK low, and fails otherwise. Pin capacitance is the charge into the pin over the swing, with the other input low. Energy is drawn from VPWR and VPB over two 4 ns cycles, less the load's C V\ :sup:`2` at each rise of Q. The figures below are ``python3 benches/sampler.py --jobs 4`` at ``d0e04a8``.

======================  ====  ==============  ==============  ==========  ==========
figure                  unit  tdc_samp_dff_1  tdc_samp_dff_1  dfxtp_1     dfxtp_1
                              tt              ss              tt          ss
======================  ====  ==============  ==============  ==========  ==========
CLK to Q rise           ps    391.05          591.29          346.66      552.57
CLK to Q fall           ps    433.31          659.60          355.30      575.59
Q slew rise             ps    109.84          148.61          77.69       107.43
Q slew fall             ps    71.00           108.71          42.35       62.30
D capacitance           fF    1.73            1.69            1.83        1.78
CLK capacitance         fF    1.70            1.67            2.03        1.99
energy, D low           fJ    41.81           33.34           41.38       33.01
energy, D high          fJ    41.83           33.35           41.48       33.16
energy, D toggling      fJ    97.76           78.65           78.24       62.28
Q off its rail, worst   mV    43.85           29.43           3.13        1.72
======================  ====  ==============  ==============  ==========  ==========

The rise and fall pin capacitances agree to the last digit shown, because the charge taken on one edge comes back on the other. The corners are tt (1.80 V, 25 C) and ss (1.60 V, 100 C). The clock to Q of the drawn cell is about twice that of its schematic on the same bench (196 and 203 ps at tt, ``python3 benches/sampler.py --netlist cells/tdc_samp_dff_1/tdc_samp_dff_1.spice`` at ``ad29e52``), because CK, CKB and SB each run most of the length of the cell on met1 and li1 with their resistance and capacitance.

The D capacitance is checked against a second simulation: the capacitor that, put on the tap in place of the sampler, gives the same tap delay, found by 12 steps of bisection between 0 and 20 fF. The bench fails if the two differ by more than 20%, which a factor of two or a charge taken on the wrong edge would exceed. The capacitor is 0.884 (rise) and 0.850 (fall) of the charge figure at tt for the sampler, and 0.827 and 0.807 for ``dfxtp_1``. It comes out smaller because part of the input inverter's Miller charge arrives after the tap has crossed 50%.

The sampler's own TDC figures (decision offset, its spread over mismatch and the aperture), its Liberty and its Verilog model are not built yet and stand in ``signoff/pending``.
