drape, the layout synthesiser
=============================

drape draws one cell per run. It reads the PDK's rule values, the cell template and the cell's transistor netlist, places the devices by a CP-SAT model, routes the nets by negotiation and a second CP-SAT model, draws the result with exact rule values, and writes GDS, LEF and a JSON report. One process draws one cell, so ``make -j`` draws cells in parallel.

drape is a C++17 program built with CMake. It links OR-Tools from ``/opt/or-tools`` and the Debian packages of nlohmann-json and toml++, and its unit tests use Catch2.

Running drape
-------------

``make`` runs drape for every cell. To draw one cell on its own, run it from the repository root:

.. code-block:: sh

   build/cmake/bin/drape --rules $PDK_ROOT/ihp-sg13g2 --template template/drape.toml \
       --netlist build/cells/drape_pal_inv_vpc.spice --cell drape_pal_inv_vpc \
       --gds build/gds/drape_pal_inv_vpc.gds --lef build/lef/drape_pal_inv_vpc.lef \
       --report build/drape/drape_pal_inv_vpc.json

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``--rules DIR``
     - PDK root of IHP SG13G2, from which the KLayout rule deck is read
   * - ``--template FILE``
     - the cell template
   * - ``--netlist FILE``
     - SPICE file that contains the cell's ``.subckt``
   * - ``--cell NAME``
     - the ``.subckt`` to draw, which is also the GDS top cell and the LEF macro
   * - ``--gds FILE``, ``--lef FILE``
     - the layout and its abstract
   * - ``--report FILE``
     - the JSON report (optional)
   * - ``--deterministic-time SECONDS``
     - overrides the template's limit on each solver stage (optional)
   * - ``--adjacent DEVICE,DEVICE,...``
     - keeps the named devices side by side in their order or mirrored, repeatable (optional, see `Adjacent devices`_)
   * - ``--ties``
     - draws the well and substrate ties under the rails, used for ``drape_tap`` (optional)

Power-clocked cells are drawn from their phase variants in ``build/cells/``, never from the schematic in ``cells/`` directly. The build writes each variant from the one schematic by renaming the power-clock port PC to VPC or VPCB.

Rule reader
-----------

Every rule value enters drape through the rule reader and nowhere else. It reads ``sg13g2_tech_default.json``, the file of values that the PDK's own KLayout deck loads, and the GDS layer numbers from the deck's ``layers_def.drc``. drape holds no rule value, no default for a missing one and no margin on top of one, so a changed value in the PDK changes the layout and nothing else.

drape keeps a typed list of the rules it needs, named as the deck names them (``Gat_b``, ``Cnt_f``, ``M1_b``, ``Mn_d`` and so on). Each entry is one of three kinds:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - kind
     - stored as
     - examples
   * - length
     - integer nanometres, checked against the deck's ``grid``
     - widths, spaces, enclosures and extensions
   * - area
     - integer square nanometres, not checked against the grid
     - ``Act_d``, ``Gat_e``, ``M1_d``, ``Mn_d``, ``pSD_k``
   * - count
     - whole number
     - ``Cnt_b1_nr``

Keys that are not on the list are never read. The file also holds text values and rules of devices that drape does not draw, and reading them would reject the PDK's own file. Minimum-area rules are honoured when drawing, because a short Metal1 stub can be smaller than ``M1_d``.

The reader stops drape, with a message that names the file and the rule or layer, when:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - case
     - message
   * - the PDK root has no SG13G2 rule deck
     - ``kit root ... has no SG13G2 rule deck``
   * - the rule file is not JSON or has no ``drc_rules`` object
     - ``rule file ... is not JSON`` or ``... has no drc_rules object``
   * - ``grid`` is missing, not a number or not positive
     - ``rule grid is missing or not a number``
   * - a needed rule is absent
     - ``needed rule Gat_b is missing``
   * - a needed rule is not a number (for example ``"No value"``)
     - ``needed rule ... is not a number``
   * - a needed rule is negative
     - ``needed rule ... is negative``
   * - a needed length is off the grid
     - ``needed length ... is off the 5 nm grid``
   * - a needed count is not a whole number
     - ``needed count ... is not a whole number``
   * - a layer that drape draws is not defined in the deck
     - ``drawn layer ... is not defined``

Netlist reader
--------------

The netlist reader takes the one ``.subckt`` named by ``--cell`` from the SPICE file. Continuation lines are joined, and comments and other subcircuits are skipped. Every instance must be an ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with drain, gate, source and bulk, a ``w`` and an ``l``, and optionally ``ng`` for fingers. A device is folded with ``ng`` and never multiplied with ``m``. The reader rejects the netlist, naming the file and, for a single line, its line number, when it finds:

- a device model other than ``sg13_lv_nmos`` or ``sg13_lv_pmos``
- a missing or unreadable ``w`` or ``l``, or an unreadable ``ng``
- ``m=`` on an instance
- any other parameter, or a line that cannot be parsed
- a port of the cell that no device connects to
- a missing ``.subckt``, a missing ``.ends``, or a cell defined twice

When the devices are split into fingers, drape also rejects an NMOS whose bulk is not VSS, a PMOS whose bulk is not VDD, a width that does not split into equal fingers on the rule grid, and a finger narrower than ``Act_a`` or wider than its row.

Cell template
-------------

Every cell sits on one template, kept in ``template/drape.toml``. The template holds heights and track roles only, and never a rule value.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - site
     - ``DrapeSite``, 0.48 by 5.04 um, class CORE, symmetry Y (``lef/drape_site.lef``)
   * - height
     - 12 Metal1 tracks of 0.42 um, offset 0
   * - width
     - a whole number of 0.48 um sites
   * - rails
     - VSS on the bottom edge and VDD on the top edge, Metal1, 0.44 um wide, centred on the edge
   * - signal tracks
     - 2 to 10
   * - clock tracks
     - VPC on track 5 (y = 2.10 um), VPCB on track 7 (y = 2.94 um)
   * - NMOS row
     - Activ between the VSS rail and track 4
   * - PMOS row
     - Activ between track 8 and the VDD rail, inside NWell
   * - NWell
     - from the middle of the cell (y = 2.52 um) to beyond the top edge

A power-clocked cell puts its clock pin on the track of its phase. No other pin of any cell is placed on track 5 or 7, although a cell's own wires may cross these tracks away from the pin.

The template is rejected when it does not parse, when a section or key is unknown or missing, when a value has the wrong type, or when one track is given two roles.

Cell frame
----------

Before placement, drape derives the cell's frame from the template and the rule values. Devices sit in columns on one pitch, which alternate between diffusion columns and gate columns. Half the column pitch is the largest of three needs: a diffusion contact and its ``Cnt_f`` space on both sides of the gate, two Metal1 strips at ``M1_a`` and ``M1_b``, and two contacts at ``Cnt_a`` and ``Cnt_b``. A diffusion break takes as many empty gate columns as ``Act_b`` asks for. The first column is placed far enough from the cell side that every inner shape keeps a full rule space (``Act_b``, ``M1_b`` or ``Gat_b``) from it, so any two cells abut cleanly.

The pitch is then tightened for each placement. A diffusion between two series devices of one width whose node reaches nothing else needs no contact, and its two gates are moved together until their poly is ``Gat_b`` apart, 0.31 um from gate to gate instead of 0.51 um. This is done only where the other row has no device within one slot of that column, because both rows share the columns. Each discharge stack of the PAL and LPAL cells is such a run of four gates, which makes these cells two or three sites narrower.

A shape whose size is an odd number of grid steps, such as a 0.145 um contact, keeps its size and is placed with the extra step above or to the right of its centre, so that every edge stays on the 5 nm grid. Distances from a column or track centre are always taken to the larger side.

The top of the NMOS Activ and the bottom of the PMOS Activ are set by ``Cnt_e`` from a gate contact on track 4 and track 8. The widest finger of each row follows from the rails and the implant band. drape then checks that the template and the rules agree (``NW_d``, ``NW_c``, ``pSD_i`` and ``pSD_j`` against the rows and the NWell band) and stops with a template error when they do not.

Placement
---------

Each device is split into its ``ng`` fingers, and a finger that is wider than its row is rejected with a request to raise ``ng``. The placement model puts each finger in a gate slot of its row and chooses its orientation. Neighbouring fingers share a diffusion only when their facing terminals are on the same net, and otherwise they must be a diffusion break apart. A gap between two fingers of a row is judged on the row's occupied slots, so that a run of three or more fingers stays legal where a break takes two empty slots. With ``Cnt_f`` lowered to 0.10 um the column pitch narrows until it does, and a constraint on every pair of fingers two slots apart had made the AND2's placement INFEASIBLE and the PAL inverter 19 sites wide in place of 10. The model minimises, in this order, the cell's width in slots, the number of NMOS and PMOS gates of one net that do not share a column, and the sum of every net's column span as an estimate of routing density. The first proposal also counts the nets beyond the lanes of each column, right after the width (see `Lanes`_).

Each row is also laid out as diffusion trails. A finger is an edge between its source and drain nets, a trail is a run of fingers that share every diffusion with the next, and the fewest trails that cover a connected part of a row is half its nets of odd degree, or one where it has none. Each trail after the first costs a diffusion break, so the trail layout of the wider row is a lower bound on the width, which the model is given as a constraint, and the trail layout itself is the first proposal's hint. The width of the first placement is then proven at once. Before this bound, the AND2's placement model ended every proposal at its work limit with a bound near a fifth of its objective, up to four slots wider than the trail layout.

Placement and routing run in turn. The placement model proposes its best placement, routing probes it, and a cut then excludes that placement together with its twins before the next proposal. Each later proposal starts from the one before it and has the much smaller limit ``next_place_deterministic_time``. A small limit alone tends to end on a much wider placement, so a later proposal is held to the first one's width for an equal share of the attempts, then to one slot more, up to the template's ``extra_sites``. Where no placement of the held width is found within the limit, the proposal is solved again without the hold, and its report entry says so. The twins are the mirrored row and, where the schematic is unchanged by exchanging every dual-rail port pair (A with A_N, Y with Y_N), the exchanged placement and its mirror. The cut only records that a placement was tried. It never claims that the placement cannot be routed.

Each probe is a negotiation of the routing (see below) at every width of the placement's window, narrowest first. drape keeps the placement that was routed in the fewest sites, the earliest on a tie, and stops probing when a placement is routed in as few sites as the least device extent of any placement routed so far. The extent differs between placements of one slot count, because of the compaction described under `Cell frame`_. The template's ``attempts`` caps the number of placements probed, and a later placement is proposed only while the cell's cap still holds the full limits of ``route.find`` and ``route`` after it. When no probe routes, CP-SAT decides on the first placement, so an undecided cell still ends with a solver status. A probe that is not routed is reported as ``UNROUTED``, which proves nothing about the placement, and only a CP-SAT stage can report a placement ``INFEASIBLE``. An ``UNKNOWN`` stage is never reported as infeasible.

When the CP-SAT stages on GatPoly and Metal1 end undecided or infeasible, a last stage routes with vertical Metal2 strips on the block's Metal2 grid (multiples of 0.48 um from the cell's origin), on the placements that the loop probed (see `Metal2 strips`_). Each strip node is at least ``Mn_a`` wide and encloses a Via1 by ``Mn_c``, and it is tall enough for ``Mn_d`` and the ``Vn_c1`` endcap, neighbouring nodes of a column join upwards, and a Via1 with its Metal1 bar lands on the Metal1 node of any column within a Metal2 pitch. The Metal2 and Via1 costs of the template's ``[costs]`` section (see `Routing costs`_) keep these candidates for where nothing else routes, and the ``route`` stage counts the strips right after the width (see `Metal2 strips`_). The report lists the Metal1 stages with their status, then the stages ``route.negotiate.metal2``, ``route.find.metal2`` and ``route.metal2``, and ``metal2_shapes`` and ``metal2_strips`` count the Metal2 in the cell.

Routing
-------

Routing runs on a grid of columns by Metal1 tracks, on GatPoly and Metal1 first. Every Metal2 shape in a cell takes tracks from the block router, so Metal2 is offered only in the last stage, as vertical strips on the block's Metal2 grid. The grid has a Metal1 node and a GatPoly node at every column and track, wires between neighbouring nodes on both layers, and two poly contacts at every node, one whose Metal1 pad lies across the track and one whose pad lies along it, so that a net that goes on along the track is not widened into the next column. A net can therefore cross another net's Metal1 in poly, over the channel between the rows or under the rails. Every candidate is drawn with exact rule values before any model is built, so neither the negotiation nor the solver meets a shape that has not been measured.

Pairs of candidates are related by their drawn shapes:

- Two candidates whose contacts overlap or come closer than ``Cnt_b`` are forbidden, whatever their nets, because contacts never merge into a bar and no third shape mends their space.
- Two candidates closer than their layer's space may only be used together when a third candidate bridges them into one clean shape.
- Two candidates that touch must carry the same net, and are allowed together only where their union keeps the layer's space (``M1_b``, ``Gat_b``) between facing outsides and its width (``M1_a``, ``Gat_a``) across facing insides, measured corner to corner as the kit's deck measures them. A poly contact pad that meets a gate end along 55 nm is a neck under ``Gat_a`` and is forbidden.
- Poly within ``Gat_d`` of Activ, and a poly contact within ``Cnt_e`` of Activ, are forbidden outright. Poly in line with a gate and no wider than it only lengthens that gate and is allowed. This holds for a neighbouring finger's gate too, where both fingers form one diffusion and the neighbour's Activ spans this one's height, because the edge between the two fingers' Activ lies inside the merged diffusion.

Each signal pin is a horizontal Metal1 bar on a signal track, as tall as the Metal1 enclosure of a Via1 (``V1_a`` and twice ``V1_c``). It spans two landings on the block's Metal2 grid (multiples of 0.48 um from the cell's origin) and reaches ``V1_c1`` beyond each, so a Via1 lands on either end inside the bar. A clock port's pin can only lie on the track of its phase, and no other pin lies on track 5 or 7. Because the bar is a candidate like any other, the relations keep both landings ``M1_b`` from every other net, and no other net's Metal1 crosses the bar.

The router first negotiates a routing, as PathFinder does for FPGAs. Each net in turn is grown as a tree from its first terminal to the nearest terminal not yet reached, by a shortest-path search whose cost for a candidate rises with the other nets that claim it or a candidate in conflict with it, and with a history of past conflicts. A lone Metal1 node gets a wire of its own and two close shapes of one net get their bridge. A bridge can bring close shapes or lone nodes of its own, so both steps repeat until the net stops growing, at most ``passes`` times (see `Routing costs`_). A pin place never serves as a bridge, because a port has exactly one pin shape. A Metal1 run that is too small for ``M1_d`` grows the same way (see below). The nets are routed again until no conflict is left, at each width in turn. A width is given up after the template's ``rounds``, or sooner, after ``stall_rounds`` iterations in a row in which the conflicts and the unfinished nets have not fallen below their fewest. Negotiation takes a few seconds at most per placement.

A Metal1 piece that reaches no other track, no pin and no large fixed shape is a horizontal run on one track, and where the columns are close (0.155 um between the gates of a bare series diffusion) a run of one or two wires is smaller than ``M1_d``. Before drape knew this, a jumper of one wire and one poly contact was drawn at 0.0664 um² and the cell failed in drawing. drape therefore lists every run between the rails whose own shapes fall under ``M1_d``. Where such a run is used and neither wire that would extend it is, the Metal1 that its nodes' contacts, vias, pins and fixed shapes add outside the track must make up the rest. The model holds this as one linear constraint per run, and negotiation grows a run that breaks it by the cheaper extension or by a wire to another track, so that both see the same rule.

The negotiated routing is then handed whole to a CP-SAT model, flows included. In that model each candidate carries at most one net, and each net is a single-commodity flow from its first terminal to the others, so every terminal is joined to the first through candidates of that net. A Metal1 node must be used with a wire or a pin unless it only lands on a fixed Metal1 shape that already meets ``M1_d``. The cell width is chosen inside the model, from the devices' own extent up to the number of extra sites given in the template. The model is solved twice:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - stage
     - what it solves
   * - ``route.find``
     - any routing at any allowed width. Where negotiation routed the placement, the stage solves the model with every variable fixed to the negotiated routing, which takes a few hundredths of a unit and ends OPTIMAL where the routing keeps every rule of the model. Without a negotiated routing it searches on its own, with no objective and no linear relaxation.
   * - ``route``
     - the fewest sites first and then the least wiring cost, starting from the routing that ``route.find`` found. CP-SAT interleaves its subsolvers on the one worker, so that large neighbourhood search can rework that routing.

A stage that is handed a complete routing always ends at least FEASIBLE. The ``route`` stage first checks the routing that ``route.find`` handed it with every variable fixed, and then searches. Where CP-SAT ends that search without a solution of its own, drape keeps the checked routing, and the stage's report entry gives the reason in its ``note``. The check comes first because a search that spends the rest of the cell's cap would leave none for it, as the LPAL AND3 of the reach set showed (31.1 units, and its ``route.metal2`` ended UNKNOWN). A handed routing that fails the check means that negotiation and the model disagree, so drape stops with a model bug that names the stage (status ``MODEL_BUG``) instead of searching past it. Before this, an XOR2 probe ended UNKNOWN in ``route.metal2`` after 12 units, from a routing that ``route.find.metal2`` had proven legal.

The report gives the ``route`` stage's bound in sites (``sites_bound``), so you can see whether a narrower cell has been ruled out. Each net's connection holds under an assumption literal, and when ``route.find`` proves that no routing exists, the message names the nets of the solver's core.

The routing code follows these steps, one source file each in ``src/route/``: the candidate grid of devices, rails, nodes, links, Metal2 strips and pin places (``candidates.cpp``), the rule relations and terminals (``relations.cpp``), the short Metal1 runs (``areas.cpp``), the negotiation (``negotiate.cpp``), the CP-SAT model with its assignments and hints (``model.cpp``) and the read back into shapes (``readback.cpp``). ``route.cpp`` runs them in turn as named stages.

After drawing, drape checks every signal pin again on the drawn shapes. A pin needs at least two Via1 landings on the Metal2 grid whose Metal1 enclosure lies on the pin's own metal and keeps ``M1_b`` from every other net and from the cell sides. A cell that fails this check is not written.

Routing reach
-------------

Neighbouring columns are 0.255 um apart, against ``M1_b`` and ``Gat_b`` of 0.18 um, so Metal1 or poly on one column excludes the same layer on the next, and a poly contact pad blocks both neighbours. The nets that run along a cell therefore share a few horizontal lanes, and the changes below give them more and let both routers see the same limits.

Forbidden pairs
~~~~~~~~~~~~~~~

A pair of candidates that may never be used together, by one net or by two, is decided by one predicate that the negotiation and the CP-SAT model both call: a ``Cross`` relation, or a ``Close`` pair that no live candidate bridges. Before, negotiation counted a bridgeless close pair only against other nets, kept choosing it for its own net, and then failed to bridge it. It now prices such a pair as a conflict for every net, and bans a candidate outright where it is close to a fixed shape with no live bridge. An unrouted negotiation also hands the CP-SAT stage of the same grid its closest iteration (the fewest conflicts and unfinished nets over every width) as a hint, and its report note names the nets left in conflict there.

Diffusion contacts
~~~~~~~~~~~~~~~~~~

A diffusion with two or more terminals takes every contact that fits, centred, unless fewer contacts moved to the rail's side of the diffusion leave one more signal track free for other nets. Then it takes the most contacts that still free that track, and never fewer than half the contacts that fit. A 0.8 um finger fits two contacts, and one contact next to the rail frees track 3 in the NMOS row and track 9 in the PMOS row. A 0.3 um finger has room for one contact and is left as it was, and so is a 0.74 um finger, whose single contact would still block track 3.

The cost is the resistance of the contacts removed. The PDK's Magic extraction file gives 17 ohm per diffusion contact (22 ohm at its high corner), so one contact in place of two adds 8.5 ohm. ``bench/contact_resistance.sp`` gives 932 ohm for a fully on 0.8 um ``sg13_lv_nmos`` finger at tt 25 C with 50 mV across it, and 2.44 kohm for an ``sg13_lv_pmos`` finger, so the added resistance is 0.9 % and 0.35 % of theirs.

Lanes
~~~~~

A net crosses a diffusion column where its terminal columns lie on both sides of it. The diffusion contacts take the tracks beyond the rows' gate-contact tracks, so a diffusion column offers the Metal1 lanes from track 4 to track 8 (``nmos_below_track`` to ``pmos_above_track``), five with the template. Every placement's report note gives its busiest column with the number of nets that cross it against these lanes, and a failed cell names that column and its nets.

The first placement proposal also prices the nets beyond the lanes. For every net and inner diffusion column, one Boolean variable says that the net starts left of the column and one that it ends right of it, each forced only where it must hold, and a third marks a crossing. The excess over the lanes at each column is counted in the objective after the width and ahead of the shared gate columns. The later proposals are solved without these variables, because with them the model nearly triples (4,154 variables for the AND2 against 1,530) and its later proposals ended UNKNOWN within their 0.25 units, which ends the loop. Where the priced model finds no placement within ``place_deterministic_time``, the first proposal is solved again unpriced, and its report note says so. This happens to the AND2 with ``Cnt_f`` lowered to 0.10 um, whose model then has 63 slots and 6,128 variables. With the PAL inverter's lanes narrowed to three in a Catch2 case, its first proposal keeps three nets across its busiest column where the unpriced one has four.

Metal2 strips
~~~~~~~~~~~~~

Where no CP-SAT stage routes a placement on GatPoly and Metal1, drape negotiates with vertical Metal2 strips on the block's Metal2 grid, first on the placement of the Metal1 stages and then on every other placement that the loop probed, in order, and routes the first one that negotiates. Only where none does is CP-SAT left to decide on the first. A strip's Via1 lands on the Metal1 node of any column within one Metal2 pitch (0.48 um) of the strip, with a Metal1 bar from the node to the via. The ``route`` stage then minimises the sites first, the strips second (a column of the Metal2 grid that any node of the cell uses) and the wiring cost third.

A strip of a pin's net is part of that pin's PORT in the LEF, and an inner net's strip lies under OBS. A cell with strips is a library cell like any other once the dense test block holds at least ten instances of it in both row orientations and passes the ``routed`` check of signoff, whose LVS of the merged GDS sees a short that neither the block router nor DRC reports.

Reach set
~~~~~~~~~

``tests/cases/reach/`` holds netlists of 12 to 30 devices that the library does not hold, CMOS and power-clocked. ``make reach`` draws each within the cell cap into ``build/reach/``, judges the drawn ones with ``signoff run signoff/drape_reach.toml --only drc,lvs`` (as row cells beside ``drape_tap``, since they hold no well ties), and prints a table. A netlist that drape fails, or draws over the cap, stays in the set with a ``reach:`` row on the pending list. The table below is ``make -j5 reach`` with the drape of commit 568af1c on 2026-12-24, on six of the eight cores while a CI run used the other two. Every drawn netlist passed drc and lvs, and ``signoff run signoff/drape_reach.toml --only lef`` on the same build passed ``lef`` for all of them, the three with strips included. An empty bound means that the ``route`` stage kept the routing it was handed and proved none.

.. list-table::
   :header-rows: 1
   :widths: 20 28 7 6 6 6 7 8 22

   * - netlist
     - circuit
     - devices
     - sites
     - sites bound
     - Metal2 strips
     - units
     - wall (s)
     - result
   * - ``reach_tg_latch``
     - transmission-gate D latch with feedback
     - 14
     - 10
     - 10
     - 4
     - 20.7
     - 76.5
     - drawn with strips
   * - ``reach_tg_dff``
     - transmission-gate master-slave flip-flop
     - 24
     - 
     - 
     - 
     - 24.8
     - 286.0
     - failed, ``route.find.metal2`` UNKNOWN within 18 sites, 5 nets across the busiest column
   * - ``reach_fa_mirror``
     - mirror full adder with output inverters
     - 28
     - 
     - 
     - 
     - 25.8
     - 357.0
     - failed, ``route.find.metal2`` UNKNOWN within 19 sites, 6 nets across the busiest column
   * - ``reach_tg_mux2``
     - transmission-gate 2:1 multiplexer with inverters
     - 12
     - 10
     - 9
     - 0
     - 9.4
     - 54.5
     - drawn
   * - ``reach_ao22_2``
     - AND-OR 22 with output inverter
     - 12
     - 10
     - 8
     - 0
     - 11.9
     - 45.9
     - drawn
   * - ``reach_oa22_2``
     - OR-AND 22 with output inverter
     - 12
     - 10
     - 8
     - 0
     - 12.4
     - 43.6
     - drawn
   * - ``reach_xor2``
     - static CMOS XOR2 with input inverters
     - 12
     - 9
     - 9
     - 0
     - 12.2
     - 49.5
     - drawn
   * - ``reach_maj3``
     - majority of three
     - 12
     - 8
     - 8
     - 0
     - 10.7
     - 26.3
     - drawn
   * - ``reach_nand3_nor3``
     - NAND3 and NOR3
     - 12
     - 8
     - 8
     - 0
     - 8.1
     - 34.4
     - drawn
   * - ``reach_pal_and2``
     - PAL AND2, the LPAL AND2 without mode switch and clamp
     - 18
     - 17
     - 17
     - 0
     - 11.0
     - 29.8
     - drawn
   * - ``reach_lpal_xor2_split``
     - LPAL XOR2 whose four discharge stacks share no inner node
     - 30
     - 34
     - 
     - 5
     - 30.6
     - 1002.0
     - drawn with strips, over the cap
   * - ``reach_lpal_and3``
     - LPAL AND3 with mode switch and clamp
     - 30
     - 26
     - 
     - 10
     - 31.1
     - 456.7
     - drawn with strips, over the cap

The set takes 208.7 units and 2,462 s of drawing. The two LPAL netlists of 30 devices pass the cap of 30 units by the overrun of their ``route.metal2`` stage, whose model has about 190,000 variables, so CP-SAT stops more than a unit after its limit. The drape of commit 7d1abb2, before the changes of this section, drew 5 of the 12 (the two AND-OR gates with Metal2 strips) in 239.1 units, and the LPAL AND3 overran the cap at 30.9 units. The latch, the smallest sequential netlist, is drawn in a Catch2 case in CI.

Solver settings
---------------

Every CP-SAT model runs with one worker, a fixed seed and a limit on deterministic time, and the negotiation has no randomness at all. Deterministic time counts work rather than seconds, so the same input gives the same GDS and LEF with the same OR-Tools build, whatever the load of the machine. The template's ``[solver]`` section holds the settings. Every limit is counted against the cell's cap, so that one cell never spends more than ``cell_deterministic_time`` in all. A stage gets its own limit or what is left of the cap, whichever is less, and the report gives the sum as ``units``.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - key
     - value
     - meaning
   * - ``seed``
     - 7
     - CP-SAT's random seed
   * - ``place_deterministic_time``
     - 3
     - limit of the first placement
   * - ``next_place_deterministic_time``
     - 0.25
     - limit of each later placement, which starts from the one before
   * - ``find_deterministic_time``
     - 8
     - limit of ``route.find`` where it must search, and of every check of a handed routing
   * - ``route_deterministic_time``
     - 8
     - limit of the ``route`` stage
   * - ``cell_deterministic_time``
     - 30
     - cap of every stage of one cell together, the budget of each cell
   * - ``extra_sites``
     - 2
     - sites beyond the devices' own extent that routing may add
   * - ``rounds``
     - 400
     - negotiation iterations at each width
   * - ``stall_rounds``
     - 100
     - negotiation iterations without fewer conflicts after which a width is given up
   * - ``attempts``
     - 24
     - placements probed at most

The template is refused when the first placement and both routing stages do not fit in the cap together. ``--deterministic-time`` overrides every stage limit, but not the cap. CP-SAT stops at its next check of the limit, so a stage can overrun its limit by a few hundredths of a unit, and the ``route`` stage of ``drape_pal_inv_vpc`` overran by 2.3 units in the benchmark below. A later placement that is solved again without its hold spends up to twice its limit.

Routing costs
~~~~~~~~~~~~~

The template's ``[costs]`` section holds the cost of every routing candidate and the constants of the negotiation. Both the negotiation and the ``route`` stage read the same costs, so a change here moves the drawn wiring and must be followed by ``make views``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - key
     - value
     - meaning
   * - ``metal1_across``, ``metal1_along``
     - 2, 4
     - a Metal1 step to the next column and to the next track
   * - ``poly_across``, ``poly_along``
     - 4, 6
     - a GatPoly step to the next column and to the next track
   * - ``poly_stub``
     - 6
     - GatPoly from a gate end out to the next track
   * - ``poly_contact``
     - 8
     - a poly contact with its Metal1 pad
   * - ``metal2``, ``via1``
     - 60, 40
     - a Metal2 strip step and a Via1 with its Metal1 bar, offered in the last stage only
   * - ``passes``
     - 8
     - rounds of lone-node support and bridging for one net in one negotiation iteration
   * - ``pressure``, ``growth``, ``pressure_limit``
     - 0.5, 1.5, 1000
     - weight of other nets' present claims in the first iteration, its factor after each iteration, and its cap
   * - ``history``
     - 1
     - added to a candidate's history cost at each conflict on it

Every cost must be a positive whole number and ``growth`` at least 1. The Metal2 and Via1 costs are an order above the rest, so that the solver takes Metal2 only where it must.

Drawing
-------

The routed shapes are completed with the VSS and VDD rails at the chosen width, the pSD and NWell bands of the PMOS row, and the cell outline on prBoundary. The PMOS pSD band stops half a ``pSD_b`` short of the top edge, so that it keeps ``pSD_b`` from the band of the mirrored row above.

A cell without devices is drawn at the width that ``--sites`` gives, one site by default. The fill cells ``drape_fill_1`` and ``drape_fill_2`` are drawn so, with the rails and the NWell band across their whole width, so that the band runs on through the gap that they fill.

For the tap cell (``--ties``), drape draws a row of substrate contacts inside the cell next to each rail, with pSD over the VSS tie and NWell over the VDD tie, and a Metal1 patch from the rail over the contacts as part of the rail's pin. The tie Activ keeps half an ``Act_b`` from the cell sides, so that two taps abut in a row, and its pSD keeps half a ``pSD_b`` from the rail edge, so that the ties of two rows never touch. The tap is therefore 2 sites (0.96 um) wide. Every pin, the rails included, is drawn on Metal1 drawing and Metal1 pin with a text label of its net. The GDS layer numbers come from the deck's layer definitions.

A port is an input when it reaches only gates or is a clock, an output when it reaches a diffusion, and VDD and VSS are INOUT. Before writing, drape measures the area of every connected piece on Metal1, Metal2, GatPoly, Activ and pSD against ``M1_d``, ``Mn_d``, ``Gat_e``, ``Act_d`` and ``pSD_k``, and stops with an error when a piece is too small.

Outputs
-------

The GDS and LEF writers are part of drape. The LEF macro has its class (CORE, CORE WELLTAP for the tap and CORE SPACER for the fillers), its SIZE, SITE ``DrapeSite`` and SYMMETRY X Y. Each pin's PORT holds every Metal1 shape of its net, so the block router sees the whole net as the pin. The rails are ABUTMENT shapes with USE POWER or USE GROUND, and every other pin, the clock pin included, has USE SIGNAL. A pin's PORT also holds the Metal2 strips of its net, on LAYER Metal2. OBS holds the Metal1 and Metal2 of inner nets only. A pin's own metal is never under OBS, because the block router reads that as a short to the pin, and a strip left out of the LEF would look like a free track.

The JSON report contains the cell's sites, width and area, the solver settings, and one entry for each solver stage:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - field
     - meaning
   * - ``attempt``, ``stage``
     - the placement attempt and the stage (``place``, ``route.negotiate``, ``route.find``, ``route``, and the same three with ``.metal2`` for the last stage)
   * - ``status``
     - CP-SAT's status, ``OPTIMAL`` or ``FEASIBLE`` in a written report, and ``ROUTED`` or ``UNROUTED`` for a negotiation
   * - ``iterations``
     - the negotiation's iterations over every width it tried
   * - ``note``
     - for a placement, the busiest column with the nets that cross it against the lanes (see `Lanes`_); for an unrouted negotiation, the nets left in conflict at its closest iteration with their count of conflicting candidates
   * - ``objective``, ``bound``, ``gap``
     - the objective reached, the best proven bound and the relative gap between them
   * - ``deterministic_time``
     - the work spent, in CP-SAT's deterministic seconds
   * - ``branches``, ``conflicts``, ``variables``, ``constraints``
     - the size of the model and of the search

The report also gives ``metal2_shapes``, the number of Metal2 shapes in the cell, and ``metal2_strips``, the number of vertical Metal2 runs (shapes of one x extent that overlap or touch), and lists the binding rules, the rules whose values set a distance of the drawn cell exactly, each with its value in nanometres and where it binds, and every rule value that was read. A stage that ends ``FEASIBLE`` is written like an optimal one, and its gap is reported.

Benchmark
---------

``make benchmark`` draws every cell one at a time into ``build/benchmark/`` and prints a table from the JSON reports. It is a measurement, not a test, so nothing fails on a slow run. The columns are the cell's sites and width, the ``route`` stage's bound in sites, the number of Metal2 shapes and of Metal2 strips, the attempt that was drawn out of those probed, the status of each stage of that attempt, the deterministic units of every stage together, and the wall seconds of the whole run. Where the Metal2 stage drew the cell, its three statuses follow the Metal1 ones. The units do not depend on the machine or its load, and the wall seconds do.

The table below comes from ``make benchmark`` at commit 28e24ad on 2026-12-23, on a machine with 8 cores, while the four probes of the next table were drawn on other cores. The columns before the change are the same cells drawn one at a time by the drape of commit 8bbc6e8 with its own template on the same machine and day, also beside those probes.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 16 9 9 9 9

   * - cell
     - sites
     - sites bound
     - Metal2
     - attempt
     - units
     - wall (s)
     - units before
     - wall before (s)
   * - ``drape_pal_inv_vpc``
     - 10
     - 10
     - 0
     - 2 of 2
     - 10.4
     - 17.3
     - 21.3
     - 119.6
   * - ``drape_pal_inv_vpcb``
     - 10
     - 10
     - 0
     - 1 of 1
     - 10.1
     - 14.2
     - 19.6
     - 36.3
   * - ``drape_lpal_inv_vpc``
     - 12
     - 12
     - 0
     - 2 of 2
     - 9.3
     - 11.2
     - 23.1
     - 85.4
   * - ``drape_lpal_inv_vpcb``
     - 12
     - 12
     - 0
     - 2 of 2
     - 9.3
     - 11.3
     - 27.3
     - 148.2
   * - ``drape_inv_1``
     - 3
     - 3
     - 0
     - 1 of 11
     - 4.1
     - 5.3
     - 1.9
     - 2.9
   * - ``drape_tap``, ``drape_fill_1``, ``drape_fill_2``
     - 2, 1, 2
     - 
     - 0
     - 
     - 0.0
     - 0.0
     - 0.0
     - 0.0

Every stage of the chosen attempt ended OPTIMAL or FEASIBLE, after a ``route.negotiate`` that ROUTED. The eight cells take 43.2 units and 59.3 s in all, against 93.2 units and 392.4 s before. Before the change ``drape_pal_inv_vpc`` took 11 sites, one over its bound, and every other cell had the width it has now. Every PAL and LPAL cell now meets the ``route`` stage's bound, which covers only the placement drawn. ``drape_inv_1`` probes eleven placements, because none of its routings reaches the least device extent until the ``route`` stage narrows the first one to 3 sites, and its cost rose from 1.9 to 4.1 units. Most of the units of every cell are now the ``route`` stage's 8 units and its overrun. Of the wall time before the change, most went to building the candidate grid and its relations once per placement (about 3 s for a PAL inverter), because the union check rastered every pair of touching candidates at 5 nm. It now works on the shapes' own edges and takes 0.06 s per placement, so the grid is built again for every placement instead of being kept between them.

With its standby clamp (commit 280b3a1, four more NMOS, 18 devices), the LPAL inverter draws in 17 sites against a bound of 16 for the placement drawn, in 17.3 units for each phase, its second of 24 placements.

The library of the two-input cells' issue was drawn by ``make -j4 cells`` on 2026-12-23 with the drape of that issue, while four XOR2 probes ran on the other cores of the 8-core machine, so its wall times are high. The units do not depend on the load.

.. list-table::
   :header-rows: 1
   :widths: 24 8 9 9 8 12 30 9 9

   * - cell
     - sites
     - width (um)
     - sites bound
     - Metal2
     - attempt
     - stages of the attempt drawn
     - units
     - wall (s)
   * - ``drape_pal_inv_vpc``
     - 10
     - 4.80
     - 10
     - 0
     - 2 of 2
     - OPTIMAL ROUTED OPTIMAL FEASIBLE
     - 10.4
     - 70.7
   * - ``drape_pal_inv_vpcb``
     - 10
     - 4.80
     - 10
     - 0
     - 1 of 1
     - OPTIMAL ROUTED OPTIMAL FEASIBLE
     - 10.1
     - 64.7
   * - ``drape_lpal_inv_vpc``
     - 17
     - 8.16
     - 16
     - 0
     - 2 of 24
     - FEASIBLE ROUTED OPTIMAL FEASIBLE
     - 17.3
     - 216.1
   * - ``drape_lpal_inv_vpcb``
     - 17
     - 8.16
     - 16
     - 0
     - 2 of 24
     - FEASIBLE ROUTED OPTIMAL FEASIBLE
     - 17.3
     - 209.9
   * - ``drape_lpal_and2_vpc``
     - 23
     - 11.04
     - none
     - 0
     - 8 of 24
     - FEASIBLE ROUTED OPTIMAL FEASIBLE
     - 18.2
     - 372.2
   * - ``drape_lpal_and2_vpcb``
     - 24
     - 11.52
     - none
     - 0
     - 8 of 24
     - FEASIBLE ROUTED OPTIMAL FEASIBLE
     - 18.2
     - 414.0
   * - ``drape_inv_1``
     - 3
     - 1.44
     - 3
     - 0
     - 1 of 11
     - OPTIMAL ROUTED OPTIMAL OPTIMAL
     - 4.1
     - 18.1
   * - ``drape_tap``, ``drape_fill_1``, ``drape_fill_2``
     - 2, 1, 2
     - 0.96, 0.48, 0.96
     - 
     - 0
     - 
     - 
     - 0.0
     - 0.0

The ten cells take 95.6 units in all, against the library's budget of 300, and every cell stays under its 30. The AND2's ``route`` stage ended UNKNOWN in both phases within its 8 units and kept the routing that ``route.find`` had checked, so it reports no bound. Its width is then the width of the negotiated routing, one site over the narrowest option in the vpcb phase.

With the changes of `Routing reach`_, the library was drawn again by ``make -j8`` at commit b27c0b2 on 2026-12-24, with nothing else running on the 8-core machine. The columns before it are those of the run above.

.. list-table::
   :header-rows: 1
   :widths: 24 8 9 9 8 12 9 9 12

   * - cell
     - sites
     - sites bound
     - Metal2 strips
     - attempt
     - placements routed
     - units
     - wall (s)
     - sites and units before
   * - ``drape_pal_inv_vpc``
     - 10
     - 10
     - 0
     - 2 of 2
     - 2
     - 8.5
     - 26.1
     - 10, 10.4
   * - ``drape_pal_inv_vpcb``
     - 10
     - 10
     - 0
     - 1 of 1
     - 1
     - 8.3
     - 23.8
     - 10, 10.1
   * - ``drape_lpal_inv_vpc``
     - 16
     - 16
     - 0
     - 19 of 19
     - 7
     - 16.2
     - 80.5
     - 17, 17.3
   * - ``drape_lpal_inv_vpcb``
     - 16
     - 16
     - 0
     - 19 of 19
     - 7
     - 16.2
     - 82.8
     - 17, 17.3
   * - ``drape_lpal_and2_vpc``
     - 23
     - none
     - 0
     - 1 of 1
     - 1
     - 11.1
     - 27.3
     - 23, 18.2
   * - ``drape_lpal_and2_vpcb``
     - 23
     - none
     - 0
     - 1 of 1
     - 1
     - 11.1
     - 26.3
     - 24, 18.2
   * - ``drape_inv_1``
     - 3
     - 3
     - 0
     - 1 of 1
     - 1
     - 6.5
     - 13.3
     - 3, 4.1

The ten cells take 77.7 units in all, against the library's budget of 250, and every cell stays under its 30. Every cell is drawn on GatPoly and Metal1, and the whole library with both blocks took 1 min 57 s. The LPAL inverter is one site narrower and meets its bound, and the AND2's vpcb phase is one site narrower. The AND2's first placement, priced for its lanes, routes in negotiation in both phases and ends the loop, so the AND2 costs 11.1 units and 27 s where it cost 18.2 units and about 175 s. The LPAL inverter's first placement does not route, and its nineteenth does, so it costs 16.2 units against 11.1 with an unpriced first placement of the same drape. ``drape_inv_1`` costs 2.4 units more, all in its ``route`` stage, whose model grew from 4,009 to 4,687 variables with the second poly contact at every node. Its first placement now routes in 3 sites, so it probes one placement where it probed eleven.

Negotiation time
~~~~~~~~~~~~~~~~

Negotiation costs no deterministic units, but it took most of the wall time of a cell that it cannot route. A ``perf record`` of ``drape_lpal_xor2_vpc`` at commit 9e53247 over its first 100 s put 35 % of the samples in the cost of other nets' claims on an element and its partners, which walked every partner of the element at each look-up, and 32 % in the test of whether a net may use an element, which searched two sets. Both are now read from counts that the negotiator keeps as each net is used and ripped up. The counts give the same prices, so every library cell, both XOR2 phases included, draws the same GDS and LEF, compared byte by byte, and the reports the same units. With the counts alone the XOR2's vpc phase took 170.5 s against 560.7 s (both beside one to three other drape runs on 8 cores), and its 32 negotiations on GatPoly and Metal1 and with strips took 73 s against about 445 s. The path search now also keeps its buffers between searches and resets only what it wrote, in place of filling three arrays of the grid's size for every search; in ``make -j8`` beside the other cells the vpc phase then took 174.2 s, which shows no gain under that load. On the idle machine, one run of each on a core of its own, the drape of commit 8932c27 drew the vpc phase in 142.2 s with 58.8 s of negotiation, and the same drape with the arrays filled for every search in 147.8 s with 62.7 s, the same GDS both, so the buffers save about 6 % of the negotiation. The drape of commit d1cbb08 has both changes.

Adjacent devices
~~~~~~~~~~~~~~~~

With the standby clamp the AND2 has 24 devices, 21 of them in the NMOS row, and drape did not draw it. Every one of its 24 placements stayed unrouted in negotiation with 100 to 200 conflicts left, ``route.find`` ended UNKNOWN, and the Metal2 stage did not route either. With a ``route.find`` limit of 150 units on the first placement, CP-SAT still ended UNKNOWN. Longer negotiation (3,000 rounds), slower growth of the present-congestion weight, a lower weight limit and a smaller history step each changed nothing, and neither did four more extra sites. The conflicts lay in the channel between the rows, around the clamp's devices, which the placements split into two pairs ten slots apart. The LPAL inverter, whose placements keep its clamp in one run (Y_N, Y, KN, MODE, VSS, MODE, KY, Y_N, Y along the diffusion, under the PMOS pair and the mode switch), draws.

A schematic can therefore name devices that must sit side by side, in their order or mirrored, with ``--adjacent`` on its ``* drape:`` line:

.. code-block:: text

   * drape: --adjacent XKY1,XKY2,XKN2,XKN1

Each pair of neighbours must be in one row and share a diffusion net, and each device must have one finger. drape refuses a group that names a device twice, a device that is not in the cell or a pair with no shared net, naming the devices. With the clamp held in one run, the AND2's eighth placement routes on GatPoly and Metal1 in both phases. The option only adds constraints to the placement model, so every other cell is drawn exactly as before.

The XOR2 with its clamp is still not drawn. It has four inner nets of its own besides those of the AND2 (NA and NAN of the pass tree, DA and DAN of the discharge tree), each on three devices, so its NMOS row needs at least three diffusion breaks and routes those four nets along the row. With the clamp held together, negotiation routed none of the 24 placements on GatPoly and Metal1, and ``route.find`` and the Metal2 stage ended UNKNOWN (26.4 units). With the pass tree (XNN1, XNA, XNAN, XNN0) and the discharge tree (XDA3 to XDA1, XDY1, XDY0, XDAN1 to XDAN3) held as well, the seventh placement ended UNKNOWN, none of the six before it routed, and the Metal2 stage ended UNKNOWN (22.3 units). A trial negotiation that also priced a turn between two shapes of one net that no bridge can join routed it only with Metal2 strips, in 27 sites with 81 Metal2 shapes in 22.1 units with all three groups held, and in 28 sites with the clamp alone. That change was not kept, because a library cell holds no Metal2. An XOR2 whose pass tree is not shared, eight pass devices in series pairs with no inner net to route, had no wrong rail in the schematic gate bench and drew 202.9 fJ per cycle at tt with 5 fF against 202.1 fJ, but it did not route either, with the clamp held alone (25.6 units) or with both pass groups held too (27.9 units), and it is not kept. The XOR2 therefore stays on the pending list. The counts of conflicts above come from a build of drape that printed them, which is not kept either. These runs were made on 2026-12-23. With the drape of commit 568af1c (see `Routing reach`_), the XOR2 with the clamp held together was drawn in both phases only by the Metal2 stage, in 26 sites with 12 strips (vpc) and 11 strips (vpcb), each in 27.5 units and about 560 s beside other runs on 2026-12-24. It is a library cell since the dense block holds twelve XOR2 and passes ``routed`` (see the Cells and Blocks pages).

Failure
-------

A CP-SAT stage that ends UNKNOWN, INFEASIBLE, MODEL_INVALID or MODEL_BUG fails the cell, except the ``route`` stage, which keeps a handed routing as described under `Routing`_. drape then prints the stage and its status, the nets that the stage names, and the busiest column of the placement that it was given with the nets that cross it against its lanes, exits non-zero and writes no GDS or LEF, so a cell that the solver did not decide never reaches sign-off. A negotiation that ends ``UNROUTED`` only moves drape on to the next placement, and where no placement is routed, CP-SAT decides on the first. Any other error (from the rule reader, the template, the netlist or the drawing) ends drape in the same way, and the outputs of an earlier run of the same cell are removed first.

A failed run still writes its report, with ``result`` set to ``failed`` and a ``failure`` entry:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - field
     - meaning
   * - ``stage``
     - drape's stage that failed (``rules``, ``template``, ``netlist``, ``place``, ``route``, ``draw`` or ``write``)
   * - ``message``
     - the error as drape printed it
   * - ``solver_stage``, ``status``, ``attempt``
     - the solver stage that ended the run and its status, where a solver stage did
   * - ``note``
     - how that stage ended, where its status alone does not say

The report of a run that failed before its netlist was read holds only these and the seconds. A later report holds every stage that ran, with its work, so the cost of a failure can be read as well as that of a drawing.
