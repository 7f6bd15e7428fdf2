CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and the plan keeps 45 of them for the benches. The plan holds the budget in simulated steps. At a maximum step of 1/40 of the LO period, one microsecond of simulated time is 85,600 steps, and five mixer corners, ten mismatch samples and the fault runs come to about 5.5 million steps. This page records what a step costs on each netlist of the mixer core and what each part of ``make check`` takes.

Cost of a step
--------------

``benches/step_cost.py NETLIST`` renders ``benches/core_tran.sp.j2`` for a netlist and runs it in a fresh folder with one ngspice thread. The deck drives the core at tt with the LO at 5 dBm and one RF tone at -30 dBm for 1.2 us at an 11.7 ps maximum step, and the script divides ngspice's transient analysis time by its accepted time points. The three netlists were run at once on the hand-sized core of commit d792163, each pinned to a core of its own with ``taskset`` on an 8-core host with other work running.

.. list-table::
   :header-rows: 1

   * - netlist
     - devices
     - wiring resistors
     - accepted steps
     - transient time
     - cost of a step
   * - schematic, ``netlist/mixer_sg13g2.spice``
     - 16
     - none
     - 102,728
     - 37 s
     - 0.36 ms
   * - extracted, capacitance only
     - 332
     - none
     - 102,728
     - 675 s
     - 6.6 ms
   * - extracted, resistance and capacitance
     - 332
     - 1,767
     - 102,728
     - 3,363 s
     - 33 ms

Earlier runs of schematic netlists of the same core on the same host took between 0.15 and 0.33 ms a step, so the schematic's figure varies by a factor of about two with the load. The extracted netlists hold every finger as a device of its own, which is why the one with capacitance only costs about twenty times the schematic, and the wiring resistors add another factor of five. A 100 ns run of the same deck on the netlist with resistance took 34 ms a step with ngspice's default solver and 9.6 ms a step with ``option klu``. The kit's own ngspice set-up leaves KLU off because it does not yet solve every case correctly, and its results on this core have not been compared with the default solver.

What it means for the benches
-----------------------------

The 45 minutes on 2 cores hold 5,400 core-seconds. At 6.6 ms a step that is about 820,000 steps, and at 33 ms a step about 165,000 steps, against the plan's 5.5 million. The spec rows therefore cannot run on signoff's extracted netlist as the plan budgets them. The benches that land next must be sized from these figures. The ways open to them are short forms with fewer steps, a block drawn with fewer and wider fingers, KLU once it is shown to agree with the default solver on this core, and signoff's ``extracted`` setting with the project's own extraction, which must match the schematic and keep at least half of Magic's capacitance. Until then the spec rows stand in ``signoff/pending``.

Time of each part of make check
-------------------------------

These times come from the parts of ``make check`` run one after another on a fresh clone of commit 2b41140 with an empty HOME, pinned to two cores with ``taskset -c 0,1`` on an 8-core host whose load average was 0.9 before the run. The whole run is a separate run of ``.ci/run`` on another fresh clone of the same commit, pinned the same way, right after it. Signoff runs no bench yet, so its time is mostly the kit's DRC.

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - virtual environment and packages
     - 24 s
   * - gm/ID tables of both kits, ten runs on two workers
     - 33 s
   * - layout of the core
     - 0.3 s
   * - views
     - 0.2 s
   * - pytest
     - 83 s
   * - guard ring rule
     - 2.1 s
   * - signoff on the four configurations
     - 15 s
   * - whole run of ``.ci/run``
     - 154 s

The plan allows five minutes on two cores for the packages and the tables together, and they took 57 s. ``doc/tables.rst`` gives the time of each table. The sixteen ngspice reference runs of ``tests/test_tables.py`` took 18 s of pytest's time in a run of that file alone, pinned the same way, on the test code of the same commit.
