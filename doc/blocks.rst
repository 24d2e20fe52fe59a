.. _blocks:

Blocks
======

The ``allcells`` block is a small circuit that uses every row cell of the library in both row orientations, placed and routed by OpenROAD. It is the library's test of pin access, and ``signoff``'s ``routed`` check judges its GDS with the PDK's DRC deck and LVS. An eight-stage dual-rail PAL chain runs from the block pins A and A_N to Y and Y_N, with ``drape_pal_inv_vpc`` and ``drape_pal_inv_vpcb`` alternating from the first stage. A four-stage LPAL chain runs from C and C_N to W and W_N, also alternating from ``drape_lpal_inv_vpc``, with every stage on the mode lines MODE and MODE_N. A chain of four ``drape_lpal_and2`` cells runs to G and G_N, alternating from ``drape_lpal_and2_vpcb``, each gate reading the previous AND2 or the LPAL chain's first stage on A and a stage of the PAL or LPAL chain of the phase before its own on B. A chain of four ``drape_lpal_xor2`` cells runs to X and X_N in the same way. A chain of six ``drape_inv_1`` runs from B to Z. The power clocks VPC and VPCB are block pins and are routed to the cells' clock pins as ordinary signal nets. The mode lines reach the LPAL cells through two ``drape_buf_1`` from the pins MODE and MODE_N, and a third buffers CLK. Two ``drape_domino_buf`` read the LPAL inverter chain's W and the AND2 chain's G while CLK is high, to D and E, and a third, whose A is tied high by a ``drape_tiehi``, gives a copy of CLK through the same delay on R. The other tie cells hold the inputs of three spare cells, a ``drape_buf_1`` tied high and a ``drape_inv_1`` and a ``drape_domino_buf`` tied low, whose outputs are left open. Tie cells drive only CMOS inputs, never a power-clocked one (see the Cells page).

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
     - mode lines of every LPAL cell through a ``drape_buf_1`` each, running while MODE = 0
   * - ``CLK``
     - input
     - clock of the domino buffers, through a ``drape_buf_1``
   * - ``B``
     - input
     - input of the inverter chain
   * - ``Y``, ``Y_N``
     - output
     - dual-rail output of the eighth PAL stage
   * - ``W``, ``W_N``
     - output
     - dual-rail output of the fourth LPAL stage
   * - ``G``, ``G_N``
     - output
     - dual-rail output of the fourth AND2
   * - ``X``, ``X_N``
     - output
     - dual-rail output of the fourth XOR2
   * - ``Z``
     - output
     - output of the inverter chain
   * - ``D``, ``E``
     - output
     - domino buffers reading W and G, high from the first high rail in a CLK-high phase until CLK falls
   * - ``R``
     - output
     - domino buffer with A tied high, a copy of CLK
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 straps of the supply grid

The netlist is ``block/allcells.v``, structural Verilog kept as source, and it grows with each landed row cell.

Flow
----

``block/flow.tcl`` is one OpenROAD script. It reads the PDK's technology LEF, ``lef/drape_site.lef`` and the LEF that drape has just written for every cell, links the netlist and checks the power-clocked input rule of the Cells page (``block/inputs.tcl``). The core is sized from the logic area for a utilisation and a number of ``DrapeSite`` rows that each block sets in the Makefile, 50 % in four rows by default. The rows alternate between N and FS, so that neighbouring rows share their rails.

The die, the core and the tracks share one grid. The Metal2 tracks run at the site width of 0.48 um from the die origin, because every pin offers its Via1 landings at multiples of 0.48 um from the cell origin. The Metal1 tracks run at 0.42 um, the pitch of the cell's own tracks. Every other layer takes its pitch from the technology LEF. The origins of die and core lie on multiples of 3.36 um, the least common multiple of the two pitches, and the core's bottom edge lies on a multiple of 10.08 um because ``initialize_floorplan`` snaps it to whole rows. Note that the track script of the OpenROAD platform for this PDK puts Metal2 at 0.42 um, where two landings 0.48 um apart are never both on a track, so the flow does not use it.

The steps that follow are:

#. ``drape_tap`` is inserted in every row, the fewest taps spread evenly that keep every cell within the PDK's latch-up distance of a tap in its own row (LU.a and LU.b, read from the rule deck's JSON values). The distance is measured as the row check below measures it, from the tap's far side to the cell's far side, for the widest cell of the block placed midway between two taps or against a row's end. ``tapcell`` is not used, because it staggers its taps between rows and doubles them in the first and last rows, which took 6 to 8 % of the dense block's core against 3 to 4 % now.
#. ``pdngen`` connects VDD and VSS globally, lays Metal1 followpins on the rails and Metal4 straps with via stacks down to them, and makes the straps the block's supply pins.
#. The taps split every row into segments. Before placement the flow packs the logic cells' widths into those segments, widest first, each into the first segment with room, and stops when they do not fit, naming the count of sites and segments and asking for a lower utilisation or another row count. It also stops when the core is narrower than the widest cell, and for a single row, which cannot hold a cell in both orientations.
#. ``place_pins`` puts the signal pins on Metal2 and Metal3, between two global placements whose density target is the cells' share of the free area plus 0.03 (0.7 at least). The flow then legalises the cells itself (``block/legalise.tcl``). Each cell, widest first, goes to the segment nearest its global place that still has room, and the cells of a segment are packed in the order of their wanted places, each moved right only as far as the cells before it need. ``detailed_placement`` then checks that placement and keeps it. ``detailed_placement`` alone left two or three wide cells out at 80 % in 16 rows (DPL-0036), and the cells that it left out changed from run to run, so the flow no longer depends on it. Where every instance of a logic cell has landed in rows of one orientation, the last of them by name that is not fixed yet is fixed in the nearest row of the other orientation that has room, the row above first, at the first free place from its own x that meets no other fixed cell or, where none is left before the row's end, the first from the row's start, and the rows are legalised again, so that each cell is routed in both orientations. Legalising can push another instance of a cell into a row of its siblings' orientation, so these moves repeat, four rounds at most. ``check_placement`` then checks the result.
#. ``global_route`` and ``detailed_route`` route the signals on Metal2 to Metal5, with seed 42 and at most 64 iterations.
#. ``filler_placement`` fills every gap with ``drape_fill_1`` and ``drape_fill_2``, because an empty gap between the NWell overhangs of two cells leaves an NW.b1 notch.

The flow stops with a non-zero exit status when any of its own checks fails:

* every power-clocked data input is driven by a block pin or a power-clocked output of the phase before,
* the logic cells pack between the taps,
* every logic cell that the block uses is placed at least once in an N row and once in an FS row, and after filling so is every tap and fill cell, and in ``allcells`` (``EVERY_CELL``) every cell of the LEFs read is used,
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

The Makefile sets the paths and settings through the environment (``DESIGN``, ``VERILOG``, ``OUT``, ``LEFS``, ``RULES``, ``ROWS``, ``UTILISATION`` and ``EVERY_CELL``) and runs ``openroad -exit -no_init -threads 3 block/flow.tcl``, then ``klayout -zz -r block/gds.py``. You can point the flow at other views with ``BLOCK_LEFS`` and ``BLOCK_GDS`` on the make command line, which is how the results below that name LEF copies were made. ``make pictures``, which ``make`` runs, draws ``build/pictures/allcells.png`` and ``build/pictures/dense.png`` with the PDK's layer colours, beside the pictures of the cells.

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

To judge the blocks, run:

.. code-block:: sh

   signoff run signoff/drape.toml --only routed -v
   signoff run signoff/dense.toml --only routed -v

Results
-------

The ``allcells`` figures come from ``make`` on 2026-12-24 at commit 82318c0, with the domino, buffer and tie cells, and its ``routed`` verdict from the release run ``signoff run signoff/drape.toml --release -v`` at that commit. The ``dense`` figures come from ``make`` with the cells drawn by the drape of commit d1cbb08 and the flow and netlists of commit 184b7a5, and its verdict from ``signoff run signoff/dense.toml --only routed``. Flow time is the OpenROAD script's own clock, with other flows and benches running on the machine.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - figure
     - ``allcells``
     - ``dense``
   * - die
     - 114.24 x 40.32 um
     - 100.80 x 97.44 um
   * - core
     - 100.80 x 20.16 um, 4 rows
     - 87.36 x 75.60 um, 15 rows
   * - cells
     - 39 logic, 16 taps, 208 fillers
     - 190 logic, 60 taps, 272 fillers
   * - utilisation
     - 53.0 % (logic 49.2 %, taps 3.8 %)
     - 81.8 % (logic 77.4 %, taps 4.4 %)
   * - signal wire (``drt::route_layer_lengths``)
     - 1623.35 um
     - 6352.80 um
   * - signal vias
     - 343
     - 1728
   * - detailed-route violations
     - 0
     - 0
   * - flow time
     - 34.4 s
     - 89.1 s
   * - ``routed``
     - passes: every row cell as now drawn, KLayout DRC with no violation, LVS matched
     - passes: every cell of its configuration as now drawn, KLayout DRC with no violation, LVS matched with 2,284 devices

Four orientation moves were needed in ``allcells`` (``and4``, ``lpal3``, ``tie_spare_high`` and ``and3``). Before the domino, buffer and tie cells joined, at 184b7a5, it had 26 logic cells in an 87.36 um core, 1271.23 um of signal wire and 282 vias, and needed twelve moves in three rounds. In the third round row 2 had no room left for the XOR2 ``xor2`` from row 3, so the flow took row 0, the next row of the other orientation. Before the XOR2 joined, the flow looked only at the next row and only to the right of the cell's own place, and it stopped with "no free place for a fixed cell in row 2" when ``lpal1`` was moved in the second round. ``dense`` needed no move. Before the XOR2, at 04e0389, ``allcells`` had 22 logic cells and 12 taps in a 63.84 um core, 855.82 um of signal wire and 218 vias after three orientation moves, and ``dense``, at 91c0352 with 100 PAL and 50 LPAL inverters and 50 ``drape_inv_1``, had 45 taps in an 80.64 um core, 5568.15 um and 1736 vias. Before the AND2, at 91c0352, ``allcells`` had 8 taps, 493.42 um of signal wire and 135 vias, and one orientation move. With ``tapcell``, ``detailed_placement`` and the 12-site LPAL inverter, at 5d41aa0, ``allcells`` had 12 taps, 561.31 um of signal wire and 150 vias. With the flow's own taps and placement and the 12-site inverter, at 9185444, it had 4 taps, 429.58 um and 135 vias, and ``dense`` had 45 taps in a 70.56 um core, 5600.56 um and 1708 vias.

Dense block
-----------

``dense`` is a test block of 190 logic cells at 80 % logic utilisation in 15 rows, which CI routes and judges with ``signoff/dense.toml``, a configuration of its own whose routed block it is. Its netlist, ``tests/cases/dense/dense.v``, is written by ``tests/cases/dense/make_dense.py`` with seed 21. It holds 80 PAL and 36 LPAL inverters, 12 LPAL AND2 and 12 LPAL XOR2, half of each kind on each phase, in 14 levels of alternating phase, and 50 ``drape_inv_1`` in chains of three to eight from block pins. Each gate's first input reads a gate of the level before, in turn, so that no gate of a level is read twice before every one is read once, and the second input of a two-input cell reads the gate next in that turn, so that it never reads the same gate as its first. The two-input cells serve the architecture's rule that a cell with Metal2 strips, the XOR2, is a library cell once the dense block holds at least ten instances of it in both row orientations and passes ``routed``. The flow found each phase of both cells in rows of both orientations (the AND2 in 2 and 4, and 4 and 2, the XOR2 in 4 and 2, and 1 and 5, N then FS), and ``tests/unit/test_dense.py`` checks that the committed netlist is the generator's and holds at least ten of each. The LPAL gates of levels 0 to 6 share one pair of mode lines and those of levels 7 to 13 another. Every unread output is a block pin. To write the netlist again, run:

.. code-block:: sh

   python3 tests/cases/dense/make_dense.py --out tests/cases/dense/dense.v

The same netlist was placed and routed at 80 % in every row count from 1 to 20 and in 30, 40, 60, 100 and 400 rows (``ROWS`` and ``UTILISATION`` set on the ``block/flow.tcl`` of commit 91c0352, with the views of 280b3a1, on 2026-12-23). From 2 to 60 rows every run routed with no violation, at 80 to 84 % with the taps. The flow refused one row, because no cell can then sit in both orientations, 100 rows, because the taps left segments of 13 sites against the 17-site LPAL inverter, and 400 rows, because the core was narrower than that cell. In 15 rows it routed at 86.6 % logic utilisation (``UTILISATION`` 0.9) and refused 0.93, where 2,000 sites of logic do not pack into the 60 segments between 45 taps although 2,115 sites are free. Before the flow spread its own taps, ``tapcell`` left segments of 18 sites at most in one to three rows, which the same cells did not fit. Before it placed by segments, ``detailed_placement`` stopped with DPL-0036 in 16 rows, leaving out two or three wide cells that changed from run to run. Two runs of the 15-row block on the same inputs write the same DEF.

No pin was hard to reach for the router (no DRT-0073 message), and detailed routing ended with no violation.

The first landing's views did not route. The detailed router stopped at pin access (DRT-0073) for ``drape_inv_1`` A, ``drape_pal_inv_vpcb`` A and ``drape_pal_inv_vpc`` A_N, because the LEF listed each pin's own Metal1 again under OBS and the cells routed on Metal2. The review table of the Design review page lists these causes with their fixes.
