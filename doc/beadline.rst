The beadline tool
=================

``beadline`` turns one slice description into one Magic ``.mag`` cell. It reads the description, places the device columns, routes every net that the fixed shapes leave open, checks the result with Boost.Polygon and writes the cell through a temporary file that is renamed into place. The same input always gives the same bytes, because routing order and every tie-break are fixed.

::

    beadline [-t tech/template.toml] -o build/cells/NAME/NAME.mag cells/NAME/NAME.slice

The exit status is 0 when the cell was written and non-zero on every failure. A refused slice is reported as ``FILE:LINE: reason``, an unroutable cell with its open nets, and a shape fault with its rule name and place in um. Nothing is written in any of these cases.

Slice description
-----------------

One statement per line; ``#`` starts a comment. The NAND stage below is an example.

::

    cell nand2
    sites 4
    # stripe   gate   pmos_w  nmos_w  l
    column     A      1.00    0.65    0.15
    column     B      1.00    0.65    0.15
    pdiff      VPWR   Y       VPWR
    ndiff      Y      -       VGND
    pin        A      x 1 track 5
    pin        B      x 2 track 7
    pin        Y      x 3 track 6

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - statement
     - meaning
   * - ``cell NAME``
     - cell name, once
   * - ``sites N``
     - width in sites, once
   * - ``column GATE PMOS_W NMOS_W L``
     - one gate stripe, left to right; widths and length in um
   * - ``column PGATE/NGATE PMOS_W NMOS_W L``
     - a split stripe, its poly cut between the rows, PGATE on the pMOS and NGATE on the nMOS
   * - ``pdiff NET ...``
     - p-diffusion nets, one each side of every column, ``-`` for an uncontacted diffusion, ``|`` for a break
   * - ``ndiff NET ...``
     - n-diffusion nets, the same
   * - ``pin NET x K track J``
     - li1 pin on vertical track K at horizontal track J
   * - ``track J NET``
     - met1 track J kept for NET
   * - ``tap ntap|ptap NET x K``
     - a well tap on vertical track K (tap cells only)
   * - ``bus NET x K bottom PORT top PORT resistor li1``
     - control bus column on vertical track K, with its two ports

The stripes lie on the vertical tracks and the diffusion contacts midway between them, so N stripes of the usual length take N + 2 sites. The first stripe is on vertical track 1, and the first and last contacts lie 0.46 um inside the cell sides. A gate longer than 0.18 um takes a column two sites wide, centred between its contacts.

Diffusion rows
~~~~~~~~~~~~~~

Each ``pdiff`` and ``ndiff`` line names the diffusion on the left of the first column and then, for each column, the one on its right. A contacted diffusion between two columns is shared by both devices. ``-`` marks a diffusion shared by two series devices with no contact, which may not stand at either end of a row. VPWR may only stand on p-diffusion and VGND on n-diffusion. Their contacts are strapped to the rails and not routed.

A ``|`` between two nets is a break. The diffusions on either side are separate, each with its own contact, so the row holds one more net for each break (``pdiff VPWR X | VPWR Y`` for two columns). A break may only stand between the right net of one column and the left net of the next, never at the start or end of a row, beside another ``|`` or beside ``-``. Both rows move apart at a break, and a row that does not break there keeps one diffusion across the gap with a contact beside each gate. A break takes two more sites.

Devices may differ in width where they share a contacted diffusion. The diffusion steps beside the wider gate, so that the wider device keeps poly.7 of diffusion along its whole width, and the step takes one more site. Devices in series on an uncontacted diffusion keep one width, and a slice that gives them two is refused with the line of the second column. The reasons for both extra sites are in the row template document.

A column whose width exceeds the largest finger (1.36 um nMOS, 2.305 um pMOS) is split into the smallest odd number of fingers that holds both widths. Each finger takes the column width divided by that number, rounded down to 5 nm, so a 3.0 um pMOS becomes three fingers of 1.0 um and a 3.01 um one three of 1.0 um as well.

A gate on VPWR or VGND is a dummy tied to its rail. A gate on VGND whose nMOS has no VGND contact beside it is contacted below the nMOS, on the lowest li1 track that keeps licon.14 from the diffusion, and strapped to the rail on li1 with an mcon, so it takes neither contact row and needs no route. Any other rail-tied gate takes a contact row, and the router joins its contact to a source strap of that rail, so the row must hold a contact of the same rail, and the slice is refused otherwise. A stripe on VGND between two diffusions of different nets isolates them in the n row in one site, where a break takes two, and its pMOS, which is on, joins two contacts of one net.

A split stripe (``column PGATE/NGATE``) has its poly cut between the two rows, each half with its own gate and contact. The pMOS half takes the upper contact row (track 7), because a poly licon further up would lie in psdm (licon.9). The nMOS half on VGND is contacted below its diffusion and strapped as above, and on any other net it takes the lower row (track 5). The cut lies between the two halves' poly and must keep poly.2, or the slice is refused with the gap. With VPWR on the pMOS and VGND on the nMOS, the stripe isolates two diffusions in both rows in one site. With signal gates on both halves it takes both contact rows, and a neighbouring stripe 0.46 um away that needs a contact is refused with both lines (poly.2), so such a stripe stands between breaks. A split stripe fits one finger.

The contact rows are chosen over the whole row at once: each stripe takes the row of its preference (alternating from the left) unless a neighbour's fixed row leaves it none, and a chain of stripes between two fixed rows changes its alternation where it must. A stripe that no choice leaves room for is refused with its line and its neighbour's.

A slice with no column and no tap is a fill cell (``fill_1``, ``fill_4``). It holds the rails, the n-well, the pwell and the implants, with the ports VPWR, VGND, VPB and VNB, and its LEF class is CORE SPACER. A fill cell takes no pins.

Pins and ports
~~~~~~~~~~~~~~

A pin is an access point where vertical track K crosses met1 track J, with room for an mcon and its met1 pad, so that a block router can drop a via there. Away from a gate contact it is an li1 bar 0.33 um tall. Each gate contact sits on its stripe's track in one of two rows, track 5 or track 7, and neighbouring stripes take different rows, starting with track 5 on the left. A gate contact is therefore itself an access point, and a pin written on its own gate contact (``pin A x 1 track 5`` in the example) needs no bar. A block router may stack its mcon on the gate licon there: a scratch ``inv_1`` with an mcon and a 0.29 by 0.40 um met1 pad on its A contact passed ``signoff run --only drc,lvs``. beadline's own router never stacks an mcon on a licon. A pin on the same vertical track as a gate contact of another net must keep two tracks from it, because one track leaves 0.09 um of li1 spacing. The tracks between the device rows (5 to 8) hold most pins, because a pin beside a diffusion contact column, 0.23 um away, meets its li1 on every track that the contacts and their strap cover.

A pin on a diffusion net is an output, any other an input. The ports of the ``.mag`` are numbered in the order of the ``pin`` and ``bus`` lines (a bus gives its bottom port and then its top port), followed by VPWR, VGND, VPB and VNB, and the schematic's ``.subckt`` line must list them in that order. VPB is the n-well and VNB the pwell region, and the schematic puts each transistor body on one of them. The tap cell has only VPWR and VGND.

Bus columns
~~~~~~~~~~~

A ``bus`` line draws a control bus column, the enable of the delay line in ``dly_nand2_1``::

    bus        EN     x 4 bottom EN top EN_TOP resistor li1

The column is li1, 0.29 um wide (li.7) on vertical track K, and runs from the bottom edge to the top edge, the only li1 allowed within 0.17 um of either edge. An rli1 piece (``sky130_fd_pr__res_generic_l1``, 0.29 by 0.34 um) covers track 8 (``row.bus_resistor_track``) and divides the column into two ports, the bottom one on tracks 0 to 7 and the top one on tracks 9 to 15. Rows stacked with alternate flips join the top port of one row to the top port of the next, and the bottom ports likewise. The resistor keeps the two ports apart in Magic's extraction, so the schematic lists it as ``R0 EN EN_TOP sky130_fd_pr__res_generic_l1 w=0.29 l=0.34``.

The bus net must be the name of one of the two ports, and the gates of that net are routed to its part of the column. The other port carries no device. Each port keeps one access point next to the resistor (tracks 7 and 9) for the block router. No other li1 may cross the column, so a net that must pass it is routed over it on met1. The column must keep one pitch from other li1: in ``dly_nand2_1`` it stands on the last vertical track, one contact column past the last diffusion contact.

``lef write`` puts the rli1 piece under neither port, so ``tech/stream.tcl`` adds its rectangle to the LEF as an li1 obstruction.

Refusals
~~~~~~~~

The description is refused with its line for an unknown keyword, a truncated or garbled line, a repeated ``cell`` or ``sites``, a net that no device uses, a gate that reaches no diffusion, pin or bus, a device narrower than diff/tap.2 or with a gate outside poly.1a and the two-site column, columns that need more sites than given, a misplaced break, a width step on an uncontacted diffusion, a rail-tied gate with no strap of its rail, a pin or tap off the grid, and a bus whose ports are equal, a supply or a body port, whose net names neither port or is driven by a diffusion, whose other port is a device net, that shares its x with a pin or another bus, that lies outside the cell, that meets other fixed li1 or whose access point falls on a met1 track kept for another net. A pin that collides with other wiring is refused with the wiring it meets and where:

::

    nand2.slice:9: pin Y collides with other wiring at its access point x 3 track 9 (1.610, 3.230) um: li1 of VPWR at (1.380, 3.230) um; li1 of VPWR at (1.380, 3.570) um

Two fixed li1 shapes of one net that neither overlap by li.1 nor keep li.3 apart, such as a pin placed diagonally beside its own diffusion contact, would be closed into a sliver narrower than li.1. They are joined by an li1 wire on one of the two nodes beside them, and the cell is refused with the pin's line when neither node is free.

Router
------

The grid has a node every 0.23 um in x and 0.34 um in y on li1 and met1, with mcon between them. Each net is routed by Lee expansion (Dijkstra on the two layers) from its partial tree to the nearest unreached terminal. li1 steps cost more than met1 steps, a step against the layer's direction (vertical on li1, horizontal on met1) costs more, and so does an mcon.

Each shape occupies its node with a footprint, and two footprints of different nets conflict when both their x and y gaps are below the layer's spacing rule. The footprints and the rules they come from:

======================  =====================  =========================
shape                   half extents (x by y)  checked against
======================  =====================  =========================
li1 wire                0.085 by 0.085 um      li.3
li1 over a gate licon   0.165 by 0.085 um      li.3 (li.5 along x)
li1 at a contact end    0.085 by 0.165 um      li.3 (li.5 along y)
li1 pin bar             0.085 by 0.165 um      li.3 (li.6)
met1 wire               0.07 by 0.07 um        met1.2
met1 pad of an mcon     0.145 by 0.115 um      met1.2 (met1.5 along x)
mcon                    0.085 by 0.085 um      mcon.2, any two cuts
poly pad                0.135 by 0.165 um      poly.2, any two pads
li1 of a bus column     0.145 by 0.17 um       li.3 (li.7)
======================  =====================  =========================

So two li1 wires of other nets may share a track only two nodes (0.46 um) apart, mcons never stand on neighbouring nodes, met1 pads of two nets never sit on adjacent tracks above one another, and poly pads on neighbouring stripes stay two tracks apart. An mcon never sits on a licon. A pin keeps its mcon site and met1 pad for the block router.

When a net cannot be completed, it is routed again with the other routed nets made passable at a high cost. The nets found in its way raise the history cost of the places they hold, and the whole cell is routed again with the failed nets first. When the number of passes that the template allows is spent, the cell is routed again from scratch, history cleared, with each set of costs of the template's ``[[retry]]`` tables in turn. The one retry set (a via dearer at 10, a turn cheaper at 1) routed the first drawing of ``tdc_samp_dff_1``, which stays open with the first costs and is kept as a test case (``tests/cases/router/sampler_first_drawing.slice``). Every cell of the library, the redrawn sampler among them, routes with the first costs. After the last set, the cell is refused with its open nets. Each open net is then routed once more with every other net's shapes passable, fixed ones included, and the nets whose shapes that route crosses are named with their places:

::

    latch.slice: not routed after 12 passes with each of 2 sets of costs; open nets: Q X
    latch.slice: open net Q is held by QN at (0.690, 2.210) um, QN at (0.920, 2.210) um, G at (2.070, 1.870) um

After routing, each net's li1 and met1 are closed by half their spacing rule, so that two pieces of one net never leave a notch.

Shape check
-----------

The check runs on the drawn shapes before writing. It guards the generator; DRC is only what ``signoff`` runs with the kit's decks.

=====================  ====================================================================
check                  rules
=====================  ====================================================================
width                  diff/tap.1, poly.1a, li.1, met1.1, li.7, nwell.1
spacing                diff/tap.3, poly.2, li.3, met1.2, licon.2, mcon.2 (notches and corners)
area                   li.6, met1.6
enclosure              licon.5a and licon.5c, licon.7, licon.8 and licon.8a, li.5, met1.4 and met1.5
separation             licon.9 (poly licon to psdm), licon.14, poly.4, diff/tap.8, diff/tap.9, diff/tap.10
transistors            poly.7 (diffusion past the gate), poly.8 (poly past the channel)
keep-outs              diffusion from the sides, li1 and poly from the top and bottom edges
connectivity           each net one piece, no two nets touching, every label on its net
=====================  ====================================================================
