drape, the layout synthesiser
=============================

drape draws one cell per run. It reads the PDK's rule values, the cell template and the cell's transistor netlist, places the devices and routes the nets with two CP-SAT models, draws the result with exact rule values, and writes GDS, LEF and a JSON report. One process draws one cell, so ``make -j`` draws cells in parallel.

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

Keys that are not on the list are never read. The file also holds text values and rules of devices that drape does not draw, and reading them would reject the PDK's own file. Minimum-area rules are honoured when drawing because a Metal2 jog between neighbouring tracks can be smaller than ``Mn_d``.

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

The top of the NMOS Activ and the bottom of the PMOS Activ are set by ``Cnt_e`` from a gate contact on track 4 and track 8. The widest finger of each row follows from the rails and the implant band. drape then checks that the template and the rules agree (``NW_d``, ``NW_c``, ``pSD_i`` and ``pSD_j`` against the rows and the NWell band) and stops with a template error when they do not.

Placement
---------

Each device is split into its ``ng`` fingers, and a finger that is wider than its row is rejected with a request to raise ``ng``. The placement model puts each finger in a gate slot of its row and chooses its orientation. Neighbouring fingers share a diffusion only when their facing terminals are on the same net, and otherwise they must be a diffusion break apart. The model minimises, in this order, the cell's width in slots, the number of NMOS and PMOS gates of one net that do not share a column, and the sum of every net's column span as an estimate of routing density.

Routing
-------

Routing is one CP-SAT model over candidate elements. The candidates are grid nodes on GatPoly, Metal1 and Metal2 at the columns and Metal1 tracks, the wires between neighbouring nodes, poly contacts, Via1 cuts and the pin shapes. Metal2 runs vertically only and costs more than the other layers, because every Metal2 shape in a cell blocks the block router. Each candidate is drawn with exact rule values before the model is built, so the model never meets a shape that it has not measured.

Pairs of candidates are then related by their drawn shapes:

- Two candidates that touch must carry the same net, and a touching pair whose union breaks a rule is forbidden.
- Two candidates closer than their layer's space may only be used together when a third candidate bridges them into one clean shape.
- Poly within ``Gat_d`` of Activ, and a poly contact within ``Cnt_e`` of Activ, are forbidden outright.

Each candidate carries at most one net. Connectivity is a single-commodity flow for each net, from its first terminal to every other terminal, so every terminal is joined to the first through candidates of that net. Wiring that the solver leaves unjoined to any terminal is dropped before drawing. A Metal1 node must be used together with a wire or a pin, unless it only lands on a fixed Metal1 shape that already meets ``M1_d``, and Metal2 runs are kept long enough to meet ``Mn_d``. Each signal port gets exactly one Metal1 pin shape on a signal track, wide enough to reach two Metal2 tracks so that the block router has two ways in. A clock port's pin can only lie on the track of its phase, and no other port's pin lies on track 5 or 7. Candidates that would come closer to a cell side than their rule space are left out.

The cell width is chosen inside the model, from the devices' own extent up to the number of extra sites given in the template's ``[solver]`` section. A candidate that would come closer to the right side than its rule space can only be used where the chosen width leaves room for it. The model is solved twice, as two stages of the report:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - stage
     - what it solves
   * - ``route.find``
     - any routing at any allowed width, with no objective and no linear relaxation, because CP-SAT's cost-driven search rarely reaches the first solution of a crowded cell
   * - ``route``
     - the fewest sites first and then the least wiring cost, starting from the routing that ``route.find`` found, on a budget of its own. CP-SAT interleaves its subsolvers on the one worker, so that large neighbourhood search can rework the first routing, which is full of detours.

The report gives the ``route`` stage's bound in sites (``sites_bound``), so you can see whether a narrower cell has been ruled out. When ``sites_bound`` is below the drawn width, a narrower routing was neither found nor proven impossible within the budget.

Each net's connection holds under an assumption literal. When ``route.find`` proves that no routing exists (INFEASIBLE), the message names the nets of the solver's core, the set of nets that cannot all be connected together.

Solver settings
---------------

Both models are solved by CP-SAT with one worker, a fixed seed and a limit on deterministic time. Deterministic time counts work rather than seconds, so the same input gives the same GDS and LEF with the same OR-Tools build, whatever the load of the machine. The template's ``[solver]`` section sets the seed, ``deterministic_time`` for the placement and the ``route`` stage, and ``find_deterministic_time`` for the ``route.find`` stage, which stops as soon as it has a routing. ``--deterministic-time`` overrides both limits.

Drawing
-------

The routed shapes are completed with the VSS and VDD rails at the chosen width, the pSD and NWell bands of the PMOS row, and the cell outline on prBoundary. The PMOS pSD band stops half a ``pSD_b`` short of the top edge, so that it keeps ``pSD_b`` from the band of the mirrored row above.

For the tap cell (``--ties``), drape draws a row of substrate contacts inside the cell next to each rail, with pSD over the VSS tie and NWell over the VDD tie, and a Metal1 patch from the rail over the contacts as part of the rail's pin. The tie Activ keeps half an ``Act_b`` from the cell sides, so that two taps abut in a row, and its pSD keeps half a ``pSD_b`` from the rail edge, so that the ties of two rows never touch. The tap is therefore 2 sites (0.96 um) wide. Every pin, the rails included, is drawn on Metal1 drawing and Metal1 pin with a text label of its net. The GDS layer numbers come from the deck's layer definitions.

A port is an input when it reaches only gates or is a clock, an output when it reaches a diffusion, and VDD and VSS are INOUT. Before writing, drape measures the area of every connected piece on Metal1, Metal2, GatPoly, Activ and pSD against ``M1_d``, ``Mn_d``, ``Gat_e``, ``Act_d`` and ``pSD_k``, and stops with an error when a piece is too small.

Outputs
-------

The GDS and LEF writers are part of drape. The LEF macro has CLASS CORE, its SIZE, SITE ``DrapeSite``, SYMMETRY X Y, every pin's Metal1 shapes with its direction, the rails as ABUTMENT shapes with USE POWER or USE GROUND, every other pin (the clock pin included) with USE SIGNAL, and OBS for every other Metal1 and Metal2 shape.

The JSON report contains the cell's sites, width and area, the solver settings, and one entry for each solver stage:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - field
     - meaning
   * - ``status``
     - CP-SAT's status, ``OPTIMAL`` or ``FEASIBLE`` in a written report
   * - ``objective``, ``bound``, ``gap``
     - the objective reached, the best proven bound and the relative gap between them
   * - ``deterministic_time``
     - the work spent, in CP-SAT's deterministic seconds
   * - ``branches``, ``conflicts``, ``variables``, ``constraints``
     - the size of the model and of the search

The report also lists the binding rules, the rules whose values set a distance of the drawn cell exactly, each with its value in nanometres and where it binds, and every rule value that was read. A stage that ends ``FEASIBLE`` is written like an optimal one, and its gap is reported.

Failure
-------

A stage that ends UNKNOWN, INFEASIBLE or MODEL_INVALID fails the cell. drape then prints the stage and its status, exits non-zero and writes no GDS, LEF or report, so a cell that the solver did not decide never reaches sign-off. Any other error (from the rule reader, the template, the netlist or the drawing) ends drape in the same way, and the outputs of an earlier run of the same cell are removed first.
