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
     - One-cell fault builds built now (``make faultcell``) and stage times printed by ``.ci/run``. The rest comes later with the characteriser.
   * - 3
     - Tools wrote the committed views in place, so the ``rebuilt`` check compared a file with itself, and a template change committed without its new LEF passed.
     - medium
     - Every tool writes under ``build/``, ``make views`` copies into the committed folders on purpose, and ``rebuilt`` compares the two.
     - The ``stale_lef.patch`` fault, a committed LEF pin moved by 5 nm, which ``rebuilt`` must catch.
     - Built now for LEF. Liberty and Verilog views follow with the characteriser.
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
     - Later, with the LPAL inverter and the chain bench.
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
     - Spacing from the sides built now in drape. The release run comes with the first release.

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
     - none yet, because no Verilog or Liberty model exists
     - not built yet (pending row ``review:pal_model_chain``)
   * - 2
     - The LPAL AND2 and XOR2 are never tested with decaying inputs, although their series NMOS stacks have half the drive of the inverter's.
     - A bench places the extracted AND2 and XOR2 between LPAL inverters on alternating phases, applies every input transition, and allows no wrong rail at any corner.
     - none yet, because neither cell has a schematic
     - not built yet (pending row ``review:and2_xor2_decay_bench``)
   * - 3
     - An LPAL cell treated as a latch loses its held data when an input moves while MODE = 1, because the discharge device pulls the floating output low.
     - A holding cell needs all its inputs low while MODE = 1. Its Verilog output goes to X when that is broken, and each block netlist is checked for this section rule.
     - ``bench/review/lpal_hold_inputs.sp`` at the typical corner (the PAL inverter behind a 1 um PMOS head switch): with the inputs swapped while holding, Y falls below 0.6 V 0.76 ns after the inputs start to move (``errors 1``). With both inputs low it stays at 1.185 V (``errors 0``). ``make review`` runs both decks and fails when the all-low case loses the bit. The figures come from ``PDK=ihp-sg13g2 ngspice -b`` runs of both decks on 2026-12-22.
     - the case holds. The Verilog X and the netlist check are not built yet (pending row ``review:lpal_hold_inputs``)
