Cells
=====

Every cell is drawn by ``beadline`` from ``cells/NAME/NAME.slice`` on the row template and signed off by ``signoff run signoff/beadline.toml``. The schematics (``cells/NAME/NAME.spice``) are written by hand.

===============  =====  ========  ===========  ========================================
cell             sites  width     area         function
===============  =====  ========  ===========  ========================================
``inv_1``        3      1.38 um   7.507 um2    Y = !A
``tap``          1      0.46 um   2.502 um2    n-tap to VPWR, p-tap to VGND
``dly_nand2_1``  5      2.30 um   12.512 um2   Y = !(A & EN), with the enable bus
``dly_inv_4``    4      1.84 um   10.010 um2   Y = !A
``fill_1``       1      0.46 um   2.502 um2    none
``fill_4``       4      1.84 um   10.010 um2   none
===============  =====  ========  ===========  ========================================

The areas are the ``area_um2`` figures of ``signoff run signoff/beadline.toml`` at ``3be170a``.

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

The sizes come from the stage mismatch bench (``benches/stage_mc.py``), which runs a stage on the extracted cells between a driver slice and the next slice, with the sampler's input and one row hop on each tap. The comparison below is ``make stage-sizings`` at ``72d4158``, 1000 mismatch samples of each sizing at tt, 1.8 V and 25 C. The stage mismatch bench document gives the testbench and every figure.

==============================  ===========  =============  ===============  ======
NAND (pMOS / nMOS W, um)        inverter     stage (ps)     sigma (ps)       sigma
                                                                             / mean
==============================  ===========  =============  ===============  ======
1.26 / 0.84                     dly_inv_4    107.89         1.35             1.26%
1.65 / 1.10                     dly_inv_4    94.35          0.89             0.95%
1.26 / 0.84, L = 0.25 um        dly_inv_4    160.63         1.64             1.02%
2.04 / 1.36 (``dly_nand2_1``)   dly_inv_4    88.11          0.70             0.80%
2.04 / 1.36                     2 x 1.5/1.0  86.41          0.71             0.83%
2.04 / 1.36                     3 x 2.0/1.3  94.34          0.78             0.83%
==============================  ===========  =============  ===============  ======

The spread falls and the stage gets faster as the NAND widens, up to the largest nMOS finger of the template (1.36 um), which ``dly_nand2_1`` uses. A wider NAND would split each column into three fingers and take at least eight sites instead of five. A longer channel matches better than the 0.84 um NAND it starts from, but it slows the stage by half and takes two more sites. The inverter's size changes the relative spread by about the sampling error of the sigmas (2%), so ``dly_inv_4`` keeps a drive of 2.6 um nMOS and 4.0 um pMOS, as the kit's ``inv_4``, for the wiring of the tap in a block, which the bench models only as one hop.

The Monte Carlo sigma is cross-checked against a sensitivity estimate, the delay change for a one-sigma threshold shift of each device (a source in series with its gate), added in quadrature over every device that the Monte Carlo varies. The estimate lies between 0.86 and 0.97 of the Monte Carlo sigma for every sizing and edge in the run above, within the 25% that the bench requires. On the library's cells, ``make stage-mc`` at ``d282ae3`` (200 samples) gave 0.99 (rise), 0.96 (fall) and 0.95 (stage).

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
