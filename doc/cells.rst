.. _cells:

Cells
=====

Every cell is drawn by drape on the ``DrapeSite`` template, 5.04 um tall with VSS on the bottom edge and VDD on the top edge. Cells abut on their rails, in flipped rows as well. Logic cells have no well or substrate ties of their own, so a row needs ``drape_tap`` within the PDK's latch-up distance of every device.

Power-clocked cells
-------------------

The power-clocked cells evaluate on a sinusoidal power clock and return its charge when the clock falls. Each is drawn in two phases that differ only in the clock pin. The ``_vpc`` variant has port VPC with its pin on Metal1 track 5 (y = 2.10 um), and the ``_vpcb`` variant has port VPCB with its pin on track 7 (y = 2.94 um). Both come from one schematic in ``cells/`` whose clock port is named PC, and the build renames that port into ``build/cells/``. The clocks enter only on these pins and never share a rail.

Inputs and outputs are dual-rail. While the clock is low both output rails are low, and as the clock rises the rail selected by the inputs follows it.

The PAL inverter follows the paper "Energy-saving Design Based on Latched Pass-transistor Adiabatic Logic" with one change. Each output rail has a discharge NMOS to VSS gated by the opposite rail's input, so the rail that must stay low is pulled to VSS before the cross-coupled PMOS pair resolves. Without it, the paper's core resolves the wrong way at 1.2 V with two clocks 180 degrees apart, as the design review of the architecture shows in its section on the PAL core at 1.2 V. The cells therefore differ from the paper's.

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
     - A A_N MODE Y Y_N PC VDD VSS
     - not built yet
   * - ``drape_lpal_and2_vpc``, ``drape_lpal_and2_vpcb``
     - LPAL dual-rail AND/NAND, Y = A & B, Y_N = A_N | B_N
     - A A_N B B_N MODE Y Y_N PC VDD VSS
     - not built yet
   * - ``drape_lpal_xor2_vpc``, ``drape_lpal_xor2_vpcb``
     - LPAL dual-rail XOR/XNOR
     - A A_N B B_N MODE Y Y_N PC VDD VSS
     - not built yet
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

Every cell that is not built yet has a row on the pending list, as described on the Sign-off page. Device sizes are not final until the sizing study has run.

Pins
----

Every signal pin is a horizontal Metal1 bar on a signal track, 0.21 um tall and 0.77 um long. It holds two Via1 landings on the block's Metal2 grid, at multiples of 0.48 um from the cell's origin, and each landing keeps ``M1_b`` from every other net, so a block router can reach the pin from either Metal2 track. No other net's Metal1 crosses a pin bar. The clock pin of a power-clocked cell lies on the track of its phase, and no other pin lies on track 5 or 7. In the LEF view each pin holds every Metal1 shape of its net, and the obstructions hold only the Metal1 of the cell's inner nets. No cell holds Metal2.

Cell sizes
----------

The drawn cells compare with the PDK's ``sg13g2_inv_1`` (1.44 by 3.78 um, 5.44 um2) as follows. The figures come from the JSON reports of ``make`` at commit fde4a7f on 2026-12-22, on 8 cores with the cells drawn in parallel.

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
     - 8
     - 3.84
     - 19.35
     - 0
     - ``route`` FEASIBLE, 6 and 7 sites not ruled out
   * - ``drape_pal_inv_vpcb``
     - 7
     - 3.36
     - 16.93
     - 0
     - ``route`` FEASIBLE, 6 sites not ruled out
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

``drape_inv_1`` has the width of ``sg13g2_inv_1`` and is taller, because every cell sits on the 5.04 um template. The PAL inverter has six devices, two of them cross-coupled, and its phases differ in width because the clock pin of ``_vpc`` lies on track 5, next to the NMOS row, where it blocks more of the channel than the ``_vpcb`` pin on track 7. Negotiation routed no placement of the PAL inverter at 6 sites, and the ``route`` stage proved no narrower width within its limit, so both phases may still shrink.

Pictures of the drawn cells will be added in a later issue.
