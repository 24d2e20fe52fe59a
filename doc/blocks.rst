.. _blocks:

Blocks
======

The ``allcells`` block is a small circuit that uses every row cell of the library in both row orientations, placed and routed by OpenROAD. It is the library's test of pin access, and ``signoff``'s ``routed`` check judges its GDS with the PDK's DRC deck and LVS. An eight-stage dual-rail PAL chain runs from the block pins A and A_N to Y and Y_N, with ``drape_pal_inv_vpc`` and ``drape_pal_inv_vpcb`` alternating from the first stage. A four-stage LPAL chain runs from C and C_N to W and W_N, also alternating from ``drape_lpal_inv_vpc``, with every stage on the mode lines MODE and MODE_N. A chain of six ``drape_inv_1`` runs from B to Z. The power clocks VPC and VPCB are block pins and are routed to the cells' clock pins as ordinary signal nets. There are no tie cells yet, so every input is driven from a block pin.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - use
   * - ``A``, ``A_N``
     - input
     - dual-rail data into the first PAL stage
   * - ``VPC``, ``VPCB``
     - input
     - power clocks of the odd and even PAL and LPAL stages, on Metal1 tracks 5 and 7 of the cells
   * - ``C``, ``C_N``
     - input
     - dual-rail data into the first LPAL stage
   * - ``MODE``, ``MODE_N``
     - input
     - mode lines of every LPAL stage, running while MODE = 0
   * - ``B``
     - input
     - input of the inverter chain
   * - ``Y``, ``Y_N``
     - output
     - dual-rail output of the eighth PAL stage
   * - ``W``, ``W_N``
     - output
     - dual-rail output of the fourth LPAL stage
   * - ``Z``
     - output
     - output of the inverter chain
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 straps of the supply grid

The netlist is ``block/allcells.v``, structural Verilog kept as source, and it grows with each landed row cell.

Flow
----

``block/flow.tcl`` is one OpenROAD script. It reads the PDK's technology LEF, ``lef/drape_site.lef`` and the LEF that drape has just written for every cell, and links the netlist. The core is sized for 50 % utilisation in four ``DrapeSite`` rows, which alternate between N and FS, so that neighbouring rows share their rails.

The die, the core and the tracks share one grid. The Metal2 tracks run at the site width of 0.48 um from the die origin, because every pin offers its Via1 landings at multiples of 0.48 um from the cell origin. The Metal1 tracks run at 0.42 um, the pitch of the cell's own tracks. Every other layer takes its pitch from the technology LEF. The origins of die and core lie on multiples of 3.36 um, the least common multiple of the two pitches, and the core's bottom edge lies on a multiple of 10.08 um because ``initialize_floorplan`` snaps it to whole rows. Note that the track script of the OpenROAD platform for this PDK puts Metal2 at 0.42 um, where two landings 0.48 um apart are never both on a track, so the flow does not use it.

The steps that follow are:

#. ``tapcell`` inserts ``drape_tap`` at a distance derived from the PDK's latch-up rules (LU.a and LU.b, read from the rule deck's JSON values).
#. ``pdngen`` connects VDD and VSS globally, lays Metal1 followpins on the rails and Metal4 straps with via stacks down to them, and makes the straps the block's supply pins.
#. ``place_pins`` puts the signal pins on Metal2 and Metal3, between two global placements, and ``detailed_placement`` follows. Where every instance of a logic cell has landed in rows of one orientation, the last of them by name that is not fixed yet is fixed in the next row of the other orientation, at the first free place from its own x that meets no other fixed cell, and the rows are legalised again, so that each cell is routed in both orientations. Legalising can push another instance of a cell into a row of its siblings' orientation, so these moves repeat, four rounds at most. ``check_placement`` then checks the result.
#. ``global_route`` and ``detailed_route`` route the signals on Metal2 to Metal5, with seed 42 and at most 64 iterations.
#. ``filler_placement`` fills every gap with ``drape_fill_1`` and ``drape_fill_2``, because an empty gap between the NWell overhangs of two cells leaves an NW.b1 notch.

The flow stops with a non-zero exit status when any of its own checks fails:

* every logic cell of the LEFs read is placed at least once in an N row and once in an FS row, and after filling so is every tap and fill cell,
* every row holds a tap, and no cell is further from its nearest tap in the same row than the latch-up distance (measured conservatively, from the tap's far side to the cell's far side),
* every row is filled to its full width after filling,
* the detailed router ends with no violation.

An error of any OpenROAD command, such as a pin without an access point (DRT-0073), stops the flow as well.

``block/gds.py`` then reads the routed DEF into KLayout with the PDK's layer map and fills every placed cell with the GDS that drape has drawn, so no LEF abstract and no PDK cell reaches the block. Every block pin is written on its metal's pin layer with its name on the text layer (for example Metal2 10/2 and 10/25), where LVS looks for ports. The LEFs are passed to KLayout by absolute path, because it resolves a relative path from the DEF's folder and, when it finds no macro, places an FS row's cells one row too low. The script fails when a placed cell has no drawn GDS, when two cell outlines overlap, or when a port has no label.

Running the flow
----------------

``make`` runs the flow after drawing the cells. To run the block alone:

.. code-block:: sh

   export PDK=ihp-sg13g2
   make block

The Makefile sets the paths through the environment (``DESIGN``, ``VERILOG``, ``OUT``, ``LEFS`` and ``RULES``) and runs ``openroad -exit -no_init -threads 3 block/flow.tcl``, then ``klayout -zz -r block/gds.py``. You can point the flow at other views with ``BLOCK_LEFS`` and ``BLOCK_GDS`` on the make command line, which is how the results below that name LEF copies were made. ``make pictures`` draws ``build/block/allcells/allcells.png`` with the PDK's layer colours.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file in ``build/block/allcells/``
     - contents
   * - ``final.odb``, ``final.def``
     - the routed and filled block, written only when the flow passes
   * - ``final.gds``
     - the block GDS with the drawn cells
   * - ``report.txt``
     - the LEFs read, die and core size, cell counts, utilisation, signal wire length and vias, route violations and flow time
   * - ``placed.odb``
     - the block after placement, for ``signoff run --early``
   * - ``route_drc.rpt``
     - the detailed router's violations
   * - ``failed.odb``
     - the routed block when the router left violations
   * - ``flow.log``
     - the OpenROAD log

To judge the block, run:

.. code-block:: sh

   signoff run signoff/drape.toml --only routed -v

Results
-------

The block figures come from the ``build`` stage of ``.ci/run`` on a clean clone of commit 5d41aa0 on 2026-12-23, with the views that drape had just drawn there, and the ``routed`` verdict from the ``signoff run`` of the same CI run. Two orientation moves were needed (``lpal4`` and then ``lpal3`` from row 0 to row 1).

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - value
   * - die
     - 50.40 x 40.32 um
   * - core
     - 36.96 x 20.16 um, 4 rows
   * - cells
     - 18 logic, 12 taps, 73 fillers
   * - utilisation
     - 55.2 % (logic 47.4 %, taps 7.8 %)
   * - signal wire (``drt::route_layer_lengths``)
     - 561.31 um
   * - signal vias
     - 150
   * - detailed-route violations
     - 0
   * - flow time
     - 2.9 s for the OpenROAD script, with CI's other builds on the machine
   * - ``routed``
     - passes: every row cell as now drawn, KLayout DRC with no violation, LVS matched
   * - orientations
     - ``drape_inv_1`` 1 N and 5 FS, ``drape_pal_inv_vpc`` 2 N and 2 FS, ``drape_pal_inv_vpcb`` 2 N and 2 FS, ``drape_lpal_inv_vpc`` 1 N and 1 FS, ``drape_lpal_inv_vpcb`` 1 N and 1 FS, ``drape_tap`` 6 and 6, ``drape_fill_1`` 3 and 5, ``drape_fill_2`` 36 and 29

No pin was hard to reach for the router (no DRT-0073 message), and detailed routing ended with no violation.

The first landing's views did not route. The detailed router stopped at pin access (DRT-0073) for ``drape_inv_1`` A, ``drape_pal_inv_vpcb`` A and ``drape_pal_inv_vpc`` A_N, because the LEF listed each pin's own Metal1 again under OBS and the cells routed on Metal2. The review table of the Design review page lists these causes with their fixes.
