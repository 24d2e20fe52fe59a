.. _cells:

Cells
=====

Every cell is drawn by drape on the ``DrapeSite`` template, 5.04 um tall with VSS on the bottom edge and VDD on the top edge. Cells abut on their rails, in flipped rows as well. Logic cells have no well or substrate ties of their own, so a row needs ``drape_tap`` within the PDK's latch-up distance of every device.

Power-clocked cells
-------------------

The power-clocked cells evaluate on a sinusoidal power clock and return its charge when the clock falls. Each is drawn in two phases that differ only in the clock pin. The ``_vpc`` variant has port VPC with its pin on Metal1 track 5 (y = 2.10 um), and the ``_vpcb`` variant has port VPCB with its pin on track 7 (y = 2.94 um). Both come from one schematic in ``cells/`` whose clock port is named PC, and the build renames that port into ``build/cells/``. The clocks enter only on these pins and never share a rail.

Inputs and outputs are dual-rail. While the clock is low both output rails are low, and as the clock rises the rail selected by the inputs follows it.

The PAL inverter follows the paper "Energy-saving Design Based on Latched Pass-transistor Adiabatic Logic" with one change, its discharge paths. Each output rail has a path to VSS through three series NMOS, all gated by the opposite rail's input, so the rail that must stay low is cleared before the cross-coupled PMOS pair resolves. The paper's core has no such path and resolves the wrong way at 1.2 V with two clocks 180 degrees apart, as the design review of the architecture shows in its section on the PAL core at 1.2 V. The cells therefore differ from the paper's.

.. list-table:: PAL inverter (``cells/drape_pal_inv.spice``)
   :header-rows: 1
   :widths: 20 30 50

   * - devices
     - width (um)
     - connection
   * - XPY, XPN
     - 0.5
     - cross-coupled sg13_lv_pmos from PC to Y and Y_N
   * - XNY, XNN
     - 0.5
     - sg13_lv_nmos pass devices from PC, gated by A_N and A
   * - XDY1 to XDY3, XDN1 to XDN3
     - 0.3
     - three series sg13_lv_nmos from each rail to VSS, gated by A (for Y) and A_N (for Y_N)

Every device has L = 0.13 um. The three-device stack is what keeps a gate's outputs through its recovery. With two clocks 180 degrees apart, a gate's next input rises while its own clock falls, and the following gate reads the outputs at that same time. A single discharge device, gated by the new input, pulled the high rail down in mid-recovery, the PMOS pair then flipped, and the following gate read the wrong value (the light-load failure at the fast corner). The stack conducts little until its gate is near full swing, because the body effect raises the threshold of its upper devices, so it clears the old rail only around the clock's trough, after the following gate has latched. How the circuit was chosen is described under `Circuit study`_.

The LPAL inverter is the same core behind a mode switch between PC and the core's clock node PCI. The switch is a transmission gate, a 1.0 um sg13_lv_pmos on MODE and a 1.0 um sg13_lv_nmos on MODE_N, so the cell has the port MODE_N beside the paper's MODE. The cell runs while MODE = 0 (MODE_N = 1) and holds its outputs while MODE = 1. The paper's single PMOS switch passes the clock only above its threshold, so after a standby the core's clock node stays near that threshold at the trough, the held rail is not cleared, and the first evaluation goes wrong.

A holding cell must have all its inputs low while MODE = 1. A discharge stack whose input rises during standby pulls the floating high rail to VSS within about a nanosecond, so the held bit is lost (the third case of the second review of the plan, on the Design review page). In the paper's energy-saving scheme the sections hold only while their inputs are low, so the scheme meets this rule.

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
     - LPAL inverter, as PAL while MODE = 0, holds its outputs while MODE = 1
     - A A_N MODE MODE_N Y Y_N PC VDD VSS
     - schematic
   * - ``drape_lpal_and2_vpc``, ``drape_lpal_and2_vpcb``
     - LPAL dual-rail AND/NAND, Y = A & B, Y_N = A_N | B_N
     - A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
     - schematic
   * - ``drape_lpal_xor2_vpc``, ``drape_lpal_xor2_vpcb``
     - LPAL dual-rail XOR/XNOR
     - A A_N B B_N MODE MODE_N Y Y_N PC VDD VSS
     - schematic
   * - ``drape_domino_buf``
     - footed domino buffer, Y = CLK & A, reset while CLK = 0
     - A CLK Y VDD VSS
     - not built yet
   * - ``drape_inv_1``
     - static CMOS inverter, Y = !A
     - A Y VDD VSS
     - drawn
   * - ``drape_buf_1``
     - static CMOS buffer, Y = A
     - A Y VDD VSS
     - not built yet
   * - ``drape_tiehi``, ``drape_tielo``
     - constant 1 or 0 through a device, never a rail wire
     - L_HI or L_LO, VDD VSS
     - not built yet
   * - ``drape_tap``
     - ntap to VDD and ptap to VSS, inside the cell next to each rail, 2 sites wide
     - VDD VSS
     - drawn
   * - ``drape_fill_1``, ``drape_fill_2``
     - rails and the NWell band only, one and two sites wide
     - VDD VSS
     - drawn

Every cell that is not drawn yet has a row on the pending list, as described on the Sign-off page. A cell marked "schematic" has its sized schematic in ``cells/`` and is simulated by the benches, but drape does not draw it yet.

Pins
----

Every signal pin is a horizontal Metal1 bar on a signal track, 0.21 um tall and 0.77 um long. It holds two Via1 landings on the block's Metal2 grid, at multiples of 0.48 um from the cell's origin, and each landing keeps ``M1_b`` from every other net, so a block router can reach the pin from either Metal2 track. No other net's Metal1 crosses a pin bar. The clock pin of a power-clocked cell lies on the track of its phase, and no other pin lies on track 5 or 7. In the LEF view each pin holds every Metal1 shape of its net, and the obstructions hold only the Metal1 of the cell's inner nets. No cell holds Metal2.

Cell sizes
----------

The drawn cells compare with the PDK's ``sg13g2_inv_1`` (1.44 by 3.78 um, 5.44 um2) as follows. The figures come from the JSON reports of ``make`` at commit fde4a7f on 2026-12-22, and for the PAL inverter at commit 82d812b on 2026-12-23, on 8 cores with the cells drawn in parallel.

.. list-table::
   :header-rows: 1
   :widths: 26 8 12 12 10 32

   * - cell
     - sites
     - width (um)
     - area (um2)
     - Metal2 shapes
     - routing
   * - ``drape_inv_1``
     - 3
     - 1.44
     - 7.26
     - 0
     - fewest sites and least wiring proven (``route`` OPTIMAL)
   * - ``drape_pal_inv_vpc``
     - 10
     - 4.80
     - 24.19
     - 0
     - ``route`` FEASIBLE, width proven least (bound 10 sites)
   * - ``drape_pal_inv_vpcb``
     - 10
     - 4.80
     - 24.19
     - 0
     - ``route`` FEASIBLE, width proven least (bound 10 sites)
   * - ``drape_tap``
     - 2
     - 0.96
     - 4.84
     - 0
     - no routing
   * - ``drape_fill_1``
     - 1
     - 0.48
     - 2.42
     - 0
     - no routing
   * - ``drape_fill_2``
     - 2
     - 0.96
     - 4.84
     - 0
     - no routing

``drape_inv_1`` has the width of ``sg13g2_inv_1`` and is taller, because every cell sits on the 5.04 um template. The PAL inverter has ten devices. Its two discharge stacks each fill a run of three gates in the NMOS row, which sets the width at 10 sites in both phases. The stacked discharge made the cell 2 sites (0.96 um) wider than the landed six-device cell of the earlier issue.

Pictures of the drawn cells will be added in a later issue.
