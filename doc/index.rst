drape-solve
===========

drape-solve is a cell library for the IHP SG13G2 PDK, drawn by its own layout synthesiser, drape. You give drape a cell's transistor netlist and the PDK root. It reads every rule value from the PDK's KLayout rule deck, places and routes the devices on the library's cell template by solving CP-SAT models, and writes the cell's GDS, its LEF abstract and a JSON report of the solver runs. Because drape holds no rule value of its own, a changed value in the PDK changes the layout and nothing else.

The library is built around power-clocked adiabatic logic from the paper "Energy-saving Design Based on Latched Pass-transistor Adiabatic Logic". Its central cells are the PAL and LPAL dual-rail gates, each in two clock phases, and a domino buffer. Static CMOS cells, ties, taps and fillers complete a row. Every cell is judged by the installed ``signoff`` command, and only a run that ends in ``SIGNOFF PASS`` is signed off.

drape draws every cell of the first release: the PAL and LPAL inverters, the LPAL AND2 and XOR2 in both clock phases, the domino buffer, the CMOS inverter and buffer, the tie, tap and fill cells. The :ref:`cells` page lists them, and the :ref:`models` page describes their Liberty and Verilog views.

To build and check everything, run ``make`` and then ``make check`` from the repository root with ``PDK=ihp-sg13g2`` set.

.. toctree::
   :maxdepth: 2

   drape
   cells
   models
   blocks
   signoff
   design_review
