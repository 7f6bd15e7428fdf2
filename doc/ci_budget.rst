CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and the plan keeps 45 of them for the benches. The plan holds the budget in simulated steps, at a maximum step of 1/20 of the LO period, and asks the layout to bring a step of the extracted block to 4 ms or less with ngspice's default solver. This page records what a step costs on the extracted block, why, and what each part of CI takes.

Cost of a step
--------------

``benches/step_cost.py NETLIST`` renders ``benches/core_tran.sp.j2`` for a netlist and runs it in a fresh folder with one ngspice thread. The deck drives the block at tt with the LO at 5 dBm and one RF tone at -30 dBm at an 11.7 ps maximum step, with IBIAS from a current source where the block has the pin and the inputs about 0 V where capacitors couple them. The script divides ngspice's transient analysis time by its accepted time points. Each run below simulated 10 ns, 864 accepted steps, and the runs of one table were started together, each pinned to a core of its own with ``taskset`` on an 8-core host. Every netlist is signoff's extraction with resistance and capacitance (``signoff extract``).

.. list-table::
   :header-rows: 1

   * - netlist
     - transistors
     - resistors and capacitors of the kit
     - wiring resistors
     - wiring capacitors
     - cost of a step
   * - the sized block at 10 um fingers, as committed
     - 148
     - 55 rppd, 14 cap_cmim
     - 1,914
     - 1,439
     - 53.1 ms
   * - the same block redrawn with 6 um fingers
     - 228
     - 55, 14
     - 2,525
     - 1,435
     - 98.6 ms
   * - the same block redrawn with 4 um fingers
     - 316
     - 55, 14
     - 3,050
     - 1,489
     - 106.9 ms
   * - the same block redrawn with 2 um fingers
     - 596
     - 55, 14
     - 5,041
     - 1,488
     - 432 ms
   * - the hand-sized core with 2 um fingers, as the layout script of commit aea8355 drew it
     - 328
     - 4 rppd
     - 1,771
     - 277
     - 27.5 ms
   * - the committed block's netlist with every substrate and VSS node merged into one
     - 148
     - 55, 14
     - 733
     - 1,439
     - 10.0 ms
   * - the committed block's netlist with every coupling capacitor split into two to VSS
     - 148
     - 55, 14
     - 1,914
     - 1,439 split
     - 15.7 ms
   * - the committed block's netlist with both
     - 148
     - 55, 14
     - 733
     - 1,439 split
     - 2.5 ms

The block of the first row is the one that ``make gds`` draws from the sized json of commit 852e2b0. The redrawn blocks keep its widths, replica and passives and change only the finger width of M1 to M6, and the last three rows edit its extracted netlist by script. The table is one run. A second run of three copies of the committed block beside three of the hand core, on the same netlists, took 54.3 to 56.1 ms and 31.0 to 33.7 ms a step, while a fresh-clone CI run occupied two other cores.

The committed block costs 53 ms a step, about 13 times the plan's 4 ms and about twice the hand core, which has about half its transistor width and none of its replica, bias resistors and capacitors. Wider fingers cut the cost steeply, from 432 ms at 2 um to 53 ms at 10 um, so 10 um, the widest finger of the kit module's range, is the width chosen. The rest of the cost does not come from the devices. The kit's extraction rules for Magic give the p-substrate a sheet resistance of 3 kohm, and signoff extracts every net with no threshold, so the ring, the tap strips and the bulk of every transistor become about 220 nodes of one resistive VSS network, and 1,439 coupling capacitors join the nets, those inside the divider's string included, to one another and to that network. Merging that network into one node cut the step to 10 ms, splitting the couplings to VSS cut it to 16 ms, and the two together to 2.5 ms. Neither change is a layout change. Both are what an extraction of the project's own could do, through signoff's ``extracted`` setting, if it keeps the schematic's connections and at least half of Magic's capacitance; it is not built in this release.

What it means for the benches
-----------------------------

The 45 minutes on 2 cores hold 5,400 core-seconds. At 53 ms a step that is about 100,000 steps, against the plan's 545,000 to 650,000 steps on the extracted netlist, so the spec rows cannot yet run on signoff's extraction as the plan budgets them. At 2.5 ms a step the same steps would take 1,400 to 1,600 core-seconds. The benches that come next must choose between the project's own extraction and fewer steps.

Time of CI
----------

Each run below is ``.ci/run`` on a fresh clone with an empty HOME, pinned to two cores with ``taskset -c 0,1`` on the 8-core host, with other work on the other cores.

.. list-table::
   :header-rows: 1

   * - commit
     - whole run
     - gm/ID tables, from their printed times over two workers
     - pytest
   * - d596d57, before the layout of the sized block
     - 447 s
     -
     -
   * - 852e2b0, the sized block drawn and signed off
     - 591 s
     - 15 runs, 130 s of ngspice
     - 198 s

At 852e2b0 the tables take ten SG13G2 runs, the core's and the replica's at each corner, where they took five, and the CI run also draws and checks the two edge layouts and extracts the block once more for the operating-point test. No bench runs yet, so the run is well inside the 60 minutes.
