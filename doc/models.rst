.. _models:

Models
======

Every cell has a Verilog model, and every cell but the LPAL cells has a Liberty view at the three locked corners (``typ_1p20V_25C``, ``slow_1p08V_125C`` and ``fast_1p32V_m40C``). The Liberty is characterised by the project's own ngspice runs on the netlist that ``signoff extract`` writes for the drawn cell (``build/extracted/CELL.spice``), and the Verilog delays come from the typical Liberty. ``signoff``'s ``logic``, ``liberty`` and ``arcs`` checks simulate both views again against the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - view
     - written by
     - committed copy
   * - ``build/lib/drape_CORNER.lib``
     - ``char/characterise.py`` (``make lib``)
     - ``lib/drape_CORNER.lib``
   * - ``build/verilog/CELL.v``
     - ``char/specify.py`` from ``cells/CELL.v`` (``make verilog``)
     - ``verilog/CELL.v``

``make`` writes both, and ``make views`` copies them into the committed folders with the LEF views. The ``rebuilt`` check compares each committed file with the one just built, the Liberty figures within 1 %. Both generated files say in their first line which script wrote them.

Characterisation
----------------

The cells and their arcs are listed in ``char/cells.toml``. Each arc names its related pin, its output, its sense, the other inputs' levels while it is measured (its side states), and its table. One ngspice run measures a whole table of one arc in one side state. It loads the models once and steps through the table's points with ``alterparam`` and ``reset``, the related pin rising and then falling at each point, and writes each point's waveforms with ``wrdata``. ``char/waveform.py`` then finds the crossings and integrates the currents with NumPy. The runs go to a pool of workers, one folder and one single-threaded ngspice each, under ``build/char/CORNER/CELL/``. Where an arc has several side states, each table entry takes the delay, transition and energy of the state with the longest delay, which is what ``signoff`` simulates.

.. list-table:: Tables
   :header-rows: 1
   :widths: 16 42 42

   * - table
     - input transition (ns, 20 to 80 %)
     - output load (pF)
   * - ``cmos``
     - 0.02, 0.1, 0.3, 0.8, 2.0
     - 0.001, 0.005, 0.02, 0.06, 0.15
   * - ``clock``
     - 10.24
     - 0.001, 0.005, 0.02, 0.06, 0.15
   * - ``data``
     - 0.3, 2.0, 10.24
     - 0.001, 0.01, 0.1

The power clock has one transition, so its arcs are indexed by load alone. 10.24 ns is the 20 to 80 % time of the rising half of a 20 MHz sinusoid, and the characteriser drives it as a straight ramp with that transition, as ``signoff`` does. The data inputs of a power-clocked cell come from such outputs, so their table reaches the same transition.

Delays are taken at half swing and transitions from 20 to 80 % of VDD. The internal energy of a static or domino cell is what the supply gives over the edge, less the leakage and, on a rising output, the load's CV². A power-clocked cell draws its energy through its clock pin, so the internal energy of each of its arcs is what the clock and VDD give over the edge, less the half CV² stored in the load on a rising output and plus the half CV² returned on a falling one. The sum of a clock arc's rise and fall energy is then the energy that one evaluation and recovery dissipates. ``signoff``'s energy comparison reads the supplies only, so the configuration states this with ``[models] differs``. The capacitance of a pin is its source's charge over the swing, on each edge, at the table's fastest transition and smallest load. An input that no arc starts from (MODE and MODE_N) is ramped on its own, its other rail the other way. Leakage is measured in every state that keeps each dual-rail pair complementary, as the power that every source gives after 20 ns. These runs use Gear integration, because the trapezoidal rule rings by about 0.1 uA on a settled node, a thousand times the leakage.

The characteriser prints its planned point count before it simulates and refuses a plan of more than 5,000 points, the architecture's budget. A point is one transient run of a table entry or of a leakage state. The library plans 522 points, 174 at each corner:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cells
     - arcs
     - points at each corner
   * - ``drape_inv_1``, ``drape_buf_1``
     - one 5 by 5 arc each, 2 leakage states each
     - 54
   * - ``drape_domino_buf``
     - CLK to Y (both edges) and A to Y (rising), 4 leakage states
     - 54
   * - ``drape_pal_inv_vpc``, ``drape_pal_inv_vpcb``
     - two clock arcs and two data arcs each, 4 leakage states each
     - 64
   * - ``drape_tiehi``, ``drape_tielo``
     - a leakage state each
     - 2

On this machine the characterisation took 41 to 60 s on six workers, about 180 CPU-seconds or 0.35 s a point. CI runs it on every core as the ``char`` step of the build, 50.3 s on eight cores (commit a7d3f82) and 137.8 s pinned to two (commit 7b4754f).

Verilog
-------

Each cell's functional model is a source file in ``cells/``, and a power-clocked cell's model is written once with its clock port named PC, as its schematic is. ``char/specify.py`` writes each cell's model into ``build/verilog/`` with the clock port renamed for its phase and a ``specify`` block whose path delays come from the typical Liberty, at the second transition and second load of each table (the last where a table is smaller). A cell that the Liberty does not hold yet, which is now each LPAL cell, is written without delays, and its first line says so.

A chain of the power-clocked models gives every output low. Each model reads its inputs while its own clock is high, when the phase before it has already returned to zero, so a power-clocked block such as ``allcells`` cannot yet be simulated with these views. Models that sample their inputs at the power clock's rise are the pending row ``review:pal_model_chain``.

The domino buffer's Y holds once X has fallen, so its model stores Y, and A falling while CLK is high leaves Y high. ``signoff``'s ``logic`` check never lets A fall while CLK is high (see below), so ``bench/domino_model.py`` (``make domino-model``, a step of ``make bench``) compares this case. It runs the adiabatic case of the domino bench on the extracted cell at the bench's six corners, reads the input edges at half swing and Y at 10 samples from 50 ns to 390 ns, and drives the committed model ``verilog/drape_domino_buf.v`` in Icarus Verilog with the same edges and its ``specify`` delays. A sample of the cell reads 1 at or above 90 % of VDD and 0 at or below 10 %, and any other level or any sample where the model differs fails the bench. The planted fault ``stateless_domino_model.patch`` (Sign-off page) puts the stateless model Y = CLK & A in a copy, and the bench must fail there.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - cell
     - model
   * - ``drape_inv_1``, ``drape_buf_1``
     - Y = !A, Y = A
   * - ``drape_domino_buf``
     - Y = 0 while CLK = 0, Y set while CLK = 1 and A = 1, and Y held high until CLK falls, even when A falls first
   * - ``drape_pal_inv``
     - Y = PC & A_N, Y_N = PC & A
   * - ``drape_lpal_inv``, ``drape_lpal_and2``, ``drape_lpal_xor2``
     - the PAL function (Y = PC & A_N, Y = PC & A & B, Y = PC & (A ^ B)) while MODE = 0, the outputs held while MODE = 1 for any time, where the cells hold them for the hold bench's 125 ns standby and lose them within a microsecond at ff 125 °C with light loads (Cells page)
   * - ``drape_tiehi``, ``drape_tielo``
     - a constant 1 or 0
   * - ``drape_tap``, ``drape_fill_1``, ``drape_fill_2``
     - no ports

Sign-off
--------

The configuration tells ``signoff`` how to drive the cells that are not static logic:

* the domino buffer has ``precharge = "!CLK"``, so A only rises while CLK is high and never falls before CLK does, which leaves the held Y to ``bench/domino_model.py``,
* each power-clocked cell has ``precharge`` on its clock, ``legal`` with every dual-rail pair complementary (MODE and MODE_N too), and ``levels`` of at most 0.45 V for a low output and at least VDD - 0.1 V for a high one. The stated swing covers the worst levels of the chain and gate benches on the Cells page (a low of 0.38 V at ff 125 °C with 1 fF and a high of 1.069 V at ss 1.08 V),
* the tie cells have the stated bench ``ties`` with its rows ``tie_high`` and ``tie_low``, because they have no logic.

In ``signoff run signoff/drape.toml --only logic,liberty,arcs,rebuilt`` at commit 14197a0, ``logic`` passed every cell at every corner, 81 of 81 items, the LPAL cells with their Verilog models. ``liberty`` and ``arcs`` passed every cell in the Liberty, and failed only the items of the six LPAL cells, which are not in it, on the pending rows ``drape:liberty:drape_lpal_*`` and ``drape:arcs:drape_lpal_*``. ``arcs`` noted that it did not simulate the PAL inverters' data arcs, because no sequence that ``legal`` and ``precharge`` allow raises one rail of a pair while the clock is high. ``tests/unit/test_char.py`` therefore compares one data arc with a second simulation.

The LPAL cells hold their outputs while MODE = 1, and a Liberty view needs a latch for that. Written as two latch groups enabled by !MODE, with the PAL function as their data, ``signoff`` asked for setup and hold of A, A_N and the power clock against the enable, and OpenSTA warned that it found no latch enable for the power clock's arcs (Warning 1121). The architecture takes the data's setup and hold against the power clock's rise, and MODE as a window around the VPCB peak, so the LPAL cells are left out of the Liberty until that modelling is settled, and the hold bench, the chain benches and the gate bench on the extracted cells stand for them.

The swapped-rails fault of the specification (``tests/faults/swapped_rails.patch``) exchanges A and A_N on every device of the LPAL inverter's schematic and redraws ``drape_lpal_inv_vpc``. Layout and schematic then agree, and the ``logic`` check catches the fault against the Verilog model. In the run of commit 921305b it reported 11 of 96 steps differing for Y at the typical corner.

Typical figures
---------------

The table sets each cell beside the PDK's nearest cell at the typical corner, interpolated in each Liberty at a 0.1 ns input transition and a 20 fF load (``lib/drape_typ_1p20V_25C.lib`` of commit 14197a0 and the PDK's ``sg13g2_stdcell_typ_1p20V_25C.lib``). Energy is the internal rise plus fall energy of the arc.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 16 14 16

   * - cell and arc
     - rise (ps)
     - fall (ps)
     - energy (fJ)
     - input (fF)
     - leakage (pW)
   * - ``drape_inv_1`` A to Y
     - 118.5
     - 97.4
     - 3.7
     - 3.17
     - 53.4
   * - ``sg13g2_inv_1`` A to Y
     - 115.4
     - 107.3
     - 3.4
     - 2.87
     - 63.0
   * - ``drape_buf_1`` A to Y
     - 143.0
     - 129.6
     - 11.9
     - 2.80
     - 97.5
   * - ``sg13g2_buf_1`` A to X
     - 140.1
     - 134.5
     - 11.5
     - 2.26
     - 110.3
   * - ``drape_domino_buf`` CLK to Y
     - 180.1
     - 203.0
     - 18.9
     - 2.94
     - 95.7
   * - ``sg13g2_and2_1`` A to X (static)
     - 158.6
     - 139.5
     - 12.2
     - 2.54
     - 137.6

The PAL inverter's clock arc VPC to Y, at the clock's 10.24 ns transition and 20 fF, follows the clock by 204 ps on the rise and 213 ps on the fall. Its data arc A_N to Y, with the clock high, takes 1.51 ns at a 2 ns transition and 10 fF. The PDK has no power-clocked cell to set beside it. Its energy per cycle in a chain is the study of the energy page, which is not built yet.

Tests
-----

``tests/unit/test_char.py`` checks crossings in both directions and before a start time, the delay and transition of an edge against a hand calculation, charge over windows on and off the time grid, the slowest side state from unequal states in both orders, a table one entry larger or smaller than its index, the point count and the budget at 5,000 and 5,001 points, and missing, garbled, short, NaN and time-reversed waveform files. It compares the Liberty's capacitance of ``drape_inv_1`` A (3.17 fF) with a hand calculation from the gate oxide of both devices and the extracted wiring of net A (4.38 fF, the part to Y counted twice), within 40 %, and the PAL inverter's clock arc and one data arc with a second ngspice run that measures them with ``.meas``, within 5 %.

``tests/unit/test_domino_model.py`` runs the domino model bench's deck on the behavioural domino cell of ``tests/cases/domino/`` and compares its edges (A at 122.5 ns and 147.5 ns, where the 20 MHz bump crosses half swing) and its levels with a hand calculation. It checks the levels at 90 % and 10 % and just inside them, differences in both senses, and missing, garbled, NaN and out-of-order figures, and it runs the committed model and a copy with the planted fault applied in Icarus Verilog.
