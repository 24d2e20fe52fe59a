Sign-off
========

The library is judged by ``signoff``, a command installed on the machine and not part of this project. The project configures it in ``signoff/drape.toml`` and writes no checker of its own for anything that ``signoff`` judges. The configuration includes ``signoff/drape.limits.toml``, which holds the specification's part (kind, PDK, corners and the specification's rows). That file is locked and must stay an exact copy of the locked original, which the ``lock`` check compares.

Running sign-off
----------------

``make check`` runs the unit tests and then the whole sign-off on what ``make`` has just built:

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff run signoff/drape.toml

While you work on a cell, you can run a few checks and see the items that passed as well:

.. code-block:: sh

   signoff run signoff/drape.toml --only drc,lvs,lef -v

A whole run takes minutes, so start it in the background. Each run empties ``build/signoff/drape/`` first and then writes its ``report.json`` there, with the verdict, the figures and every check's items, beside each tool's script and log.

The last line of the run is the verdict:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - verdict
     - meaning
   * - ``SIGNOFF PASS``
     - every check passed, or had nothing to judge and said why. Only this is signed off.
   * - ``SIGNOFF OPEN``
     - everything that failed is on the pending list. The exit status is 0, so CI passes.
   * - ``SIGNOFF PARTIAL``
     - ``--only`` left checks out
   * - ``SIGNOFF FAIL``
     - a check failed that is not on the pending list, exit status 1
   * - ``SIGNOFF ERROR``
     - the configuration cannot be read, exit status 2

The checks that apply to this library are ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef``, ``original``, ``routed``, ``logic``, ``liberty``, ``arcs``, ``spec``, ``rebuilt``, ``goals``, ``faults`` and ``lock``. ``signoff help checks`` describes each of them.

The ``routed`` check judges the ``allcells`` block that ``make`` places and routes with OpenROAD (see :ref:`blocks`). It requires every row cell, as now drawn, in the block, and it runs the PDK's DRC and LVS on the block GDS.

Committed views
---------------

drape writes its LEF views into ``build/lef/``. The copies in ``lef/`` are committed, and they change only when you run ``make views``. The ``rebuilt`` check compares every ``lef/*.lef`` with the file of the same name in ``build/lef/``, so a change to drape, the template or a schematic fails CI until its views are refreshed and committed.

Pending list
------------

``signoff/pending`` lists every item that is not met yet, with its reason, one row each. A row keyed ``drape:CHECK`` or ``drape:CHECK:ITEM`` covers a failing sign-off item, so that a run whose every failure is listed ends ``SIGNOFF OPEN`` instead of ``SIGNOFF FAIL``. Rows with other keys (``cell:``, ``block:``, ``study:``, ``fault:``, ``spec:``, ``review:``, ``bench:``) are the project's own record of the cells, blocks, faults, specification rows and review cases that are not built yet, and of the listed misses of the circuit benches. A listed item is still run and printed.

When a problem lies in ``signoff`` itself, or it cannot serve a cell, the row's reason begins with ``tool:`` and says what was seen, and the smallest bench of the project's own stands in for the check. A row under which nothing fails any more must be removed. CI prints the list at the end of every run, and no release is cut while it holds a row.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. It is listed as a ``[[fault]]`` entry in the configuration. The ``faults`` check applies each patch to a copy of the project, runs the entry's build, which redraws only the cell that the patch touches (``make faultcell CELL=NAME``), and requires the named check to fail where it passes without the patch.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - patch
     - what it changes
     - caught by
     - state
   * - ``lowered_rule.patch``
     - the rule reader returns ``Cnt_c`` (Activ enclosure of a contact) one 5 nm grid step under the PDK's value, and ``drape_pal_inv_vpc`` is redrawn
     - ``drc``
     - built
   * - ``stale_lef.patch``
     - one pin of a committed LEF view is moved by 5 nm
     - ``rebuilt``
     - built
   * - not written yet
     - the LPAL inverter's schematic has A and A_N exchanged throughout, so layout and schematic agree and both disagree with the Verilog model
     - ``logic``, and ``spec:chain_errors`` through its per-stage probes
     - needs the LPAL inverter, listed on the pending list
   * - ``mode_gate_contact.patch``
     - drape leaves out every contact of net MODE_N, the gate of the NMOS mode switch XHN, and ``drape_lpal_inv_vpc`` is redrawn
     - ``lvs``
     - built

The lowered rule must be one that the PDK's deck checks in the sign-off run and that binds in a central cell, so that ``drc`` catches the fault for the right reason. ``Cnt_c`` qualifies, because every diffusion column at the end of an Activ run keeps exactly ``Cnt_c`` between its contacts and the Activ edge, and the deck's main table runs ``Cnt.c``. ``Cnt_f``, which sets the column pitch, would bind as well, but only the deck's maximal table checks it. A design is never weakened to let a fault be caught.
