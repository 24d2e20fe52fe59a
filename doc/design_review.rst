Design review
=============

The design review of the architecture examined the plan of drape-solve before design work began, with only the specification and the plan as input. Each finding is a failing case worked through concretely with the PDK's rule values and small ngspice decks, as the design review of the architecture describes. The plan was changed for every finding. This page keeps the result and the state of each fix in the project.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The paper's PAL core at 1.2 V, with two sinusoidal clocks 180 degrees apart, resolves the wrong way. The true rail's pass device cuts off below the residual charge on the false rail, so an 8-gate chain gets most data changes wrong at every width and corner. A logic check with still inputs passes the same cell.
     - high
     - A discharge NMOS to VSS on each rail, gated by the opposite rail's input (the complementary network in two-input cells).
     - The schematic sizing chain, which counts wrong rails at every stage's peak at every corner and keeps the paper's core as a listed miss, and the ``chain_errors`` and ``pal_chain_errors`` rows on the extracted cells.
     - Fix built now in the drawn PAL inverter. The sizing and chain benches come later with the benches and the energy study.
   * - 2
     - Full 5 by 5 tables with bisected setup and hold for every arc of the power-clocked cells need over 100,000 transient points, hours of CPU against a budget of minutes. Fault builds that remake everything add to it.
     - high
     - One clock transition (the sinusoid's own), 3 by 3 tables for power-clocked cells, scalar setup and hold in at most 8 bisection steps, a budget counted in simulation points (under 20,000), and fault builds that redraw one cell.
     - The characteriser prints its point count, a unit test fails when the plan exceeds the count, and ``.ci/run`` prints each stage's time.
     - Built, but for setup and hold. Fault builds redraw one cell (``make faultcell``), ``.ci/run`` prints its stage times, and ``char/characterise.py`` plans 522 points for the cells it holds, runs them in 41 to 60 s on six workers, and refuses a plan over 5,000 points, the budget of finding 34 (unit cases at 5,000 and 5,001). Clock arcs have the sinusoid's one transition and data tables are 3 by 3 (Models page). Setup and hold are not characterised yet, and the LPAL cells are not in the Liberty (pending rows ``char:setup_hold`` and ``drape:liberty:drape_lpal_*``).
   * - 3
     - Tools wrote the committed views in place, so the ``rebuilt`` check compared a file with itself, and a template change committed without its new LEF passed.
     - medium
     - Every tool writes under ``build/``, ``make views`` copies into the committed folders on purpose, and ``rebuilt`` compares the two.
     - The ``stale_lef.patch`` fault, a committed LEF pin moved by 5 nm, which ``rebuilt`` must catch.
     - Built for LEF, Liberty and Verilog, three ``[[rebuilt]]`` entries, the Liberty compared within 1 %.
   * - 4
     - A rule reader that checks every key refuses the PDK's own rule file, which holds text values and areas off the length grid. One that skips areas draws Metal2 jogs smaller than ``Mn_d``.
     - medium
     - A typed list of needed rules (length, area, count). Lengths are checked against the grid, areas are kept in square nanometres, and no other key is read.
     - Catch2 cases that read the PDK's own file and garbled copies that must fail (a needed rule with a text value, a length off the grid, a missing key), and ``drc`` on a cell with a Metal2 jog.
     - Rule reader, its unit cases and drape's minimum-area check built now. Both PAL inverter phases contain Metal2 runs, each kept long enough for ``Mn_d``, and pass ``drc`` in the sign-off run of 2026-12-22. drape draws no Metal2 jog yet, because its Metal2 runs only vertically.
   * - 5
     - The LPAL standby hold was to be judged only at the least leaky hot corner. Off current at the fast corner and 125 °C is far higher, and a held node there droops by about half a volt in 100 ns.
     - medium
     - A fast corner is locked, and the hold row runs at -40 °C and 125 °C at every corner, judged by whether the next stage reads the held value.
     - The specification's ``hold_errors`` row.
     - Corners and row are locked now. The hold bench comes later with the LPAL cells.
   * - 6
     - The swapped in/inb fault turns every stage of the chain into a buffer, so eight stages give the same output and an output-only count sees no error. LVS passes because the layout follows the patched schematic.
     - medium
     - The chain bench checks every stage's rails through inner probes, so ``spec:chain_errors`` catches the fault beside ``logic``.
     - The swapped-rails ``[[fault]]`` entry, and the chain bench run alone with the patch applied.
     - Built for ``logic``: the ``[[fault]]`` with ``fails = "logic"`` is caught against the Verilog model (11 of 96 steps of Y differ at the typical corner). The chain bench's catch waits for ``chain8`` (pending row ``fault:swapped_rails:spec_chain_errors``).
   * - 7
     - The energy of the CMOS reference chain depends strongly on its input edge through crowbar current in the first stage, and the plan left the edge open, so the comparison turned on that choice.
     - medium
     - Level-coded data with stated 0.1 ns edges for the CMOS chain, and the mode lines' energy on a row of its own.
     - The ``inv_chain`` bench, whose deck states its edge, and a second run at 1 ns edges compared with the design review's figure.
     - Later, with the energy study.
   * - 8
     - With 16 row cells there are 1,024 abutment junctions in every pair and flip, and a normal run judges at most 500 of them.
     - medium
     - Inner shapes keep a full rule space from the cell sides, and the whole set is judged by ``signoff run --release`` before any release.
     - ``signoff run --only abutment -v``, which reports its junction count, and the release run.
     - Built. signoff counts 528 side-by-side junctions for the 16 row cells and a normal run lays 500 of them, which the pending row ``release:abutment`` records. The release run at commit 82318c0 laid all 528 with no violation (Sign-off page).

Second review of the plan
-------------------------

A second review of the plan, made by reading the plan and the specification, found the cases below. Each puts a rule on the part named. Only the third could be simulated with what is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 18 18

   * - #
     - failing case
     - rule on the part
     - simulation
     - status
   * - 1
     - With the function Y = PC & A_N in the Verilog and Liberty of PAL and LPAL cells, two gates in a row on complementary clocks only ever pass zeros, because each gate's input has already returned to zero when its own clock is high.
     - The models sample the inputs as they were before the edge when PC rises, hold the result until PC falls, and then clear it. The Verilog of ``chain8`` is checked against the pattern of the chain bench.
     - none yet. The models are built as Y = PC & A_N, the function that signoff's ``logic`` check passes with its still inputs
     - not built: no model samples its inputs at the PC rise, and no chain of models is checked (pending row ``review:pal_model_chain``)
   * - 2
     - The LPAL AND2 and XOR2 are never tested with decaying inputs, although their series NMOS stacks have half the drive of the inverter's.
     - A bench places the extracted AND2 and XOR2 between LPAL inverters on alternating phases, applies every input transition, and allows no wrong rail at any corner.
     - ``make bench-gates-extracted``: the gate bench on the netlists that ``signoff extract`` writes for the AND2, the XOR2 and the LPAL inverter, with the gate in each phase, at tt 25 °C, ss -40 °C and 125 °C and ff 125 °C, each with 1 fF, 5 fF and 0.1 pF, every one of the 16 transitions of (A, B) at least once in a de Bruijn sequence, no wrong rail allowed
     - built. No rail is wrong in the 48 runs, and the worst low is 0.325 V (XOR2 on VPCB, ff 125 °C, 1 fF), on the Cells page. The static-input case stays a listed miss (``bench:gates_static_input``)
   * - 3
     - An LPAL cell treated as a latch loses its held data when an input moves while MODE = 1, because the discharge device pulls the floating output low.
     - A holding cell needs all its inputs low while MODE = 1. Its Verilog output goes to X when that is broken, and each block netlist is checked for this section rule.
     - ``bench/review/lpal_hold_inputs.sp`` at the typical corner (the LPAL inverter of ``cells/drape_lpal_inv.spice``): with the inputs swapped while holding, Y falls below 0.6 V 0.93 ns after the inputs start to move (``errors 1``). With both inputs low it stays at 1.154 V (``errors 0``). ``make review`` runs both decks and fails when the all-low case loses the bit. The figures come from ``make review`` on 2026-12-23 at commit 82d812b. The standby bench ``bench/hold.sp`` (all inputs low for 100 ns, then read by the next stage) has no error at any corner at -40 °C or 125 °C (``make bench``).
     - the case holds. The Verilog X and the netlist check are not built yet (pending row ``review:lpal_hold_inputs``)

Review of the changes after the first landing
---------------------------------------------

The first landing was tried as a library user would try it, and the plan was changed where the trials failed. OpenROAD was run on the landed LEF views in a block of eight PAL inverters and four CMOS inverters, and its detailed router stopped at pin access (DRT-0073) for ``drape_inv_1`` A, ``drape_pal_inv_vpc`` A_N and ``drape_pal_inv_vpcb`` A. The changed plan then went to a second review, whose findings 9 to 13 are below. The first four rows are the causes that the OpenROAD trial showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - The LEF listed a pin's own Metal1 again under OBS (7 of 43 OBS rectangles of ``drape_inv_1`` overlapped a pin, 17 of 172 in ``drape_pal_inv_vpc`` and 18 of 183 in ``drape_pal_inv_vpcb``), which the router reads as a short to the pin.
     - high
     - Each pin's PORT holds every Metal1 shape of its net, and OBS holds only the Metal1 of inner nets.
     - ``signoff``'s ``lef`` check, and the ``allcells`` block routed by OpenROAD in CI with ``routed`` judging its GDS.
     - built; ``lef`` and ``routed`` pass in the sign-off run of 2026-12-22 listed on the Blocks page
   * - T2
     - The cells routed on Metal2. ``drape_inv_1`` took Y over Metal2 around its input pin, and the PAL phases held 19 and 24 Metal2 wires on the 0.51 um device columns, off the 0.48 um Metal2 grid, which blocked 6 of the 8 Metal2 tracks over the cell.
     - high
     - drape routes on GatPoly and Metal1 only. Its grid has Metal1 and GatPoly nodes on every column, so a net can cross another in poly.
     - ``metal2_shapes`` in each drape report and the drawing benchmark of the drape page, which show 0 for every cell.
     - built. Only the XOR2 holds Metal2, as strips on the block's grid (12 in vpc, 11 in vpcb), because GatPoly and Metal1 route none of its placements. The Metal2 strip stage serves such cells, the XOR2 and three netlists of the reach set among them, with strips on the block's grid only
   * - T3
     - ``drape_pal_inv_vpcb`` pin A_N had no legal Via1 landing, because two Metal2 strips of other nets passed it 0.31 um apart where a Via1 with its Metal2 enclosure and spacing needs about 0.62 um.
     - high
     - Each signal pin is a horizontal Metal1 bar, as tall as a Via1's Metal1 enclosure, spanning two landings on the 0.48 um grid. drape refuses to write a cell whose pins have fewer than two landings that keep ``M1_b`` from every other net.
     - Catch2 cases of the pin access check: a landing exactly ``M1_b`` from another net is accepted, one grid step closer is refused, in both orders of two neighbours, and a missing or empty pin fails. The ``allcells`` block in CI.
     - built
   * - T4
     - The placed block had NW.b1 notches across empty gaps between cells, and LU.a errors in a row that ``tapcell`` had left without a tap.
     - medium
     - Fill cells ``drape_fill_1`` and ``drape_fill_2`` fill every gap, and the block flow fails unless every row holds a tap within the latch-up distance of every cell and is full after filling.
     - The block flow's own checks, and ``routed`` DRC of the ``allcells`` block.
     - built
   * - 9
     - The budget rows summed to 61 minutes, one PAL inverter draw cost about 100 deterministic units and 180 to 260 s, and three placement attempts at the landed limits would have cost more than the whole library's 600 units.
     - high
     - Each cell's attempts and units are capped in the template, the library budget is 800 units, and a benchmark measures every cell.
     - ``make benchmark``, whose table is on the drape page with its run, and the stage times that ``.ci/run`` prints.
     - built. The PAL inverter now takes about 12 units and 80 to 90 s per phase (table on the drape page)
   * - 10
     - After an UNKNOWN attempt the place and route loop added no cut, so it proposed the same placement again, and the Metal2 stage could never open.
     - high
     - Every placement that is not routed gets a cut that only records that it was tried. The report keeps each attempt's status, and a Metal2 stage follows the Metal1 attempts.
     - The report of every drawn cell lists each attempt with its stages.
     - built for Metal1: negotiation probes each placement (``UNROUTED`` proves nothing, like UNKNOWN), and where none is routed CP-SAT decides on the first placement with its full limit. Catch2 cases drive the loop with a probe that never routes and check that each later placement is no twin of an earlier one. A last stage with Metal2 strips follows when the Metal1 stages end undecided or infeasible. No library cell reaches it, and a Catch2 case routes the first LPAL probe with it (finding 17)
   * - 11
     - A no-good cut left the symmetric twins of a placement, so K attempts tested at most K/4 distinct placements of the PAL inverter.
     - medium
     - The cut excludes the placement with its mirror and, where the schematic allows it, with the exchange of each dual-rail pair (A with A_N, Y with Y_N) and the mirror of that.
     - Catch2 case on the PAL inverter: the twins hold the mirror and the exchange, and the second placement is none of them.
     - built
   * - 12
     - The landed PAL core (pass and pair 0.5 um, discharge 0.3 um) gets 46 of 467 evaluations wrong at the fast corner, 1.32 V and 125 °C, with 5 fF on each inner rail, and no width between 0.15 and 1.0 um passes there.
     - high
     - Each discharge device became a stack of series NMOS gated by the same input (four after finding 14), which stays off until the new input is near full swing, so a gate's outputs hold through its recovery while the next gate reads them. The LPAL inverter's mode switch became a transmission gate (new port MODE_N), because the paper's PMOS switch leaves the core's clock node near its threshold after standby.
     - The sizing bench (``make sizing``, table on the Cells page with its run) runs the PAL and LPAL chains at 5 fF and 0.1 pF at every corner, and at the lighter loads of finding 14, with the landed core, the paper's core and the PMOS switch kept as listed misses. ``make bench`` in CI runs the chosen cells at the cases the landed core failed, and the PAL chain on the netlists that ``signoff extract`` writes at ff 25 °C and 125 °C with 5 fF.
     - built. The chosen PAL and LPAL chains have no wrong rail in any of the 12 cases (``cases`` list at commit f82d3e5), and the PAL chain on extracted cells none of 356 at ff 25 °C and ff 125 °C with 5 fF and at ff 125 °C with 1 fF (``make bench-extracted`` at commit a76e316, on the compacted cells)
   * - 13
     - The OpenROAD platform's track script for this PDK puts Metal2 at 0.42 um, on which two landings 0.48 um apart are never both on a track.
     - medium
     - The block flow makes its own Metal2 tracks at 0.48 um and offset 0, and puts the die and core origins on a multiple of 3.36 um.
     - The ``allcells`` block routed in CI with every logic cell in both row orientations.
     - built

Review of the circuit change
----------------------------

The stacked discharge, the transmission-gate mode switch and the two-input cells went, with the specification and the plan, to a reviewer who had no part in them. The reviewer ran small ngspice decks and the project's benches on the schematics at two processes at a time. Finding 14 changed the circuit from three to four devices per stack, and the AND2 and XOR2 networks from three to four devices per path.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 14
     - With three devices per stack, the PAL chain at ff, 1.32 V, 125 °C with 1, 2 or 3 fF on each inner rail gets 181, 181 and 168 of 356 evaluations wrong, and the LPAL chain 91, 72 and 2 of 178. A gate's rails cross in mid-recovery while its new input is at about 0.64 V, and a next gate that has not latched reads the flipped value. Such loads are the wire between abutting cells.
     - high
     - Four devices in every discharge stack.
     - The ``cases`` and ``sweep`` lists of ``bench/sizing.py`` with 1 fF at every corner and 2 and 3 fF at ff 125 °C, and ff 125 °C at 1 fF in ``make bench``.
     - built. The PAL and LPAL chains have no wrong rail with 1 fF at every corner or with 2 and 3 fF at ff 125 °C (``cases`` list at commit f82d3e5). The sweep shows that the margin rests on the widths: every point with a 0.3 um pair and most with a 0.5 um stack still fail at ff 125 °C with 1 fF, and so does the four-device core with a 0.5 um pair and 0.15 um stack
   * - 15
     - With three devices per path, the AND2 gets 47 of 222 wrong at ff 125 °C with 1 fF and 9 with 3 fF, and the XOR2 67 of 222 with 1 fF.
     - high
     - Four devices in every discharge path of both cells.
     - ``bench/gates.py`` at ff 125 °C with 1 and 3 fF, in CI.
     - built. No wrong rail at ff 125 °C with 1 or 3 fF, nor in the 12 other cases (``make bench`` at commit 394ca33)
   * - 16
     - The cases that pass at ff 125 °C with 5 fF pass with little margin. The worst low rail at a judged peak is 0.28 V in the PAL chain (0.25 V with a fanout of 2), 0.34 V in the LPAL chain and 0.29 V in the AND2, against a 0.66 V threshold.
     - medium
     - none beyond finding 14, whose four-device stack lowers the worst lows
     - the levels that every bench reports
     - reported, no gate. With four-device stacks the worst low at ff 125 °C is 0.27 V in the PAL chain and 0.30 V in the LPAL chain with 5 fF, and 0.40 V in the LPAL chain with 1 fF (``cases`` list at commit f82d3e5)

The reviewer also ran, without a wrong rail, the PAL chain at 1 to 50 fF at ss -40 °C, ss 125 °C and ff -40 °C, a fanout of 2 at four corners, VPC skewed by 5 degrees either way, clocks at 95 % of VDD, strict alternation and runs of 7 equal bits. Device mismatch, all-ones and all-zeros data, a separate first evaluation after standby, and the hold rule for the two-input cells were not run.

Drawing the LPAL inverter
-------------------------

The landed drape could not draw an LPAL cell. These findings come from probes of drape on the cells of the architecture's table and on the library's LPAL inverter, and from the logs of the drape runs that failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 17
     - The probe of the PAL core (pass and pair 0.5 um, one discharge device per rail) behind a 1 um PMOS mode switch ended INFEASIBLE within 8 sites. No net was unreachable on its own. The gates of XNY and XNN, each between two gates of the other input in the NMOS row, kept a single grid node on track 4, because their in-line GatPoly nodes lie 40 nm from the neighbouring finger's Activ and that Activ was taken for a foreign one, although both fingers form one diffusion. A and A_N could then only leave straight up their own columns and blocked each other.
     - high
     - Poly in line with a neighbouring finger's gate, where the two fingers form one diffusion and the neighbour's Activ spans this one's height, is no longer forbidden next to that Activ.
     - Catch2 case on the probe in the landed placement (``tests/cases/netlist/lpal_inv_pmos_head_05.spice``): every gate keeps at least three GatPoly nodes. It fails with the old rule, which leaves one node to the gates of XNY, XNN, XPY and XPN.
     - built. The probe as a whole still does not route on GatPoly and Metal1 in that placement, nor with the placement loop of the drape of commit 5d41aa0, whose 24 placements negotiation left unrouted and whose ``route.find`` ended UNKNOWN after 8 units. That drape drew it in 7 sites with Metal2 strips in 18.0 units. It stays as a listed miss with a row on the pending list. With the Metal2 stage it routes in 8 sites in that placement (Catch2 case). The library's LPAL inverter (transmission gate, 0.8 um pair and pass, four-device stacks) is drawn on GatPoly and Metal1
   * - 18
     - Negotiation reported the LPAL inverter routed where CP-SAT's ``route.find`` stage, started from that routing, ended UNKNOWN after its full 150 units. The routing broke two rules of the CP-SAT model. A bridge added for one close pair brought shapes with close pairs of their own, which were never bridged, and a bridge could be a second pin place of the port, whose pin must be one shape.
     - high
     - Bridging reads the net's shapes as the list grows and repeats with the support of lone Metal1 nodes until the net stops growing, within 8 rounds. A pin place never serves as a bridge.
     - Catch2 cases on small graphs: a bridge that brings an unbridgeable close pair leaves the net unrouted, a bridge that brings a close pair has that pair bridged, and a second pin place never bridges. The first two fail with the old bridging, and the third without the pin rule.
     - built
   * - 19
     - With ``Cnt_a`` lowered to 0.145 um, a length of 29 grid steps, every contact was drawn off the 5 nm grid, because each shape was centred by halving its size.
     - medium
     - A shape of an odd number of grid steps keeps its size, and the extra step goes above or to the right of its centre. Distances from a centre are taken to the larger side.
     - Catch2 case that draws ``drape_inv_1`` with ``Cnt_a`` at 0.145 um and runs the PDK's KLayout deck with that value, and a case on the centring of 0.145 and 0.16 um squares.
     - built. Only the latch-up rules LU.a and LU.b may report, because a lone cell has no tie
   * - 20
     - The PAL inverter was 13 sites wide, although three of the four nodes of each discharge stack reach nothing else and need no contact. Every gate took the contacted pitch of 0.51 um.
     - medium
     - The gates on both sides of a bare series diffusion are moved together to ``Gat_b`` of poly space (0.31 um) where the other row has no finger at that column.
     - Catch2 cases of the compaction: a bare node narrows, a contacted node, a finger of the other row beside it, unequal widths in both orders, or a third terminal keep the contacted pitch.
     - built. See the drawing benchmark on the drape page for the widths
   * - 21
     - After the compaction, the first sign-off run of ``drape_pal_inv_vpcb`` failed ``drc``, ``abutment`` and ``routed`` on CntB.h1. Three poly contacts of net A on track 2, in neighbouring compacted columns 0.155 um apart, overlapped into one contact bar, because touching routing candidates were judged only by the union of their Metal1 and GatPoly.
     - high
     - Two candidates whose contacts overlap or come closer than ``Cnt_b`` are a forbidden pair.
     - Catch2 case that routes the first placement of ``drape_pal_inv_vpcb`` and finds no two contacts closer than ``Cnt_b``. It finds 3 such pairs without the rule.
     - built


Review of the second release and the landed circuit changes
-----------------------------------------------------------

The plan was then brought in line with the landed circuits (four-device discharge stacks, and a transmission-gate mode switch with MODE_N), its budgets were restated, and a section for the second release was added. That section brings the sequential LPAL cells ``drape_lpal_latn`` and ``drape_lpal_lat`` with one CLK pin, the ``pipe4`` block, the pipeline study and OpenSTA on ``pipe4``. The changed plan went, with the specification, to a reviewer who had no part in it. The reviewer's 12-gate chain of sequential sections, built from the committed schematics with CLK on the first gate of each mode switch and an inverter on the second, had no wrong rail and lost no held output at tt 25 °C with 5 fF, at ff 125 °C with 1 and 5 fF, at ss -40 °C with 5 fF and 0.1 pF, and with CLK 5 ns early or late at ff 125 °C with 1 fF. The data advanced one stage per CLK period. The review found the four faults below, and the plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 22
     - The landed AND2 and XOR2 mix their inputs in the discharge stacks. The XOR2 has one device on B above three on A, and the AND2's Y_N stack is A, B, A, B. With A held high, three devices are simply on and the stack acts as one device on B, which is the failure of finding 12. A chain of inverters alternating with the two-input cell, with A at VDD, at ff, 1.32 V, 125 °C and 2 fF, gets 91 of 178 evaluations wrong in the XOR2 and 48 of 178 in the AND2. The inverter-only chain and the XOR2 chain with A pulsed have none. A static input comes from a held operand of another section or from a constant.
     - high
     - A library rule instead of longer stacks, because a static level on a power-clocked input is a wiring fault in adiabatic logic, where every gate's inputs come from the gate level before it. A power-clocked data input is driven only by a power-clocked output of the phase before or by a block pin, never by a tie cell or a static net. A constant is made as the preceding phase's clock on the true rail and VSS on the false rail. The block flow checks the rule on every netlist. Four devices on every input of each path would also serve, but would take the XOR2 from 20 to about 40 devices.
     - The block flow's netlist check (``block/inputs.tcl``), whose cases in ``tests/unit/test_inputs.py`` pass a gate read from the phase before and a block pin and refuse one read from its own phase, a ``drape_inv_1`` output, a tie cell, a constant and an open input, naming the pin, and the static-input case kept in the gate bench as a listed miss.
     - built. The flow refuses every planted case of the test, ``allcells`` and ``dense`` pass it, and the gate bench with A held high got 21 of 178 wrong in the AND2 and 65 of 178 in the XOR2 at ff 125 °C with 2 fF, against none with A pulsed. With the clamped LPAL inverters around them, the AND2 gets none and the XOR2 43 of 178, so only the XOR2 stays a listed miss. The case has the row ``bench:gates_static_input`` on the pending list
   * - 23
     - Each sequential gate captures at its own PC peak, 25 to 75 ns before the CLK edge that ends its section, and at that edge its inputs are at 0 V on both rails. With a Liberty file made for the case, whose setup and hold are taken against CLK, two ``latn`` cells (VPC into VPCB) with a PC-to-output delay of 40 ns, longer than the 25 ns quarter period, get a setup slack of +9 ns from OpenSTA. The same file with its checks taken against PC reports -16 ns.
     - high
     - Setup and hold of the data inputs are taken against PC rising, and CLK is checked against PC as a window around the VPCB peak at which it must change. The STA test of ``pipe4`` gets a planted slow PC-to-output arc (a patch to a copy of the Liberty) that must make it fail.
     - OpenSTA on ``pipe4`` with and without the planted slow arc, from the issue "The 4-stage pipeline pipe4: routed with one CLK tree and timed by OpenSTA". The checks against PC rising come with the issue "Liberty and Verilog for every drawn cell at three corners, with the swapped-rails fault".
     - not built yet. The repository has no sequential cell, no ``pipe4`` block, no Liberty file and no STA run
   * - 24
     - The plan assumed 2 s per drawing unit, but the landed cells took 7.2 s per unit (670 s for 93 units) and the AND2 probe 4.6 s (1,184 s for about 260 units). At that rate 800 units take 61 CPU-minutes, or 31 minutes on 2 cores, and 20,000 characterisation points at 0.16 s take 53 CPU-minutes, or 27 minutes on 2 cores. With building, blocks and sign-off, CI would take 84 minutes. The AND2 alone in both phases takes about 520 units, and building the candidate grid once saves wall time but no units.
     - high
     - The budgets are restated from the measured rates. The library must stay under 300 units and each cell under 30, characterisation under 10,000 simulation points, and CI under 50 minutes on 2 cores. Units fall only with fewer or cheaper placements, or with a placement model that proves its bound sooner.
     - The drawing benchmark on the drape page (units, wall time, width and bound of every cell, each cell under 30 units and the library under 300), from the issue "drape's cost per cell, decided stages and the routing code by phase". The point count that the characteriser prints, from the issue "Liberty and Verilog for every drawn cell at three corners, with the swapped-rails fault". The stage times that ``.ci/run`` prints on a clean clone.
     - built for drawing. The template caps every cell at 30 units and every stage's limit within it. With the LPAL AND2 drawn in both phases (18.2 units each), the ten cells of the library took 95.6 units, every one under 30, as the drawing table on the drape page gives. With the XOR2 (27.5 units in each phase) the twelve take 132.9 units, on the Cells page. ``.ci/run`` prints each stage's time. The characteriser and its point count are not built yet
   * - 25
     - Every flip-flop of the kit (the ``sg13g2_dfrbp``, ``dfrbpq``, ``sdfbbp``, ``sdfrbp`` and ``sdfrbpq`` cells) has ``clocked_on : "CLK"``, so the CMOS reference pipeline cannot be triggered on the falling CLK edge with kit cells as the plan wrote it. Its loads were not stated against the two rails of the LPAL pipeline.
     - medium
     - ``sg13g2_dfrbp_1`` is clocked through one ``sg13g2_inv_1`` with RESET_B tied high, and the flip-flops and the clock inverter are counted in its energy. Each single-rail main node carries 0.1 pF, and a second run uses 0.2 pF, the total of a dual-rail pair.
     - The CMOS bench of the pipeline study, from the issue "Pipeline study: the LPAL, PAL and CMOS pipelines with Magic parasitics at three corners".
     - not built yet. The repository has no pipeline study and no CMOS bench

The review also corrected the plan's hold rule without a severity, because a section's third gate holds while its input, the second gate's held output, stays high, and the rule now reads that no input of a holding gate rises while it holds, a case that the hold bench is to cover (``bench/hold.sp`` holds only with every input low today).

drape's cost and decided stages
-------------------------------

These findings come from runs of drape on the LPAL AND2 and XOR2 schematics in both phases, from a random draw of lowered rule values, and from probes of the changed drape with smaller placement limits. Each was fixed in drape, and the drape page gives the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 26
     - The AND2 (VPC phase) took 261 units and 580 s for 19 sites. Each of its 24 placements ran to its 10-unit limit with a bound near a fifth of its objective, and they were up to four slots wider than the AND2's least width. The candidate grid was rastered again for every placement, at about 3 s each for a PAL inverter.
     - high
     - The width of the diffusion-trail layout is the placement model's lower bound and the layout its first hint. Later placements start from the one before with 0.25 units, held near the first one's width. Every stage's limit is taken from a cap of 30 units per cell. The union check works on the shapes' own edges instead of a 5 nm raster.
     - The drawing benchmark on the drape page, with every landed cell and the AND2 and XOR2 probes before and after, and the template check that refuses limits that do not fit in the cap.
     - built. The AND2 draws in 18 sites in 11.1 and 12.1 units, and the landed cells in 43.2 units together
   * - 27
     - The XOR2 (VPC phase) ended UNKNOWN in ``route.metal2`` after 12 units, from a complete routing that ``route.find.metal2`` had found OPTIMAL, so the cell failed after 29 minutes although a legal routing was in hand.
     - high
     - A stage that is handed a complete routing ends at least FEASIBLE with it. ``route.find`` checks the negotiated routing with every variable fixed, and the ``route`` stage keeps the routing it was handed where CP-SAT ends without one. A handed routing that breaks the model is reported as a model bug that names the stage.
     - Catch2 cases: the ``route`` stage of the PAL inverter with no work left keeps the routing of ``route.find``, a small model keeps a handed solution at a limit of 0 and reports a model bug for a broken one, and a handed solution of the wrong size is refused.
     - built. Both XOR2 phases now draw in 21 sites, but only with Metal2 strips, because negotiation routes none of their placements on GatPoly and Metal1
   * - 28
     - With ``Cnt_a`` at 0.145 um, the landed drape drew ``drape_lpal_inv_vpc`` with a poly contact pad (1.12, 0.70; 1.405, 0.985) that met a gate end (1.35, 0.985; 1.48, 1.645) along 55 nm, and the kit's deck run with that value reported Gat.a. The union check of touching candidates looked for gaps under the layer's space but not for necks under its width.
     - medium
     - Two touching candidates are allowed together only where their union keeps the layer's width across facing insides as well as its space between facing outsides, corner to corner included.
     - A Catch2 case on those two shapes, which the old check passed, with cases just past the width and the space in both orders, and a Catch2 case that draws ``drape_lpal_inv_vpc`` with ``Cnt_a`` at 0.145 um and runs the kit's deck with that value. The drape of commit 8bbc6e8 gives Gat.a in that deck run. The changed drape draws that cell with another placement, which is clean with or without the width check, so the shape case is the one that shows the check.
     - built
   * - 29
     - With a later-placement limit of 0.5 units, drape routed ``drape_lpal_inv_vpcb`` with a Metal1 jumper of one wire and one poly contact between columns 0.155 um apart, 0.0664 um² against ``M1_d`` of 0.09 um², and the cell failed in drawing. The model asked only that a Metal1 node have a wire, which says nothing of a piece's area.
     - high
     - Every horizontal Metal1 run between the rails that is smaller than ``M1_d`` on its own must get the rest from its nodes' contacts, vias, pins or fixed shapes where neither extension is used. The model holds this as a linear constraint per run, and negotiation grows a run that breaks it.
     - A Catch2 case that finds the one-wire runs at 0.155 um in the PAL inverter's grid and compares each run's missing area and each contact's share with a hand calculation from the rule values, and Catch2 cases of negotiation on small graphs: a short run grows by its extension, one that cannot grow is not routed, and one whose attachment adds enough stays as it is.
     - built. The run of that failure was not kept as a test, because the held placement width no longer proposes that placement


Library rules and repairs
-------------------------

These findings come from a held-out dense block routed by the block flow and from a held-out chain of extracted LPAL inverters, both run outside the project, and from the project's own row sweep of its dense test block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 30
     - A held-out block of 200 logic cells at 80 % in 15 rows stopped in its first ``detailed_placement`` with DPL-0036, after global placement had raised its density target from 0.70 to 0.82 (GPL-0302), although first-fit packing of the same cells between the taps fits. The instance left out changed between runs (7 of 8 runs one instance, once another). The project's own dense block did the same in 16 rows, leaving out two or three PAL inverters that changed with the run.
     - high
     - The flow packs the cells' widths into the segments between the taps before placement and stops with the count of sites and segments and what to change where they do not fit. After global placement, at a density target just above the cells' share of the free area, it legalises the cells itself, each to the nearest segment with room, widest first, and ``detailed_placement`` only checks that placement.
     - The ``dense`` test block (``tests/cases/dense/``, seed 21, 80 % in 15 rows), which CI routes and judges with ``signoff run signoff/dense.toml --only routed``, Python cases of the packing procedures just past each limit and in both orders, and flow cases that refuse 15 rows at 99 %, one row and 400 rows with their messages.
     - built. The dense block routes with no violation from 2 to 60 rows at 80 %, two runs write the same DEF, and ``routed`` passes on it
   * - 31
     - In one to three rows the dense block at 80 % did not pack, because ``tapcell`` doubles its taps in the first and last rows and left segments of 18 sites at most. It staggers its taps between rows as well, which the flow's own check, a tie in each cell's own row, does not use, and the taps took 6 to 8 % of the core.
     - medium
     - Every row gets the fewest evenly spread taps that keep the widest cell of the block within the latch-up distance of a tap in its own row, by the same far-side measure as the row check.
     - Python cases of the tap spread just past the reach (80 and 81 sites) and for a narrow and a wide cell, the row check of every block run, and the PDK's DRC deck in ``routed`` on both blocks.
     - built. The taps take 3 to 4 % of the dense block's core, and both blocks pass ``routed``
   * - 32
     - A held-out chain of eight extracted LPAL inverters in the energy-saving scheme with 1 fF inner loads, at ff 1.32 V 125 °C, kept every evaluation right, but gate 4's held low rail rose to 0.677 V, above VDD/2, for about 8 ns in 2 of 44 standby windows, and the chain drew 651 fJ per cycle against 87 fJ at tt. On the project's own extracted cells with ideal wires the held low reached 0.632 V and the chain drew 851.7 fJ. A gate whose input changed in its section's window entered standby with 0.3 to 0.4 V on its low rail, and the next section's first gate then conducted from VPC through its pass device and discharge stack to VSS.
     - high
     - A standby clamp on each rail of the LPAL inverter, two series NMOS to VSS gated by the other rail and by MODE, which clears the held low rail within 0.5 ns of the MODE edge. Moving the MODE edge within the VPCB peak's window changed the held low by under 10 mV. The cell grows from 12 to 17 sites.
     - The chain bench, which now judges every held rail through each standby window, on the extracted cells at ff 125 °C with 1 and 5 fF and at tt with 5 fF in ``make bench-extracted``, with unit cases just past VDD/2 in both senses and worst values in both orders.
     - built. The extracted chain at ff 125 °C with 1 fF draws 163.5 fJ per cycle with no lost window. The AND2 and XOR2 schematics have the same clamp and pass the gate bench on their schematics, and both are drawn with it. The extracted AND2 and XOR2 pass the gate bench in both phases


Metal2 strips, the reach set and the budgets
--------------------------------------------

The plan was changed after the LPAL AND2 was drawn: Metal2 strips on the block's grid in any cell that GatPoly and Metal1 cannot route, a reach set of cells beyond the library, and budgets restated from a CI run on two cores. These findings come from the review of that change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 33
     - CI took 46.7 minutes on two cores at 56dbd80, and the rest of the first release (the XOR2 with its extracted gate bench, characterisation, ``chain8`` and the energy benches) adds about 30 minutes. Dropping every schematic case that an extracted case repeats still leaves 61.7 minutes.
     - high
     - Every corner, load and fault that a limit names keeps its CI run, and the runs get cheaper: schematic repeats of extracted cases leave CI, a bench's data covers every input transition a fixed number of times, ngspice runs share the cores, fault builds reuse the main build's objects through a compiler cache, and characterisation stays under 5,000 points.
     - ``.ci/run`` pinned to two cores on a clean clone at each landing, with the time of each step.
     - built. At 779dc13, with the XOR2 and its extracted gate bench, ``.ci/run`` took 29 min 40 s on two cores (build 463 s, check 1314 s, the step times on the Sign-off page). The hold bench on the schematics, 5 chain cases and 18 gate cases left CI to the extracted benches that run them, and the runs are half as long with data that cover every transition. Characterisation, ``chain8`` and the energy benches are not built yet, so the row ``budget:ci_two_cores`` stays
   * - 34
     - 10,000 characterisation points at 0.16 s are 13.3 minutes on two cores against a row of 10, and 300 drawing units at 7.2 s a unit are 18 minutes against a row of 12.
     - medium
     - Characterisation under 5,000 points, the library under 250 units, and the table summed again to 51 minutes.
     - The drawing benchmark's table in the drape user guide, and the two-core CI run.
     - built for drawing: the library's twelve layouts take 132.7 units with the XOR2, and ``make budget`` (``tools/budget.py``, with unit cases at and just past 250) fails the check at 250. Characterisation plans 522 points, and ``char/characterise.py`` refuses a plan over 5,000 (Models page).
   * - 35
     - The swapped-rails patch changes the LPAL inverter's schematic, and its fault build redraws only that cell. ``spec:chain_errors`` reads the extracted netlist of the routed ``chain8``, which that build never remakes, so the bench runs on the unpatched chain, or fails on a missing input, which is a catch for the wrong reason.
     - medium
     - Each fault's build remakes whatever its catching check reads from the patched cell, so the swapped-rails build re-routes ``chain8`` before signoff extracts it.
     - The swapped-rails ``[[fault]]`` with ``fails = "spec:chain_errors"``, whose log must show the re-routed chain and the wrong stages.
     - open, with the rows ``fault:swapped_rails:*`` until ``chain8`` and its bench are built
   * - 36
     - The nets left in conflict in the AND2 were A, A_N, B and Y, so strips will often carry pin nets. A strip of A written under OBS is an obstruction of no net, and the router refuses the landing where it meets A's bar. A strip left out of the LEF looks like a free track, and a short over it shows neither in the router's report nor in DRC, because overlapping Metal2 merges.
     - medium
     - A strip of a pin's net is part of that pin's PORT, and only inner nets' strips go under OBS. A cell with strips becomes a library cell once the dense block holds at least ten instances of it in both row orientations and passes ``routed``, whose LVS of the merged GDS sees a short.
     - A Catch2 case that writes a LEF with a pin net's strip and an inner net's strip and finds each in its place, signoff's ``lef`` check on every drawn cell, and ``routed`` on the dense block.
     - built. The XOR2's strips of B, VPC, Y and Y_N lie in those pins' PORTs. The dense block holds 12 AND2 and 12 XOR2, six of each phase, each phase in both row orientations, at 80 % in 15 rows, and passes ``routed`` (2,284 devices match in its LVS, no DRC violation), in CI


Models against the cells
------------------------

This finding comes from a simulation of the committed Verilog models in Icarus Verilog beside the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 20 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 37
     - With A falling while CLK is high, the extracted domino buffer holds Y, but the model Y = CLK & A drops it.
     - high
     - The model holds Y until CLK falls.
     - ``make domino-model`` and a planted fault
     - built
