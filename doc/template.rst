Row template
============

Every cell of the library is drawn on one row template, kept in ``tech/template.toml``. The tool reads it at each run and refuses a template whose derived numbers (the device row edges, the largest fingers, the implant edge) disagree with the rules they come from. The site is ``beadline16`` in ``tech/beadline16_site.lef``.

Row
---

=========================  ===============================  =============================================
item                       value                            note
=========================  ===============================  =============================================
row height                 5.44 um                          16 tracks of 0.34 um
site                       0.46 um by 5.44 um               ``beadline16``, CLASS CORE, SYMMETRY Y
cell width                 whole sites                      N stripes take N + 2 sites
horizontal tracks          y = 0.17 + 0.34 j, j = 0 to 15
vertical tracks            x = 0.23 + 0.46 k                li1 and met2 tracks of the sky130hd LEF
routing grid               0.23 um in x, 0.34 um in y       odd x nodes are tracks, even ones contact columns
power rails                met1, 0.96 um wide               centred on the bottom (VGND) and top (VPWR) edge
met1 signal tracks         2 to 13                          tracks 0, 1, 14 and 15 lie under the rails
gate stripes               x = 0.23 + 0.46 k                on the vertical tracks; a gate over 0.18 um takes two sites
diffusion contacts         x = 0.46 k                       midway between the stripes, off the routing tracks
gate contact rows          tracks 5 and 7                   neighbouring stripes use different rows
n-diffusion top            1.595 um                         licon.14 below a poly licon on track 5
p-diffusion bottom         2.90 um                          diff/tap.8 above the n-well edge
side keep-out              0.135 um                         no diffusion nearer a side (half of diff/tap.3)
edge keep-out              0.17 um                          no li1 nearer the top or bottom edge but a bus column
poly edge keep-out         0.105 um                         no poly nearer the top or bottom edge (half of poly.2)
bus resistor               track 8, y = 2.72 to 3.06 um     rli1 piece of a bus column, 0.29 um wide (li.7)
n-well                     y = 2.72 um to 5.63 um           x from 0.19 um outside each side; port VPB
pwell                      y = 0 to 1.595 um                full cell width; port VNB
nsdm                       y = 0 to 2.72 um                 Magic mask hint, full cell width
psdm                       y = 2.775 um to 5.44 um          Magic mask hint; 0.14 um from a poly licon on track 7
largest nMOS finger        1.36 um                          poly end cap half of poly.2 from the bottom edge
largest pMOS finger        2.305 um                         poly end cap half of poly.2 from the top edge
rip-up passes              12
=========================  ===============================  =============================================

The psdm hint starts 0.055 um above mid-height. A licon on a gate stripe at track 7 reaches y = 2.635 um, and licon.9 asks for 0.11 um between a poly licon and psdm. The p-diffusion starts at 2.90 um, so psdm still encloses it by 0.125 um. The tap cell has the implants the other way up: psdm around its p-tap near VGND and nsdm around its n-tap near VPWR, each stopping short of mid-height.

Every cell but the tap carries the body ports of the kit's cells. VPB is a label on the n-well and VNB a label on a pwell region under the n-row, and the schematics put the transistor bodies on them. A row ties them to the rails through its taps, and a block joins them to VPWR and VGND by global connection. The tap has no body ports, because its own ties join its n-well to VPWR and the substrate to VGND.

Magic 8.3.629 prints ``Mask-hint property number of values is not divisible by four.  Truncated.`` once or more for each ``MASKHINTS_`` line it reads, although every line holds whole groups of four values. It prints the same for a ``.mag`` that it saved itself, and it keeps all the values. The stream script therefore reads each hint back after loading and fails unless Magic holds exactly the rectangles of the file, so the message is harmless in every stream log that passes. In the GDS of ``inv_1``, psdm (94/20) spans y = 2.775 to 5.44 um and nsdm (93/44) y = 0 to 2.72 um, which are the hints as written.

Device placement
----------------

Each device row sits against the gate-contact rows, so that the poly and the output wiring between the rows stay short. An nMOS ends at y = 1.595 um and grows down toward VGND as its width needs. A pMOS starts at y = 2.90 um and grows up toward VPWR. A device too narrow to enclose a contact on a track there (under 0.53 um for nMOS, under 0.455 um for pMOS) moves toward its rail just far enough to enclose one on the nearest track. Diffusion contacts sit on every track that the diffusion encloses by licon.5a, and the source contacts of VGND and VPWR are strapped to their rails with li1 and an mcon inside the rail.

Contacts between two stripes lie midway, so a shared diffusion needs no extra site. Two cases take more room:

=================================  ===========  =====================================================================
case                               extra sites  reason
=================================  ===========  =====================================================================
width step at a shared contact     1            poly.7 (0.25 um of diffusion beside the wider gate over its whole width) and poly.4 (0.075 um from the narrower gate's end cap) need 0.325 um between the gate edges; one pitch leaves 0.31 um
break (``|``)                      2            two contacts, each with licon.5c of diffusion beyond it, one site apart leave 0.17 um of diffusion spacing against diff/tap.3 (0.27 um)
=================================  ===========  =====================================================================

The width step was tried without its extra site in a scratch build of the generator with the shape check removed. ``signoff run --only drc`` on the resulting two-stage buffer (0.42 and 0.84 um nMOS, 0.64 and 1.26 um pMOS) failed poly.4 in Magic's rules at five places. With the extra site, the same buffer, a NAND2 with a series stack, two inverters on a broken row, a tie cell with its gate on VPWR and a seven-stripe latch passed ``drc``, ``lvs``, ``pex`` (``parasitics = "rc"``), ``lef`` and ``abutment`` in a scratch configuration. None of these scratch cells is in the library.

A column whose width exceeds the largest finger is split into an odd number of fingers, so that the diffusion net written on its right stays on its right.

The largest finger is set by the poly, not by the diffusion. A row flipped against this one puts the same stripe end to end with it across the shared rail, so the poly end cap (poly.8, 0.13 um past the diffusion) must stay half of poly.2 (0.105 um) from the edge, which leaves the diffusion 0.235 um from it. The diffusion alone would need only half of diff/tap.3 (0.135 um). A 1.45 um nMOS, drawn while the limit still followed the diffusion, passed the shape check and every check of ``signoff`` but ``abutment``, which found its poly 0.03 um from that of its flipped copy (poly.2 in both the KLayout deck and Magic). The shape check now keeps poly 0.105 um from the top and bottom edges.

Cell widths
-----------

========  ==========  ==========  =================================
cell      sites       width       before the compact rows
========  ==========  ==========  =================================
inv_1     3           1.38 um     4 sites (1.84 um)
tap       1           0.46 um     1 site
fill_1    1           0.46 um     new
fill_4    4           1.84 um     new
========  ==========  ==========  =================================

The kit's ``sky130_fd_sc_hd__inv_1`` is also 1.38 um wide, in a row half as tall. The delay cells are in the cell reference.

Wiring capacitance of inv_1
---------------------------

The wiring capacitance of a net is the sum of every capacitor of the extracted netlist with one end on the net (its resistor-joined subnodes included) and the other end elsewhere. ``benches/wiring_cap.py`` reads it from the netlist of ``signoff extract``. ``benches/wiring_cap_hand.py`` estimates the same figure from the drawn field poly, li1 and met1 of the net and the area, perimeter and overlap capacitances of the Magic tech file, and ``benches/wiring_cap_compare.sh`` fails unless the estimate lies between 0.5 and 1.1 times the extracted figure. The estimate leaves out coupling to neighbouring wires, so it is always low, and the band still catches an extraction that is off by a factor of two either way.

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 14 14 14

   * - cell
     - net
     - extracted, c (fF)
     - extracted, rc (fF)
     - hand estimate (fF)
     - ratio to the kit
   * - ``inv_1`` before (four sites, ``f685c28``)
     - A
     - 0.653
     - refused
     - 0.566
     - 2.05
   * - ``inv_1`` before (four sites, ``f685c28``)
     - Y
     - 0.614
     - refused
     - 0.488
     - 1.58
   * - ``inv_1`` after (three sites, ``83bca3a``)
     - A
     - 0.325
     - 0.325
     - 0.273
     - 1.02
   * - ``inv_1`` after (three sites, ``83bca3a``)
     - Y
     - 0.340
     - 0.340
     - 0.284
     - 0.87
   * - ``sky130_fd_sc_hd__inv_1``
     - A
     - 0.319
     - 0.319
     - 0.219
     -
   * - ``sky130_fd_sc_hd__inv_1``
     - Y
     - 0.389
     - 0.389
     - 0.227
     -

The after rows and the kit's come from one run, ``benches/wiring_cap_compare.sh -r 83bca3a -p "c rc" ROOT inv_1 sky130_fd_sc_hd__inv_1``, and the before rows from ``benches/wiring_cap_compare.sh -r f685c28 -p c ROOT inv_1 sky130_fd_sc_hd__inv_1``. The resistance extraction of the old ``inv_1`` was refused by ``signoff`` (its n-well was a net of its own), which is why the before rows have no rc figure. The target of at most 1.4 times the kit's is met on both nets.

Body pins in the LEF
--------------------

Magic's ``lef write`` takes the PINs of a cell's LEF from the port labels of its committed layout. With the VNB label of ``inv_1`` moved off the cell, to a place with no pwell under it, Magic writes the pwell as an obstruction and no PIN VNB. ``signoff run --only lvs,lef,liberty`` on a copy of the tree with that layout and LEF passed all three checks, and ``lef`` counted five pins for ``inv_1``.

``tests/python/test_body_pins.py`` stands in for them. For every cell in the ``[library]`` list of ``signoff/beadline.toml``, each port of the ``.subckt`` in the cell's schematic must have a PIN in the committed LEF, and the LEF may hold no other PIN. The USE and DIRECTION of each PIN must be those given by the committed Liberty file of each corner:

================================  ======  =========
Liberty pin                       USE     DIRECTION
================================  ======  =========
pg_pin, pg_type primary_power     POWER   INOUT
pg_pin, pg_type nwell             POWER   INOUT
pg_pin, pg_type primary_ground    GROUND  INOUT
pg_pin, pg_type pwell             GROUND  INOUT
pin, direction input              SIGNAL  INPUT
pin, direction output             SIGNAL  OUTPUT
================================  ======  =========

A pg_type or direction outside the table fails the test, as does a missing or unreadable schematic, LEF or Liberty file. The fault ``body_label_off_cell`` moves the label in a copy, rebuilds the LEF files with ``make lef-views`` and expects the test to fail with ``inv_1: port VNB has no PIN in cells/inv_1/inv_1.lef``. The gap in ``signoff`` is held open in ``signoff/pending`` as ``review:lef:body_pin_missing``.

Kit rules
---------

The rule names are those of the SkyWater SKY130 periphery rules as Magic's sky130A DRC reports them.

==============  ===========  ======================================================
rule            value        used for
==============  ===========  ======================================================
poly.1a         0.15 um      shortest gate, poly width check
poly.2          0.21 um      poly pads on neighbouring stripes, poly spacing; half of it from the top and bottom edges
poly.4          0.075 um     field poly to diffusion; the width step
poly.7          0.25 um      diffusion past a gate; the width step
poly.8          0.13 um      poly end cap; the largest fingers
diff/tap.1      0.15 um      diffusion width check
diff/tap.2      0.42 um      narrowest transistor
diff/tap.3      0.27 um      diffusion spacing; side keep-out is half of it; the break
diff/tap.8      0.18 um      n-well around p-diffusion; p-diffusion bottom
diff/tap.9      0.34 um      n-diffusion to n-well
diff/tap.10     0.18 um      n-well around n-tap
licon.1         0.17 um      licon size
licon.2         0.17 um      licon spacing
licon.5a        0.04 um      diffusion around a diffusion licon
licon.5c        0.06 um      the same in one direction
licon.7         0.12 um      tap around a tap licon in one direction
licon.8         0.05 um      poly around a poly licon
licon.8a        0.08 um      the same in one direction
licon.9         0.11 um      poly licon to psdm
licon.11        0.055 um     diffusion licon to gate
licon.14        0.19 um      poly licon to diffusion; n-diffusion top
li.1            0.17 um      li1 width
li.3            0.17 um      li1 spacing and the li1 routing pitch
li.5            0.08 um      li1 past a licon in one direction
li.6            0.0561 um2   li1 area
li.7            0.29 um      rli1 width; bus column width
mcon.1          0.17 um      mcon size
mcon.2          0.19 um      mcon spacing, any two nets
met1.1          0.14 um      met1 width
met1.2          0.14 um      met1 spacing, pads of other nets
met1.4          0.03 um      met1 around an mcon
met1.5          0.06 um      the same in one direction
met1.6          0.083 um2    met1 area
nsd.5a          0.125 um     implant around a tap
nwell.1         0.84 um      n-well width
==============  ===========  ======================================================
