Delay line block
================

The delay line is the column of the ``tdc16`` macro without its samplers. It is the routed block of the library sign-off: ``routed`` in ``signoff run signoff/beadline.toml`` requires a placed and routed block that uses every row cell as it is now drawn and whose GDS passes the kit's DRC and LVS. It holds 18 slices, one to a row, with a leading dummy driven by START, 16 measured slices and a trailing dummy whose output drives an ``inv_1``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 20 50

   * - port
     - direction
     - pin
     - meaning
   * - START
     - input
     - met2, bottom edge, x = 2.53 um
     - the edge that enters the line, at the leading dummy's A
   * - EN
     - input
     - met2, bottom edge, x = 4.37 um
     - line enable, on EN and EN_TOP of every ``dly_nand2_1``
   * - T[15:0]
     - output
     - met3, right edge, in the row of the slice that drives it
     - the taps of the 16 measured slices
   * - VPWR, VGND
     - supply
     - met2 straps, top and bottom edges
     -

Flow
----

``make block`` builds the block under ``build/block/`` in three steps.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - step
     - script
     - output
   * - elaborate
     - ``block/synth.tcl`` (Yosys)
     - ``delay_line.flat.v``, checked by ``block/netlist.py``
   * - place and route
     - ``block/delay_line.tcl`` (OpenROAD)
     - ``delay_line.odb``, ``.def``, ``.summary``, ``.wire.rpt``, ``.route.rpt``, ``.drc.rpt``
   * - stream
     - ``block/def2gds.tcl`` (Magic)
     - ``delay_line.gds``

``block/delay_line.v`` is a generate loop over N (default 16). OpenROAD's Verilog reader takes neither a parameter header nor a generate loop, so Yosys elaborates it with ``hierarchy -chparam N 16``, ``flatten`` and ``write_verilog -noattr``. No ``opt`` pass is run, because ``opt_clean`` deletes the trailing ``inv_1``, whose output drives nothing. ``rename -unescape`` turns the generate names (``slice[3].u_inv``) into plain ones (``slice_3__u_inv``) for the DEF and Magic. ``block/netlist.py`` then refuses a netlist with an instance missing or extra, a slice whose A comes from the wrong tap, or a bus pin off EN. It walks the chain from START and expects exactly 18 ``dly_nand2_1``, 18 ``dly_inv_4``, 18 ``tap`` and one ``inv_1``.

OpenROAD reads the sky130hd technology LEF of the OpenROAD flow scripts, ``tech/beadline16_site.lef``, the committed cell LEFs and the tt Liberty. Magic reads the DEF with the committed ``.mag`` of every cell and the technology LEF, which defines the vias that the DEF names, and writes the GDS.

When the router leaves violations or stops with an error (an unreachable pin, for example), the script still writes the database, the DEF and its reports, and ``make block`` succeeds. ``delay_line.route.rpt`` says whether the router finished or where it stopped, and ``delay_line.summary`` gives the router's violation count, or says that it was not counted. Only a tool failure, such as an unreadable LEF, fails the target. ``make check`` runs sign-off whatever ``make block`` did, so that ``routed`` judges the block, and fails at its end when ``make block`` failed.

Floorplan
---------

The rows are of the ``beadline16`` site alone. The sky130hd technology LEF also brings ``unithd`` and ``unithddbl``, and ``unithddbl`` has the same size as ``beadline16``, but OpenROAD does not support two sites of one height in a block, so no row of them is made.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - value
   * - die
     - 14.72 um by 108.80 um, 1601.5 um2
   * - core
     - 18 rows of 24 sites, 11.04 um by 97.92 um, from (1.84, 5.44) um
   * - row orientation
     - R0 for even rows from the bottom, MX for odd rows, so that neighbouring rows share a rail
   * - slice row
     - ``tap`` at x = 1.84 um, ``dly_nand2_1`` at 2.30 um, ``dly_inv_4`` at 4.60 um, then ``fill_4`` and ``fill_1`` to the row's end
   * - trailing row
     - also the ``inv_1`` load at 6.44 um
   * - instances
     - 55 placed by the script as FIRM, 90 fill, 145 in all
   * - rails
     - met1, 0.96 um wide, on every row edge (over the cells' own rails)
   * - straps
     - met2, 0.96 um wide, the full die height: VGND centred at x = 8.58 um and VPWR at 10.50 um, each with a via to every rail of its net
   * - signal routing
     - met1 to met3

The core lies one row height above the die's bottom edge because OpenROAD snaps the core's lower edge to a multiple of the row height. The margins carry the pins and the routes to them. Every diffusion of a row lies within 6 um of its tap, well inside the 15 um of the kit's latch-up rule.

Control bus
-----------

EN and EN_TOP of every ``dly_nand2_1`` are on the one net EN in the netlist, and the router routes EN like any other net. With alternate flips, the EN_TOP column of one row meets the EN_TOP column of the row above, and the EN column meets EN below, so each junction joins two rli1 segments. The router adds metal beside each segment, which shorts it in the extracted block, and the LVS compare drops a device whose two ends are on one net. Routed, EN is a met2 spine up the bus column with a via to each of its 37 pins.

If EN were left to abutment alone, OpenROAD would not count the abutment as a connection (it does so only for block macros), and the layout would hold the EN gates in separate groups. The fault ``en_left_to_abutment`` makes EN a special net, which the router leaves, and ``routed`` then fails in LVS with 9 rli1 resistors in the layout against none in the schematic and 10 nets where the schematic has one.

Results
-------

The three-row stack (``make stack3``, one measured slice) was the first block. ``signoff run signoff/beadline.toml --only routed -D block=build/block/stack3`` passed at its first run (``9bb5d63``): 25 instances, LVS with 29 devices matched, and neither Magic nor the KLayout deck found a DRC violation. The full column passed the same way, with 164 devices.
