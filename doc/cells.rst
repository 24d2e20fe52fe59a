.. _cells:

Cells
=====

Every cell is drawn by drape on the ``DrapeSite`` template, 5.04 um tall with VSS on the bottom edge and VDD on the top edge. Cells abut on their rails, in flipped rows as well. Logic cells have no well or substrate ties of their own, so a row needs ``drape_tap`` within the PDK's latch-up distance of every device.

Power-clocked cells
-------------------

The power-clocked cells evaluate on a sinusoidal power clock and return its charge when the clock falls. VPC and VPCB are 20 MHz sinusoids from 0 to VDD, 180 degrees apart, the clocks for which the cells were sized and at which every bench of the power-clocked cells runs. At a lower power-clock frequency, such as 10 MHz, gates flip in mid-recovery and give wrong data at ff 1.32 V 125 °C with 1 fF to 5 fF per output, a case that the project's benches do not run. Each is drawn in two phases that differ only in the clock pin. The ``_vpc`` variant has port VPC with its pin on Metal1 track 5 (y = 2.10 um), and the ``_vpcb`` variant has port VPCB with its pin on track 7 (y = 2.94 um). Both come from one schematic in ``cells/`` whose clock port is named PC, and the build renames that port into ``build/cells/``. The clocks enter only on these pins and never share a rail.

Inputs and outputs are dual-rail. While the clock is low both output rails are low, and as the clock rises the rail selected by the inputs follows it.

The PAL inverter follows the paper "Energy-saving Design Based on Latched Pass-transistor Adiabatic Logic" with one change, its discharge paths. Each output rail has a path to VSS through four series NMOS, all gated by the opposite rail's input, so the rail that must stay low is cleared before the cross-coupled PMOS pair resolves. The paper's core has no such path and resolves the wrong way at 1.2 V with two clocks 180 degrees apart, as the design review of the architecture shows in its section on the PAL core at 1.2 V. The cells therefore differ from the paper's.

.. list-table:: PAL inverter (``cells/drape_pal_inv.spice``)
   :header-rows: 1
   :widths: 20 30 50

   * - devices
     - width (um)
     - connection
   * - XPY, XPN
     - 0.8
     - cross-coupled sg13_lv_pmos from PC to Y and Y_N
   * - XNY, XNN
     - 0.8
     - sg13_lv_nmos pass devices from PC, gated by A_N and A
   * - XDY1 to XDY4, XDN1 to XDN4
     - 0.3
     - four series sg13_lv_nmos from each rail to VSS, gated by A (for Y) and A_N (for Y_N)

Every device has L = 0.13 um. The four-device stack is what keeps a gate's outputs through its recovery. With two clocks 180 degrees apart, a gate's next input rises while its own clock falls, and the following gate reads the outputs at that same time. A single discharge device, gated by the new input, pulled the high rail down in mid-recovery, the PMOS pair then flipped, and the following gate read the wrong value (the light-load failure at the fast corner). The stack conducts little until its gate is near full swing, because the body effect raises the threshold of its upper devices, so it clears the old rail only around the clock's trough, after the following gate has latched. A stack of three held at 5 fF and 0.1 pF but flipped at ff 125 °C with 1 to 3 fF of wire, which the review of the circuit change found (finding 14 on the Design review page), so the cells have four. How the circuit was chosen is described under `Circuit study`_.

The LPAL inverter is the same core behind a mode switch between PC and the core's clock node PCI. The switch is a transmission gate, a 1.0 um sg13_lv_pmos on MODE and a 1.0 um sg13_lv_nmos on MODE_N, so the cell has the port MODE_N beside the paper's MODE. The cell runs while MODE = 0 (MODE_N = 1) and holds its outputs while MODE = 1. The hold bench checks the hold after a standby of 125 ns, at tt, ss and ff at -40 °C and 125 °C with 5 fF per output (see `Standby hold`_). A held rail floats and droops by leakage, and a standby of a microsecond loses the held bit at ff 1.32 V 125 °C with light loads (1 fF per output), a case that the project's benches do not run. The paper's single PMOS switch passes the clock only above its threshold, so after a standby the core's clock node stays near that threshold at the trough, the held rail is not cleared, and the first evaluation goes wrong.

Each rail of the LPAL inverter also has a standby clamp, two series 0.3 um sg13_lv_nmos to VSS, the upper gated by the other rail and the lower by MODE (XKY1, XKY2 and XKN1, XKN2). While the cell runs the clamp is off. When MODE rises, the held high rail turns on the clamp of the held low rail, which clears it within 0.5 ns. Without it a gate can enter standby with 0.3 to 0.4 V left on its low rail, as described under `Standby at light load`_. The clamp takes the cell from 12 to 17 sites.

A holding cell must have all its inputs low while MODE = 1. A discharge stack whose input rises during standby pulls the floating high rail to VSS within about a nanosecond, so the held bit is lost (the third case of the second review of the plan, on the Design review page). In the paper's energy-saving scheme the sections hold only while their inputs are low, so the scheme meets this rule.

Circuit study
-------------

The power-clocked circuits were settled with a chain bench on their schematics (``bench/chain.py``). Eight cells sit in a chain with phases alternating from VPC. VPC and VPCB are 0 to VDD sinusoids at 20 MHz, 180 degrees apart. The chain's input is an ideal dual-rail source that decays with VPCB, and its data change at VPCB troughs. The data cover every transition of the input, so that a short run tries every case a gate can meet. The PAL chain's input runs through 0, 0, 1, 1, which holds each of the four transitions once in a clock period. The LPAL chain's first section runs for two evaluations in each clock period, and its windows run through 00, 11, 01 and 10, so that each transition comes once at each place of the window in four clock periods, the first evaluation after a standby included. While the section holds, its input rail changes and changes back. The bench refuses data that misses a transition at a place of the window, before it simulates. Until commit 1e79166 the data came from a pseudo-random sequence (seed 1) over 12 clock periods, and the tables below that name an earlier run were made with it. Each rail of the input and of the last stage carries 0.1 pF, and each inner rail carries either 5 fF (a gate in a block) or 0.1 pF (the paper's main nodes). In the LPAL chain, gates 1 to 4 run on MODE = CLK and gates 5 to 8 on MODE = CLKB, a 5 MHz clock whose edges fall on VPCB peaks, as in the paper's section 3.2. A run lasts 6 clock periods of 200 ns. Every stage is judged at each of its clock peaks after the first period, while it runs, and a rail pair is right when its high rail is above VDD/2 and its low rail below. The bench reports wrong rails, each stage's highest low and lowest high, and the energy per cycle drawn from VPC, VPCB and VDD over the last 4 periods, which hold the whole LPAL sequence once, with returned energy counted as negative. With ``--data alternating`` the input alternates each clock period over 12 periods and the energy is taken over the last 8, the workload of the energy study. The mode lines are ideal sources in this bench, so their share is reported apart.

In the LPAL chain every stage is also judged through each standby window, at every time point from the MODE edge that cuts it off to the edge that reconnects it. A stage cut off at its clock's peak must keep its held high above VDD/2 and its held low below, and a stage cut off at its trough must keep both rails below VDD/2. A held rail past VDD/2 loses the window and fails the run as a wrong rail does.

Every chain runs in 12 cases, the corners tt 1.2 V 25 °C, ss 1.08 V 125 °C, ff 1.32 V -40 °C, ff 1.32 V 25 °C, ff 1.32 V 125 °C and ss 1.08 V -40 °C, each with both inner loads. ``make sizing`` runs the whole study and writes the tables of ``doc/sizing_table.rst`` (included below). ``make bench`` runs a reduced list in CI.

A schematic case that a bench on the extracted netlists runs at the same corner, load and phase is not run again on the schematic in CI. The table lists each case that left, with the case that covers it. The extracted gate bench places the gate on both phases, and the schematic bench places it on VPCB. The listed misses stay, each in one case.

.. list-table:: Schematic cases left to the extracted benches in CI
   :header-rows: 1
   :widths: 34 33 33

   * - schematic case
     - left
     - covered by
   * - PAL chain, ff 25 °C and ff 125 °C with 5 fF, ff 125 °C with 1 fF
     - ``sizing.py --list ci``
     - the PAL chain on the extracted cells at the same cases (``make bench-extracted``)
   * - LPAL chain, ff 125 °C with 5 fF and with 1 fF
     - ``sizing.py --list ci``
     - the LPAL chain on the extracted cells at the same cases (``make bench-extracted``)
   * - AND2 and XOR2 on VPCB, tt 25 °C, ss 125 °C, ff 125 °C and ss -40 °C, each with 5 fF and 0.1 pF, and ff 125 °C with 1 fF
     - ``gates.py --list ci``, 9 of 14 cases of each gate
     - the gate bench on the extracted cells at the same cases, gate on VPCB (``make bench-gates-extracted``)
   * - hold bench, tt, ss and ff at -40 °C and 125 °C
     - ``bench/hold.py``, every case (``make hold`` runs it)
     - signoff's ``hold`` bench, the same deck on the extracted LPAL inverter at the same six cases (``signoff run``)

The schematic runs that stay in CI are the PAL and LPAL chains at ss -40 °C and tt 25 °C with 0.1 pF, the LPAL chain at ff 25 °C with 5 fF, the gates at ff -40 °C and ff 25 °C with 5 fF and 0.1 pF and at ff 125 °C with 3 fF, and the three listed misses.

What was tried
~~~~~~~~~~~~~~

The cores of ``bench/cores/`` were compared first in a PAL chain at five cases that told them apart (ff 125 °C 5 fF, tt 25 °C 5 fF, ss -40 °C 0.1 pF, ff 25 °C 5 fF and ff 125 °C 1 fF). Each has pass devices and pair of 0.5 um. The table below gives the main result of each, and the generated tables at the end of this section give every figure. Each figure below comes from the ``explored`` and ``cases`` lists of ``bench/sizing.py`` at commit f82d3e5, run on 2026-12-23, with 356 evaluations judged per run.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - core
     - result
     - why
   * - the paper's, no discharge
     - wrong in all 12 cases (23 to 264 of 356)
     - the true rail's pass device cuts off below the false rail's residual, as in the first finding of the design review
   * - the landed core, one 0.3 um discharge device per rail
     - 181 and 159 wrong at ff 25 °C and 125 °C with 5 fF, right in the other cases with 5 fF and 0.1 pF, and wrong at every fast case with 1 fF
     - the device gated by the new input pulls the high rail down in mid-recovery, the PMOS pair flips, and the next gate reads the flipped rails
   * - discharge in series with an NMOS on the opposite output
     - 180 wrong at tt 5 fF, 178 at ss -40 °C
     - immune once latched, but the opposite output is too low at the start of evaluation to clear the residual
   * - cross-coupled NMOS in place of the discharge
     - 22 to 180 wrong in every case
     - it latches the old value
   * - an NMOS from each rail to PC on the false input, with the series discharge
     - 112 wrong at ss -40 °C 0.1 pF, lows up to 0.48 V elsewhere
     - both rails follow PC up to the pass devices' cut-off, so only the weak series discharge decides
   * - the same NMOS to PC with cross-coupled NMOS
     - no error in the four cases, but 433 fJ at tt 5 fF and 1893 fJ at ff 125 °C
     - the cross-coupled NMOS holds the false rail low while the NMOS to PC feeds it, so current flows from PC to VSS in every evaluation
   * - series discharge and a 0.15 by 0.6 um device per rail
     - 181 and 195 wrong at ff 125 °C and 25 °C with 5 fF
     - the long device is still strong enough to flip the pair in mid-recovery
   * - series discharge and a 0.15 by 1.0 um device per rail
     - no error at 5 fF and 0.1 pF (292 fJ at tt 5 fF), 181 wrong at ff 125 °C with 1 fF
     - it holds at the main loads, but drape sets one column pitch from the longest gate of a cell, so a 1 um gate would widen every column
   * - two series 0.15 um discharge devices per rail
     - 181 wrong at ff 125 °C 5 fF
     - too strong in mid-recovery
   * - three series 0.15 um discharge devices per rail
     - no error at 5 fF and 0.1 pF (228 fJ at tt 5 fF), 181 wrong at ff 125 °C with 1 fF
     - chosen first, then deepened after the review's light-load cases
   * - four series 0.15 um discharge devices per rail
     - no error at 5 fF and 0.1 pF (229 fJ at tt 5 fF), 181 wrong at ff 125 °C with 1 fF at these widths
     - chosen, with the pair and pass devices of 0.8 um and the 0.3 um stack that the sweep below found to hold at 1 fF

A core with the other phase's clock in series with each discharge device needs a second clock pin on the cell, which the template does not give, and it was not run here.

Mode switch
~~~~~~~~~~~

The LPAL chain with the paper's PMOS mode switch (``bench/cores/lpal_inv_pmos_head.spice``, without the standby clamp) gets 94 of 178 evaluations wrong at ss -40 °C with 5 fF or 0.1 pF and loses 55 of 88 standby windows there. Its evaluations are right at the other corners, but it loses 3 to 6 windows at every fast case, where a held low rail crosses VDD/2. The library's cell, with the transmission gate and the clamp, has no error and no lost window in any case, and it draws less at tt (108.5 fJ against 114.0 fJ with 5 fF, 554.8 fJ against 661.1 fJ with 0.1 pF). At 1 fF the PMOS switch also gets 48 of 178 wrong at ss -40 °C. The transmission gate was chosen, and the PMOS switch stays in the bench as a listed miss. These figures come from the ``cases`` list at commit dd7a41a on 2026-12-23, with the random data of that bench, and the transmission gate was chosen at commit f82d3e5, before the clamp, when the two chains drew 103.8 fJ and 114.0 fJ. With the data that cover every transition, the CI list's run of the PMOS switch at ss -40 °C with 0.1 pF gets 58 of 82 evaluations wrong and loses 25 of 40 windows (``make check`` with the bench of commit 2fd2870).

Sizing
~~~~~~

The widths of the four-device circuit were swept over a fixed list, pass devices and pair 0.3, 0.5 and 0.8 um, discharge 0.3 and 0.5 um and, for the LPAL cell, a mode switch of 0.5 and 1.0 um. A point is chosen when its chain has no wrong rail and no lost standby window in any of 13 cases, the 12 above and ff 125 °C with 1 fF, and among those the least energy per cycle at tt, summed over both loads, wins. The lightest load decides most of the sweep. In the PAL chain every point with a 0.3 um pair fails there, as do most points with a 0.5 um discharge stack, whose stronger pull brings the mid-recovery flip back. In the LPAL chain with its standby clamp every point with a 0.3 um stack passes, and 10 of the 18 points with a 0.5 um stack fail. The winner in both chains is pass devices and pair at 0.8 um, discharge 0.3 um and a 1.0 um mode switch, which are the widest pass devices and pair swept. Wider devices were not swept, because each output's pair and pass devices load the previous gate, and a PMOS finger is limited to about 1.0 um on this template, so a wider pair would need a second finger. drape draws no contacted device under 0.30 um, because a diffusion contact needs ``Cnt_a`` plus twice ``Cnt_c`` of Activ, so no narrower discharge device was swept.

.. include:: sizing_table.rst

The three lists ran with ``make sizing`` at commit dd7a41a on 2026-12-23, the LPAL inverter with its standby clamp, whose four devices the sweep keeps at 0.3 um. The PAL figures equal those of the run at f82d3e5, before the clamp, and the chosen LPAL point is the same as then. The chosen sizes are the ones in ``cells/`` and in the device table at the top of this page.

.. list-table:: Chosen chains at tt, 1.2 V, 25 °C (``cases`` list at commit dd7a41a on 2026-12-23)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - chain
     - inner load
     - VPC (fJ)
     - VPCB (fJ)
     - total per cycle (fJ)
     - worst levels (V)
   * - PAL
     - 5 fF
     - 46.6
     - 179.5
     - 226.1
     - low 0.041, high 1.199
   * - PAL
     - 0.1 pF
     - 563.6
     - 532.5
     - 1096.2
     - low 0.006, high 1.199
   * - LPAL
     - 5 fF
     - 18.4
     - 90.1
     - 108.5
     - low 0.106, high 1.198
   * - LPAL
     - 0.1 pF
     - 267.0
     - 287.8
     - 554.8
     - low 0.012, high 1.198

VDD draws under 0.1 fJ per cycle in every case at tt. The LPAL chain's mode lines take another 2.6 fJ per cycle from their ideal sources (1.6 fJ before the clamp). Its last stage drives 0.1 pF on VPCB, which is why VPCB carries most of the energy with 5 fF inner loads. The worst low of the 12 cases is 0.31 V, in the LPAL chain at ff 125 °C with 5 fF, and the worst high 1.08 V, at ss 125 °C with 0.1 pF. With 1 fF at ff 125 °C the low rises to 0.40 V against the 0.66 V threshold, and the LPAL chain draws 170.1 fJ per cycle there, against 893 fJ before the clamp (see `Standby at light load`_). The cases table gives the PAL and LPAL chains at 1 fF at every corner and at 2 and 3 fF at ff 125 °C, all without a wrong rail or a lost window.

On the netlists that ``signoff extract`` writes for both phases, the PAL chain has no wrong rail in 356 evaluations at ff 25 °C and ff 125 °C with 5 fF, the two cases in which the landed core failed, nor at ff 125 °C with 1 fF, where the three-device stack failed (300.1, 403.6 and 419.1 fJ per cycle, ``make bench-extracted`` on the compacted cells at commit a76e316). CI runs these three cases on every landing.

Standby at light load
~~~~~~~~~~~~~~~~~~~~~

The LPAL chain runs on the extracted cells in the energy-saving scheme at ff 1.32 V 125 °C with 1 fF and 5 fF inner loads and at tt 25 °C with 5 fF, every stage judged at its peaks and through each standby window (``make bench-extracted``). The table gives the inverter before and after its standby clamp, with stage 4 as the last gate of the first section. The runs before the clamp were made on 2026-12-23 with the bench of commit 2b30e94 on the cells drawn at 51c2d83, and the runs after it with the same bench on the cells of commit 280b3a1.

.. list-table:: Extracted LPAL chain, seed 1, 178 evaluations and 88 standby windows judged
   :header-rows: 1
   :widths: 22 13 22 22 21

   * - case
     - cell
     - stage 4 held low, highest (V)
     - energy per cycle (fJ), VPC, VPCB, VDD
     - wrong rails, lost windows
   * - ff 125 °C, 1 fF
     - without clamp
     - 0.632
     - 851.7 (737.1, 113.8, 0.8)
     - 0, 0
   * - ff 125 °C, 1 fF
     - with clamp
     - 0.400 at the MODE edge, under 0.01 within 0.5 ns
     - 163.5 (41.2, 121.3, 1.0)
     - 0, 0
   * - ff 125 °C, 5 fF
     - without clamp
     - 0.455
     - 428.9 (316.3, 111.7, 0.8)
     - 0, 0
   * - ff 125 °C, 5 fF
     - with clamp
     - 0.309 at the MODE edge
     - 166.7 (44.2, 121.5, 1.0)
     - 0, 0
   * - tt 25 °C, 5 fF
     - without clamp
     - 0.193
     - 107.2 (18.9, 88.4, -0.1)
     - 0, 0
   * - tt 25 °C, 5 fF
     - with clamp
     - 0.129 at the MODE edge
     - 114.2 (20.9, 93.2, 0.1)
     - 0, 0

The mode lines take another 2.4 fJ per cycle without the clamp and 3.5 fJ with it at ff 125 °C.

Without the clamp, the chain at ff 125 °C with 1 fF drew eight times its typical energy, and nearly all of it came from VPC through gate 5, the first gate of the second section (695.6 of 851.7 fJ, from 0 V sources placed in each cell). When the input changes during the first section's window, each gate of that section starts to take the next value while it recovers, because its next input rises as its own clock falls. The following gate reads part of that value, and gate 4 is cut off at the VPCB peak with 0.3 to 0.4 V on its low rail. Gate 5's clock then couples that held rail up to about 0.6 V through the gates of its pass and discharge devices. At that level gate 5's pass device on the held low rail conducts, while the discharge stack on the same rail is fully on from the held high rail, so up to 14 uA flow from VPC through the mode switch, the pass device and the stack to VSS in each evaluation of gate 5. Such a window cost 0.73 to 0.90 pJ, against 50 to 70 fJ for a window that started with a clean low rail, so the figure depended on the data (490 to 852 fJ over seeds 1 to 4). VDD drew under 1 fJ per cycle, so leakage was not the cause. A held-out routed chain with wire parasitics raised the same held low to 0.677 V, past VDD/2, in 2 of 44 windows. Moving the MODE edges 3 ns either side of the VPCB peak changed the held low by under 10 mV, and moving them further would cut gate 4 off with its high rail below 77 % of VDD, so the fix is in the cell. With the clamp the held low is cleared within 0.5 ns of the MODE edge, gate 5 reads clean rails, and the chain draws 163.5 fJ per cycle at this corner. At tt the clamp costs 7 fJ per cycle (6.5 %), from the charge of its gates and drains.

The clamped inverter was also run on its schematic in the sizing chain at every case of the sizing bench and at ff 125 °C with 2 and 3 fF, and on its extracted cells at tt 25 °C and at ss and ff at -40 °C and 125 °C with 5 fF and 0.1 pF, with no wrong rail and no lost window. The LPAL AND2 and XOR2 have the same clamp (see `Two-input cells`_).

Two-input cells
~~~~~~~~~~~~~~~

The LPAL AND2 and XOR2 take the same pass networks as the paper's cells and a stacked discharge network on each rail that conducts exactly when the rail must be low.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - cell
     - devices
     - discharge networks (0.3 um devices)
   * - ``drape_lpal_and2``
     - 24
     - Y: A_N, A_N, A_N, A_N in series, beside B_N, B_N, B_N, A in series, so that exactly one branch conducts for any input. Y_N: A, B, A, B in series.
   * - ``drape_lpal_xor2``
     - 24
     - a shared three-device stack on A to node DA and one on A_N to node DAN, and one device on B or B_N from each rail to DA or DAN, so that every path holds four devices and exactly one path per rail conducts

Both cells have the transmission-gate mode switch (1.0 um), and their PMOS pair and pass devices are 0.5 um, because the sweep covered the inverter only. In the AND2, two parallel three-device stacks on Y (on A_N and on B_N) pulled at double strength when both new inputs arrived and flipped the gate in mid-recovery, 9 wrong at ff 125 °C with 5 fF, so the branches were split. With three devices per path both cells flipped at ff 125 °C with 1 fF (finding 15 on the Design review page), so every path now holds four. Each cell also has the inverter's standby clamp (XKY1, XKY2, XKN1, XKN2), which brings it from 20 to 24 devices. With the clamp both cells ran the gate bench below on their schematics, with no wrong rail in any case and the static-input miss unchanged at 43 of 178 (``python3 bench/gates.py`` at commit 05fc44b on 2026-12-23). Their schematics name the clamp's devices for drape with ``* drape: --adjacent XKY1,XKY2,XKN2,XKN1``, so that the clamp is drawn in one run as in the inverter (see the drape page).

The gate bench (``bench/gates.py``) places each cell between LPAL inverters on alternating phases. Two ideal sources on VPCB drive two inverters on VPC, which drive the gate on VPCB, which drives an inverter on VPC and that one an inverter on VPCB with 0.1 pF on its rails. Every cell runs (MODE = 0), so the cells have no standby window. The bench runs the 12 cases of the chain bench and ff 125 °C with 1 and 3 fF. The data follow a de Bruijn sequence of the four values of (A, B), which holds each of the 16 transitions once in 16 evaluations. A run lasts 6 clock periods, the judged evaluations hold every transition at least once, and the energy is taken over the last 4 periods, the whole sequence. The bench refuses data that misses a transition. Every stage is judged at its peaks as in the chain bench. Until commit 1e79166 a run lasted 12 periods and measured the last 8, and the tables below that name an earlier run were made so.

.. list-table:: Gate bench (``python3 bench/gates.py`` at commit dd7a41a on 2026-12-23, with the clamped LPAL inverters), wrong rails out of those judged, then energy per cycle in fJ
   :header-rows: 1
   :widths: 40 30 30

   * - case
     - AND2
     - XOR2
   * - tt, 1.2 V, 25 °C, 5 fF
     - 0/222, 184
     - 0/222, 201
   * - tt, 1.2 V, 25 °C, 0.1 pF
     - 0/222, 769
     - 0/222, 803
   * - ss, 1.08 V, 125 °C, 5 fF
     - 0/222, 187
     - 0/222, 199
   * - ss, 1.08 V, 125 °C, 0.1 pF
     - 0/222, 806
     - 0/222, 832
   * - ff, 1.32 V, -40 °C, 5 fF
     - 0/222, 183
     - 0/222, 208
   * - ff, 1.32 V, -40 °C, 0.1 pF
     - 0/222, 711
     - 0/222, 759
   * - ff, 1.32 V, 25 °C, 5 fF
     - 0/222, 186
     - 0/222, 215
   * - ff, 1.32 V, 25 °C, 0.1 pF
     - 0/222, 689
     - 0/222, 743
   * - ff, 1.32 V, 125 °C, 5 fF
     - 0/222, 214
     - 0/222, 253
   * - ff, 1.32 V, 125 °C, 0.1 pF
     - 0/222, 692
     - 0/222, 765
   * - ss, 1.08 V, -40 °C, 5 fF
     - 0/222, 238
     - 0/222, 247
   * - ss, 1.08 V, -40 °C, 0.1 pF
     - 0/222, 1004
     - 0/222, 1024
   * - ff, 1.32 V, 125 °C, 1 fF
     - 0/222, 210
     - 0/222, 248
   * - ff, 1.32 V, 125 °C, 3 fF
     - 0/222, 211
     - 0/222, 249

No rail is wrong in any case. The worst levels are a low of 0.38 V (AND2 bench, ff 125 °C, 1 fF) and 0.35 V (XOR2 bench, ff 125 °C, 1 fF), both on the inverter after the gate, and a high of 1.07 V at ss. The energy counts the whole bench (two source inverters, the gate and two inverters after it). With the inverters of before their clamp (commit 394ca33) it was 1 to 7 fJ lower in every case, for example 180 and 197 fJ at tt with 5 fF.

The same bench runs on the netlists that ``signoff extract`` writes for the drawn AND2, XOR2 and LPAL inverter, with the gate in each phase (``make bench-gates-extracted``). With the gate on VPC every node's phase is exchanged, so the sources and the last inverter sit on VPC and the other inverters on VPCB. It runs at tt 25 °C, at ss -40 °C and 125 °C and at ff 1.32 V 125 °C, each with 1 fF, 5 fF and 0.1 pF inner loads. The tables below are written by ``bench/gates_table.py`` from the JSON of that target (``doc/gates_extracted_table.rst``). The worst levels are taken over the gate and all four inverters, in both phases.

.. include:: gates_extracted_table.rst

No rail is wrong in any of the 48 runs. With the bench of 12 periods, which measured the last 8 and judged 222 or 223 rails per run (the run of commit 184b7a5), every worst level and energy per cycle of the tables was the same to the printed digit, because both runs measure whole cycles of the same de Bruijn sequence. The worst low is 0.358 V for the AND2 and 0.325 V for the XOR2, both with the gate on VPCB at ff 125 °C with 1 fF, against the 0.66 V threshold, and the worst high 1.069 V (XOR2 on VPCB, ss 125 °C, 0.1 pF). The XOR2 draws 3 to 19 % more than the AND2 in the same case and phase, for example 219.2 and 217.9 fJ per cycle at tt with 5 fF against 196.8 and 196.7 fJ. The extracted bench draws more than the schematic bench at every case that both run, for example 217.9 fJ against 201 fJ for the XOR2 on VPCB at tt with 5 fF (schematic run at commit dd7a41a). With the LPAL inverter of 17 sites, before the changes of the drape page's section "Routing reach", the extracted AND2 bench on VPCB drew up to 2.1 fJ less in 11 of its 12 cases and 0.5 fJ more at ff 125 °C with 0.1 pF, for example 195.5 fJ against 196.7 fJ at tt with 5 fF, and its worst low was 0.351 V.

Every data input of a power-clocked cell (A, A_N, B and B_N) must be driven by a block pin or by an output of a power-clocked cell of the phase before, so a VPC cell reads VPCB cells and a VPCB cell reads VPC cells. You cannot drive a data input from a tie cell, a static CMOS output, a constant or a cell of its own phase. A constant is made as the preceding phase's clock on the true rail and VSS on the false rail. The block flow checks every netlist against this rule after linking and stops on each offence, naming the pin and its driver (``block/inputs.tcl``).

The reason is the discharge network of the two-input cells. A stack that mixes the inputs (three devices on A under one on B) acts as one device on B while A stays high, so the mid-recovery flip of the single-device core comes back. The gate bench therefore also runs the XOR2 with A held at VDD and A_N at VSS, at ff 1.32 V 125 °C with 2 fF, as a listed miss that does not fail the run. It gets 43 of 178 evaluations wrong, against none with A pulsed (``python3 bench/gates.py`` at commit dd7a41a on 2026-12-23), and 19 of 82 in the run of 6 periods (``make check`` with the bench of commit 2fd2870). The case has the row ``bench:gates_static_input`` on the pending list. The AND2 got 21 of 178 wrong in the same case with the inverters of before their clamp (commit 5b3b90e), all in the two inverters after it, and none with the clamped inverters, so it is no longer a listed miss. The XOR2 got 65 of 178 then.

Standby hold
~~~~~~~~~~~~

The hold bench (``bench/hold.sp``, run on the extracted cells by ``signoff run`` in CI and on the schematics by ``make hold``) lets two LPAL inverters evaluate once, one to each value, holds them from their clock peak with every input low, and reads them with running LPAL inverters on VPCB at 150 ns, after 125 ns of standby. Each inverter drives 5 fF. It prints ``errors`` (0 to 2) and the held high rail.

.. list-table:: Standby hold (``python3 bench/hold.py`` on the schematic of commit dd7a41a, 2026-12-23)
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - temperature
     - errors
     - held high rail at 150 ns (V)
   * - tt, 1.2 V
     - -40 °C
     - 0
     - 1.293
   * - tt, 1.2 V
     - 125 °C
     - 0
     - 1.230
   * - ss, 1.08 V
     - -40 °C
     - 0
     - 1.157
   * - ss, 1.08 V
     - 125 °C
     - 0
     - 1.149
   * - ff, 1.32 V
     - -40 °C
     - 0
     - 1.428
   * - ff, 1.32 V
     - 125 °C
     - 0
     - 1.230

Before the clamp the held high rail read 1.244 V at tt 125 °C and 1.277 V at ff 125 °C (commit 394ca33). The clamp adds an off device and a gate to the held high rail, and the rail is 14 to 47 mV lower with it. Note that the held high rail can stand above VDD, by up to 0.11 V at ff -40 °C. The rail floats during standby, and the reading gate's clock couples into it through the gates of the reader's pass and discharge devices. With the readers taken out of the deck, the held rail stayed at 1.324 V at ff -40 °C before the clamp. The held value is read correctly at every corner, and the rule that a holding cell's inputs stay low (above) applies throughout. Now that the LPAL inverter is a drawn library cell, ``signoff`` runs this deck as the ``hold`` bench at -40 °C and 125 °C, as the ``hold_errors`` row of the specification asks, and the row passes.

CMOS and dynamic cells
----------------------

The static and dynamic cells sit on the same template as the power-clocked cells and run from VDD. They are drawn by drape from the schematics in ``cells/`` like every other cell, with every device at L = 0.13 um.

Domino buffer
~~~~~~~~~~~~~

``drape_domino_buf`` is a footed domino stage with Y = CLK & A. While CLK is low the precharge PMOS holds the dynamic node X at VDD and Y is low. While CLK is high the stack of A over the CLK footer can discharge X, and the output inverter then drives Y high until CLK falls again. A weak keeper PMOS, gated by Y, holds X at VDD through the evaluate phase while A stays low. Once X has fallen, Y stays high for the rest of the phase even when A falls again, so the cell turns a pulse on an adiabatic rail into a CMOS level that lasts until CLK falls. The ``allcells`` block uses it this way, on LPAL outputs.

.. list-table:: Domino buffer (``cells/drape_domino_buf.spice``)
   :header-rows: 1
   :widths: 14 14 72

   * - device
     - W (um)
     - connection
   * - XPC
     - 0.5
     - precharge sg13_lv_pmos from VDD to X, gated by CLK
   * - XPK
     - 0.3
     - keeper sg13_lv_pmos from VDD to X, gated by Y
   * - XNA, XNC
     - 0.74 each
     - sg13_lv_nmos stack from X through F to VSS, gated by A (upper) and CLK (footer)
   * - XPY, XNY
     - 0.96, 0.42
     - output inverter from X to Y, skewed for a fast rising Y

The keeper is the narrowest PMOS that drape can draw. A contacted diffusion needs ``Cnt_a`` plus two ``Cnt_c`` enclosures, 0.30 um, and drape refuses a 0.15 um keeper because its diffusion is too narrow for a contact. The keeper's W/L is 0.3/0.13 against 0.74/0.13 for each of the two stacked NMOS, and its current is 0.39 to 0.46 of the stack's at the six cases below, each device fully on with VDD/2 across it (``current_ratio`` in ``bench/domino.py``).

The cell is sized with ``bench/domino.sp``. CLK runs at 5 MHz with 0.1 ns edges, so each evaluate phase lasts 100 ns, the longest of the clock. The bench holds three buffers, each with 5 fF on Y:

* the hold case, with A low through the evaluate phase but for a noise pulse of 0.5 V, 20 ns long with 1 ns edges, late in the phase at 170 ns,
* the evaluate case, with A at VDD throughout,
* the adiabatic case, with A a single 20 MHz sinusoid bump from 0 to VDD from 110 ns to 160 ns, then low through the next evaluate phase.

The noise height of 0.5 V is stated by the library. It lies above the worst low rail of the gate benches on this page (0.38 V on the schematics and 0.358 V extracted, both at ff 125 °C with 1 fF), so a domino buffer reading an LPAL output has that low rail within its margin. The deck prints six figures, each judged by a row of ``signoff/drape.toml`` at every corner at -40 °C and 125 °C.

.. list-table:: Rows of the domino bench
   :header-rows: 1
   :widths: 24 16 60

   * - row (figure)
     - limit
     - what is measured
   * - ``domino_hold`` (``hold_y_pct``)
     - at most 10 %
     - highest Y of the hold case through the evaluate phase, as a share of VDD
   * - ``domino_node`` (``hold_x_pct``)
     - at least 80 %
     - lowest X of the hold case through the evaluate phase
   * - ``domino_evaluate`` (``eval_delay_ns``)
     - at most 1 ns
     - CLK rising at VDD/2 to Y at 90 % of VDD, evaluate case
   * - ``domino_reset`` (``reset_delay_ns``)
     - at most 1 ns
     - CLK falling at VDD/2 to Y at 10 % of VDD, evaluate case
   * - ``domino_pulse`` (``pulse_y_pct``)
     - at least 90 %
     - lowest Y of the adiabatic case from 150 ns to the CLK fall at 200 ns
   * - ``domino_again`` (``again_y_pct``)
     - at most 10 %
     - highest Y of the adiabatic case in the next evaluate phase, with A low after a discharge

``signoff run`` runs the deck on the netlist that ``signoff extract`` writes for the drawn cell. The table below gives that run's figures, from the release run ``signoff run signoff/drape.toml --release -v`` at commit 82318c0 on 2026-12-24 (``build/signoff/drape/spec/values.csv``). Every row passes at every case.

.. list-table:: Domino buffer, extracted, 5 fF on Y, 0.5 V noise
   :header-rows: 1
   :widths: 20 13 13 13 13 13 15

   * - corner
     - hold Y (%)
     - hold X (%)
     - evaluate (ns)
     - reset (ns)
     - after the pulse (%)
     - next phase (%)
   * - tt 1.2 V -40 °C
     - 0.009
     - 98.9
     - 0.149
     - 0.166
     - 99.998
     - 0.0003
   * - tt 1.2 V 125 °C
     - 0.042
     - 94.8
     - 0.156
     - 0.177
     - 99.999
     - 0.0006
   * - ss 1.08 V -40 °C
     - 0.005
     - 99.6
     - 0.221
     - 0.251
     - 99.998
     - 0.0048
   * - ss 1.08 V 125 °C
     - 0.043
     - 96.3
     - 0.223
     - 0.262
     - 99.998
     - 0.0011
   * - ff 1.32 V -40 °C
     - 0.012
     - 98.1
     - 0.104
     - 0.119
     - 99.998
     - 0.0001
   * - ff 1.32 V 125 °C
     - 0.041
     - 94.0
     - 0.118
     - 0.132
     - 99.996
     - 0.0024

The keeper was chosen with ``make domino`` (``python3 bench/domino.py --study``), which runs the same deck on the schematic with each keeper in place of the cell's own, at the same six cases, and finds by a bisection of 8 steps the highest noise pulse under which the hold case still meets ``domino_hold`` and ``domino_node``. The figures below come from that run at commit 82318c0 on 2026-12-24. Without a keeper the 0.5 V pulse discharges X and flips Y at every case. Two 0.3 um keepers in series are weaker than one and give 0.11 V less margin, for 4 % less evaluate delay. A 0.5 um keeper gives 0.09 V more margin for 32 % more evaluate delay. The 0.15 um keeper cannot be drawn and is in the study for comparison only.

.. list-table:: Keepers compared on the schematic, worst of the six cases
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - keeper
     - noise margin (V)
     - evaluate (ns)
     - reset (ns)
     - current against the stack
   * - none
     - 0.093 (ff 125 °C)
     - 0.175
     - 0.229
     - 0
   * - 0.15/0.13, not drawable
     - 0.608 (ff 125 °C)
     - 0.205
     - 0.235
     - 0.27 to 0.31
   * - two 0.3/0.13 in series
     - 0.567 (ff 125 °C)
     - 0.209
     - 0.250
     - 0.19 to 0.24
   * - 0.3/0.13, chosen
     - 0.675 (ss 125 °C)
     - 0.217
     - 0.244
     - 0.39 to 0.46
   * - 0.5/0.13
     - 0.768 (ss 125 °C)
     - 0.286
     - 0.256
     - 0.65 to 0.75

The bench's measurements are checked by ``tests/unit/test_domino.py``, which runs the deck on a behavioural cell (``tests/cases/domino/drape_domino_buf.spice``) whose delays and levels follow from fixed resistors, capacitors and gains. Its Y rises through 20 kohm and falls through 40 kohm into 10 fF, so the deck must read 0.461 ns for the evaluate delay and 0.921 ns for the reset delay, and it must read 8.33 % and 79.2 % for the hold case's Y and X.

CMOS buffer
~~~~~~~~~~~

``drape_buf_1`` is two inverters. Its first stage has the sizes of the PDK's ``sg13g2_buf_1`` (0.55 um NMOS, 0.84 um PMOS) and its output NMOS is 0.74 um as in that cell. The output PMOS is 1.0 um against 1.12 um, because the template's PMOS row holds a finger of at most 1.005 um, and drape refuses a wider one. A 1.12 um device drawn as two fingers (``ng=2``) widens the cell from 4 to 5 sites, so the buffer keeps one 1.0 um finger and the width of ``sg13g2_buf_1``. The same limit sets the 0.96 um PMOS of ``drape_inv_1`` against 1.12 um in ``sg13g2_inv_1``.

Tie cells
~~~~~~~~~

``drape_tiehi`` and ``drape_tielo`` give a constant through a device, so no gate input in a block is wired to a rail. Each is a pair that holds itself. In ``drape_tiehi`` a 0.84 um PMOS from VDD drives L_HI and a 0.42 um NMOS gated by L_HI holds the PMOS's gate (net LO) at VSS. ``drape_tielo`` is the mirror, a 0.74 um NMOS to VSS on L_LO and a 0.42 um PMOS gated by L_LO holding net HI at VDD. In the bench below both power-up ramps end in the right state at every case. The PDK's tie cells use four devices each.

Tie cells have no logic, so signoff's ``logic`` check runs the stated bench ``bench/ties.sp`` for them. The bench powers up one pair of tie cells in 10 ns and one in 1 us, each output with 10 fF, and reads the outputs 1 us after the supply has settled. The rows ``tie_high`` (at least 95 % of VDD) and ``tie_low`` (at most 5 %) judge every cell at every corner at -40 °C and 125 °C. In the release run at commit 82318c0, L_HI read 100.0 % of VDD and L_LO at most 1.3e-5 % (ff 125 °C) on the extracted cells. The unit test runs the deck on behavioural cells at 97 % and 2 % of VDD and must read those figures.

Cells of the first release
--------------------------

PC stands for VPC or VPCB, after the phase of the variant.

.. list-table::
   :header-rows: 1
   :widths: 26 34 26 14

   * - cell
     - function
     - ports
     - state
   * - ``drape_pal_inv_vpc``, ``drape_pal_inv_vpcb``
     - PAL dual-rail inverter, Y = PC & A_N, Y_N = PC & A
     - A A_N Y Y_N PC VDD VSS
     - drawn
   * - ``drape_lpal_inv_vpc``, ``drape_lpal_inv_vpcb``
     - LPAL inverter, as PAL while MODE = 0, holds its outputs while MODE = 1 for the hold bench's 125 ns standby, and loses them within a microsecond at ff 125 °C with light loads
     - A A_N MODE MODE_N Y Y_N PC VDD VSS
     - drawn
   * - ``drape_lpal_and2_vpc``, ``drape_lpal_and2_vpcb``
     - LPAL dual-rail AND/NAND, Y = A & B, Y_N = A_N | B_N
     - A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
     - drawn
   * - ``drape_lpal_xor2_vpc``, ``drape_lpal_xor2_vpcb``
     - LPAL dual-rail XOR/XNOR, Y = A ^ B, Y_N = !(A ^ B)
     - A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
     - drawn, with Metal2 strips
   * - ``drape_domino_buf``
     - footed domino buffer, Y = CLK & A, reset while CLK = 0
     - A CLK Y VDD VSS
     - drawn
   * - ``drape_inv_1``
     - static CMOS inverter, Y = !A
     - A Y VDD VSS
     - drawn
   * - ``drape_buf_1``
     - static CMOS buffer, Y = A
     - A Y VDD VSS
     - drawn
   * - ``drape_tiehi``, ``drape_tielo``
     - constant 1 or 0 through a device, never a rail wire
     - L_HI or L_LO, VDD VSS
     - drawn
   * - ``drape_tap``
     - ntap to VDD and ptap to VSS, inside the cell next to each rail, 2 sites wide
     - VDD VSS
     - drawn
   * - ``drape_fill_1``, ``drape_fill_2``
     - rails and the NWell band only, one and two sites wide
     - VDD VSS
     - drawn

Every cell of the first release is drawn.

Adding a cell
~~~~~~~~~~~~~

The library's cells are listed once, in ``cells/library.toml``, which the Makefile reads and ``signoff/drape.toml`` includes. To add a cell, you write its schematic as ``cells/NAME.spice`` and add its name to that list. A power-clocked cell is written once with its clock port named PC and listed as ``NAME_vpc`` and ``NAME_vpcb``, and the build writes both phases from ``cells/NAME.spice``. Options that drape needs for one cell go on a comment line of its schematic, such as ``* drape: --sites 2`` for the two-site filler and ``* drape: --ties`` for the tap.

To draw the new cell alone, run:

.. code-block:: sh

   make cell CELL=NAME

Write the cell's functional model as ``cells/NAME.v`` and give it an entry with its arcs in ``char/cells.toml``, so that ``make lib`` characterises it (see :ref:`models`). Then add an instance to ``block/allcells.v``, in both phases where it has them, because the ``allcells`` block must use every row cell, run ``make views`` and commit the new LEF, Liberty and Verilog views, give the cell a row in the table above, and take its row off the pending list. A new cell therefore touches its schematic and model, one line of the list, its entry in ``char/cells.toml``, the ``allcells`` netlist and the table above, and ``make views`` writes its views.

Pins
----

Every signal pin is a horizontal Metal1 bar on a signal track, 0.21 um tall and 0.77 um long. It holds two Via1 landings on the block's Metal2 grid, at multiples of 0.48 um from the cell's origin, and each landing keeps ``M1_b`` from every other net, so a block router can reach the pin from either Metal2 track. No other net's Metal1 crosses a pin bar. The clock pin of a power-clocked cell lies on the track of its phase, and no other pin lies on track 5 or 7. In the LEF view each pin holds every Metal1 and Metal2 shape of its net, and the obstructions hold only the metal of the cell's inner nets. Only the XOR2 holds Metal2: vertical strips on the block's 0.48 um Metal2 grid, 12 in ``drape_lpal_xor2_vpc`` and 11 in ``drape_lpal_xor2_vpcb`` (see `Cell sizes`_). The Metal2 of B, VPC, Y and Y_N in ``drape_lpal_xor2_vpc``, and of Y and Y_N in ``drape_lpal_xor2_vpcb``, lies in those pins' PORTs, and that of the inner nets under OBS.

Cell sizes
----------

The drawn cells compare with the PDK's ``sg13g2_inv_1`` (1.44 by 3.78 um, 5.44 um2) as follows. The figures come from the JSON reports of ``make -j8`` on 2026-12-24 with the drape of commit d1cbb08 (``python3 tools/drawing_table.py build/drape/*.json``). The area is the width by the template's 5.04 um.

.. list-table::
   :header-rows: 1
   :widths: 24 8 10 10 9 9 30

   * - cell
     - sites
     - width (um)
     - area (um2)
     - Metal2 shapes
     - Metal2 strips
     - routing
   * - ``drape_inv_1``
     - 3
     - 1.44
     - 7.26
     - 0
     - 0
     - fewest sites and least wiring proven (``route`` OPTIMAL)
   * - ``drape_pal_inv_vpc``
     - 10
     - 4.80
     - 24.19
     - 0
     - 0
     - ``route`` FEASIBLE, width proven least for its placement (bound 10 sites)
   * - ``drape_pal_inv_vpcb``
     - 10
     - 4.80
     - 24.19
     - 0
     - 0
     - ``route`` FEASIBLE, width proven least for its placement (bound 10 sites)
   * - ``drape_lpal_inv_vpc``
     - 16
     - 7.68
     - 38.71
     - 0
     - 0
     - ``route`` FEASIBLE, width proven least for its placement (bound 16 sites)
   * - ``drape_lpal_inv_vpcb``
     - 16
     - 7.68
     - 38.71
     - 0
     - 0
     - ``route`` FEASIBLE, width proven least for its placement (bound 16 sites)
   * - ``drape_lpal_and2_vpc``
     - 23
     - 11.04
     - 55.64
     - 0
     - 0
     - ``route`` ended UNKNOWN and kept the negotiated routing, no bound
   * - ``drape_lpal_and2_vpcb``
     - 23
     - 11.04
     - 55.64
     - 0
     - 0
     - ``route`` ended UNKNOWN and kept the negotiated routing, no bound
   * - ``drape_lpal_xor2_vpc``
     - 26
     - 12.48
     - 62.90
     - 88
     - 12
     - Metal2 stage, ``route.metal2`` ended UNKNOWN and kept the negotiated routing, no bound
   * - ``drape_lpal_xor2_vpcb``
     - 26
     - 12.48
     - 62.90
     - 65
     - 11
     - Metal2 stage, ``route.metal2`` ended UNKNOWN and kept the negotiated routing, no bound
   * - ``drape_domino_buf``
     - 6
     - 2.88
     - 14.52
     - 0
     - 0
     - ``route`` FEASIBLE, bound 5 sites for its placement
   * - ``drape_buf_1``
     - 4
     - 1.92
     - 9.68
     - 0
     - 0
     - ``route`` FEASIBLE, width proven least for its placement (bound 4 sites)
   * - ``drape_tiehi``
     - 3
     - 1.44
     - 7.26
     - 0
     - 0
     - fewest sites and least wiring proven (``route`` OPTIMAL)
   * - ``drape_tielo``
     - 3
     - 1.44
     - 7.26
     - 0
     - 0
     - fewest sites and least wiring proven (``route`` OPTIMAL)
   * - ``drape_tap``
     - 2
     - 0.96
     - 4.84
     - 0
     - 0
     - no routing
   * - ``drape_fill_1``
     - 1
     - 0.48
     - 2.42
     - 0
     - 0
     - no routing
   * - ``drape_fill_2``
     - 2
     - 0.96
     - 4.84
     - 0
     - 0
     - no routing

The CMOS, domino and tie cells were drawn in ``make -j8`` at commit af4e1db with the same drape. Against the nearest PDK cells they compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 22 14 14

   * - cell
     - width (um)
     - area (um2)
     - PDK cell
     - width (um)
     - area (um2)
   * - ``drape_buf_1``
     - 1.92
     - 9.68
     - ``sg13g2_buf_1``
     - 1.92
     - 7.26
   * - ``drape_tiehi``
     - 1.44
     - 7.26
     - ``sg13g2_tiehi``
     - 1.92
     - 7.26
   * - ``drape_tielo``
     - 1.44
     - 7.26
     - ``sg13g2_tielo``
     - 1.92
     - 7.26
   * - ``drape_domino_buf``
     - 2.88
     - 14.52
     - ``sg13g2_and2_1`` (static, Y = A & B)
     - 2.40
     - 9.07

The buffer has the PDK cell's width and is a third larger in area, because the template is 5.04 um tall against 3.78 um. The tie cells are one site narrower than the PDK's, with two devices against four, and equal in area. The PDK has no domino cell, so its static AND2 stands beside the domino buffer.

``drape_inv_1`` has the width of ``sg13g2_inv_1`` and is taller, because every cell sits on the 5.04 um template. The PAL inverter has twelve devices, and its NMOS row sets the width. Its ten gates form one diffusion from VSS to VSS with the two pass devices sharing PC in the middle, and the three inner nodes of each discharge stack need no contact, so those gates sit at the poly space. A count of that row's columns gives 4.62 um, 10 sites, which both phases reach. The LPAL inverter adds the mode switch and the four clamp devices in the NMOS row and a third PMOS finger. Before the clamp, the count of its NMOS row gave 5.13 um, 11 sites, against 12 drawn, which was the ``route`` stage's bound for the placement drawn. With the clamp it was drawn in 17 sites against a bound of 16 for its placement, in 17.3 units for each phase, and since the changes of the drape page's section "Routing reach" it is drawn in 16 sites, meeting that bound, in 16.2 units. Its placements put the PMOS pair over some of the bare nodes. The placement model counts gate slots and not the compacted width, so it does not see this. A placement objective that counted the compacted joints was tried on 2026-12-23 and was not kept. With it, ``drape_lpal_inv_vpcb`` ended UNKNOWN in ``route.find``, and after the first of the negotiation fixes on the Design review page (finding 18) neither LPAL phase was drawn within 7 minutes, when the runs were stopped. It was not tried again after the second fix.

The XOR2 has 24 devices, 21 of them in the NMOS row: the mode switch's NMOS, the pass tree of six devices with its inner nets NA and NAN, the discharge tree of ten devices with DA, DAN and the stacks' inner nodes, and the clamp's four devices, which ``--adjacent`` holds in one run. Its first placement has 9 nets across its busiest diffusion column against the 5 Metal1 lanes that a column offers, and none of its 24 placements routed in negotiation on GatPoly and Metal1, while ``route.find`` ended UNKNOWN on the first. The Metal2 stage negotiated the placements again, best first, with vertical strips on the block's Metal2 grid, and the sixth routed. ``route.find.metal2`` checked that routing with every variable fixed, and ``route.metal2`` kept it after CP-SAT ended UNKNOWN within its limit, so no width bound is proven. Both phases take 26 sites (12.48 um, 62.90 um2) in 27.5 units, with 12 strips and 88 Metal2 shapes in the vpc phase and 11 strips and 65 shapes in the vpcb phase. The placement drawn holds 24 gate slots, and the compaction of its routing gives 26 sites. With the drape of commit d1cbb08 each phase took 158 to 174 s in ``make -j8`` beside the other cells, against 508 to 561 s with the drape of commit 9e53247 beside one other run, because negotiation no longer walks every partner of an element to price it (see the drape page). Both drapes draw the same GDS and LEF. For scale, the kit's single-rail static ``sg13g2_xor2_1`` is 3.84 by 3.78 um. The XOR2 is three sites wider than the AND2, whose pass and discharge networks need no shared inner net.

The LPAL inverter with the paper's PMOS mode switch (``tests/cases/netlist/lpal_inv_pmos_head.spice``) is drawn as a Catch2 case in ``ctest``, 12 sites wide with no Metal2, though it is not a library cell.

Layouts
-------

``make`` draws a picture of every cell with KLayout and the PDK's layer colours (``make pictures``, ``tools/png.py``) into ``build/pictures/``. The pictures are built, not committed, so the figures below show once ``make`` has run in your tree.

.. figure:: ../build/pictures/drape_pal_inv_vpc.png
   :width: 60%

   ``drape_pal_inv_vpc``

.. figure:: ../build/pictures/drape_pal_inv_vpcb.png
   :width: 60%

   ``drape_pal_inv_vpcb``

.. figure:: ../build/pictures/drape_lpal_inv_vpc.png
   :width: 60%

   ``drape_lpal_inv_vpc``

.. figure:: ../build/pictures/drape_lpal_inv_vpcb.png
   :width: 60%

   ``drape_lpal_inv_vpcb``

.. figure:: ../build/pictures/drape_lpal_and2_vpc.png
   :width: 60%

   ``drape_lpal_and2_vpc``

.. figure:: ../build/pictures/drape_lpal_and2_vpcb.png
   :width: 60%

   ``drape_lpal_and2_vpcb``

.. figure:: ../build/pictures/drape_lpal_xor2_vpc.png
   :width: 60%

   ``drape_lpal_xor2_vpc``

.. figure:: ../build/pictures/drape_lpal_xor2_vpcb.png
   :width: 60%

   ``drape_lpal_xor2_vpcb``

.. figure:: ../build/pictures/drape_domino_buf.png
   :width: 25%

   ``drape_domino_buf``

.. figure:: ../build/pictures/drape_inv_1.png
   :width: 25%

   ``drape_inv_1``

.. figure:: ../build/pictures/drape_buf_1.png
   :width: 25%

   ``drape_buf_1``

.. figure:: ../build/pictures/drape_tiehi.png
   :width: 25%

   ``drape_tiehi``

.. figure:: ../build/pictures/drape_tielo.png
   :width: 25%

   ``drape_tielo``

.. figure:: ../build/pictures/drape_tap.png
   :width: 25%

   ``drape_tap``

.. figure:: ../build/pictures/drape_fill_1.png
   :width: 25%

   ``drape_fill_1``

.. figure:: ../build/pictures/drape_fill_2.png
   :width: 25%

   ``drape_fill_2``
