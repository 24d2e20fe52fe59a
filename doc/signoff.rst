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

The ``abutment`` check lays every pair of row cells side by side in every flip, with the cells above and below meeting themselves and a sample of the others, and runs the PDK's DRC on the array. A normal run lays at most 500 side-by-side junctions, and the 16 row cells have 528, so a normal run, CI's included, leaves 28 of them out and says so in a note. The pending row ``release:abutment`` records this. The whole set is judged only by the release run:

.. code-block:: sh

   signoff run signoff/drape.toml --release -v

The release run refuses ``--only``, runs every check, lays up to 5,000 junctions and ends in ``SIGNOFF FAIL`` while the pending list holds a row. At commit 82318c0 on 2026-12-24 it printed ``PASS abutment 1 of 1 items passed`` with "no violation on 528 side-by-side junctions in 27 rows", and passed ``lock``, ``original``, ``lef``, ``rebuilt``, ``pex``, ``lvs``, ``drc``, ``routed`` and ``faults`` (3 of 3). It failed ``logic``, ``liberty``, ``arcs`` and ``spec`` on their open rows, and ended ``SIGNOFF FAIL`` after 1 min 40 s. Every cell's side keeps a full rule space from its inner shapes, which is why every junction passes.

The ``routed`` check judges the ``allcells`` block that ``make`` places and routes with OpenROAD (see :ref:`blocks`). It requires every row cell, as now drawn, in the block, and it runs the PDK's DRC and LVS on the block GDS.

Committed views
---------------

drape writes its LEF views into ``build/lef/``. The copies in ``lef/`` are committed, and they change only when you run ``make views``. The ``rebuilt`` check compares every ``lef/*.lef`` with the file of the same name in ``build/lef/``, so a change to drape, the template or a schematic fails CI until its views are refreshed and committed.

Pending list
------------

``signoff/pending`` lists every item that is not met yet, with its reason, one row each. A row keyed ``drape:CHECK`` or ``drape:CHECK:ITEM`` covers a failing sign-off item, so that a run whose every failure is listed ends ``SIGNOFF OPEN`` instead of ``SIGNOFF FAIL``. Rows with other keys (``cell:``, ``block:``, ``study:``, ``fault:``, ``spec:``, ``review:``, ``bench:``, ``release:``, ``char:``) are the project's own record of the cells, blocks, faults, specification rows and review cases that are not built yet, and of the listed misses of the circuit benches. A listed item is still run and printed.

When a problem lies in ``signoff`` itself, or it cannot serve a cell, the row's reason begins with ``tool:`` and says what was seen, and the smallest bench of the project's own stands in for the check. A row under which nothing fails any more must be removed. CI prints the list at the end of every run, and no release is cut while it holds a row.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. It is listed as a ``[[fault]]`` entry in the configuration. The ``faults`` check applies each patch to a copy of the project, runs the entry's build, which redraws only the cell that the patch touches (``make faultcell CELL=NAME``), and requires the named check to fail where it passes without the patch. An entry that names a command of the project's own instead requires that command to pass on a clean copy and to fail on the patched one with the stated message.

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
   * - ``swapped_rails.patch``
     - the LPAL inverter's schematic has A and A_N exchanged on every device, so layout and schematic agree and both disagree with the Verilog model, and ``drape_lpal_inv_vpc`` is redrawn
     - ``logic``, and later ``spec:chain_errors`` through its per-stage probes
     - built for ``logic``. The chain bench's catch waits for ``chain8`` (pending row ``fault:swapped_rails:spec_chain_errors``)
   * - ``mode_gate_contact.patch``
     - drape leaves out every contact of net MODE_N, the gate of the NMOS mode switch XHN, and ``drape_lpal_inv_vpc`` is redrawn
     - ``lvs``
     - built
   * - ``stateless_domino_model.patch``
     - the domino buffer's model, in ``cells/`` and in the committed ``verilog/``, becomes Y = CLK & A, which lets Y fall with A while CLK is high
     - ``python3 bench/domino_model.py``, which must print "Y differs from the model"
     - built

The lowered rule must be one that the PDK's deck checks in the sign-off run and that binds in a central cell, so that ``drc`` catches the fault for the right reason. ``Cnt_c`` qualifies, because every diffusion column at the end of an Activ run keeps exactly ``Cnt_c`` between its contacts and the Activ edge, and the deck's main table runs ``Cnt.c``. ``Cnt_f``, which sets the column pitch, would bind as well, but only the deck's maximal table checks it. A design is never weakened to let a fault be caught.

CI time
-------

``.ci/run`` prints the time of each of its stages, and ``make check`` prints the wall time of each of its steps as ``step NAME: N s``. The specification gives CI 60 minutes, and the architecture's budgets plan the first release for a machine of two cores. drape is compiled through ``ccache`` with each tree's root as its base (``CCACHE_BASEDIR``), so that the copies that ``signoff run`` makes for its faults find the objects of the main build and compile only what their patches change. A fault build makes drape alone and redraws its one cell.

The table gives a run of ``.ci/run`` on a clean clone of commit 7eeca37 with ``CI=true`` and an empty ``HOME``, pinned to two cores with ``taskset -c 0,1``, on 2026-12-24. The other six cores ran characterisation runs and ``signoff`` checks of work not yet committed for much of that time. The steps of one bench run their ngspice runs side by side, one thread each, so a step's time is its wall time on both cores.

.. list-table:: ``.ci/run`` on two cores at commit 7eeca37
   :header-rows: 1
   :widths: 30 12 58

   * - stage or step
     - time (s)
     - what it runs
   * - packages
     - 2
     - ``apt-get install`` of the packages that are missing
   * - build
     - 394
     - drape, every cell of the library (162.2 units), the ``allcells`` and ``dense`` blocks, and the pictures
   * - ``build-tests``
     - 30.9
     - the Catch2 cases, compiled through ``ccache``
   * - ``ctest``
     - 220.2
     - the Catch2 cases, two at a time
   * - ``unittest``
     - 4.9
     - the Python unit tests
   * - ``review``
     - 2.1
     - the two review benches
   * - ``chains-extracted``
     - 60.2
     - the PAL and LPAL chains on the extracted cells, six runs of 15 to 23 s, two at a time
   * - ``gates-extracted``
     - 389.8
     - the gate bench on the extracted AND2 and XOR2, 48 runs
   * - ``sizing-ci``
     - 93.6
     - the chain bench on the schematics, five cases and two listed misses
   * - ``gates``
     - 90.0
     - the gate bench on the schematics, ten cases and the listed miss
   * - ``budget``
     - 0.1
     - the library's drawing units against the budget of 250
   * - ``signoff``
     - 121.2
     - ``signoff run signoff/drape.toml``, the domino and tie benches and the three faults included
   * - ``signoff-dense``
     - 15.1
     - ``signoff run signoff/dense.toml --only routed``
   * - check, in all
     - 1032
     - every step above and the extraction of the cells
   * - ``.ci/run``, in all
     - 1428
     - 23 min 48 s

With characterisation, Liberty and Verilog, the same two-core run at commit 7b4754f took 35 min 19 s: packages 4 s, build 683 s (of which the ``char`` step 137.8 s), check 1432 s, with ``ctest`` 278.9 s, ``gates-extracted`` 482.3 s and ``signoff`` 302.8 s, which now simulates every cell's logic and arcs and a fourth fault. On all eight cores, the run of commit a7d3f82 took 260 s to build (``char`` 50.3 s) and 690 s to check, and that of commit a1603d4, before characterisation, 205 s and 467 s. At 779dc13, with the XOR2 and before the domino, buffer and tie cells, the two-core run took 29 min 40 s (build 463 s, check 1314 s), with the gate bench on the extracted cells at 526 s.

At 4ecfeaf, before these changes and without the XOR2, the same run took 40 minutes (build 296 s, check 2101 s). The faults then took 280 s, because each fault copy compiled drape afresh, and the gate bench on the extracted AND2 alone took about 8.5 minutes with 12 clock periods a run. With the XOR2 and before these changes, at 1e79166, the build took 500 s and the check failed after 290 s in two unit tests of the block flow, which commit b0de976 mended.
