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
     - rails and NWell only
     - VDD VSS
     - not built yet

Every cell that is not built yet has a row on the pending list, as described on the Sign-off page. Device sizes are not final until the sizing study has run.

Cell sizes
----------

The drawn cells compare with the PDK's ``sg13g2_inv_1`` (1.44 by 3.78 um, 5.44 um2) as follows. The figures come from the JSON reports of ``make`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 30

   * - cell
     - sites
     - width (um)
     - area (um2)
     - routing
   * - ``drape_inv_1``
     - 3
     - 1.44
     - 7.26
     - proven fewest sites and least wiring (``route`` OPTIMAL)
   * - ``drape_pal_inv_vpc``
     - 8
     - 3.84
     - 19.35
     - ``route`` FEASIBLE, 7 sites not ruled out, 19 Metal2 wires
   * - ``drape_pal_inv_vpcb``
     - 8
     - 3.84
     - 19.35
     - ``route`` FEASIBLE, 7 sites not ruled out, 24 Metal2 wires
   * - ``drape_tap``
     - 2
     - 0.96
     - 4.84
     - no routing

``drape_inv_1`` has the width of ``sg13g2_inv_1`` and is taller, because every cell sits on the 5.04 um template. The PAL inverter has six devices, two of them cross-coupled, and uses more Metal2 than a dense layout needs. Fewer Metal2 wires are open work on the pending list.

Pictures of the drawn cells will be added in a later issue.
