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

The committed block costs 53 ms a step, about 13 times the plan's 4 ms and about twice the hand core, which has about half its transistor width and none of its replica, bias resistors and capacitors. Wider fingers cut the cost steeply, from 432 ms at 2 um to 53 ms at 10 um, so 10 um, the widest finger of the kit module's range, is the width chosen. The rest of the cost does not come from the devices. The kit's extraction rules for Magic give the p-substrate a sheet resistance of 3 kohm, and signoff extracts every net with no threshold, so the ring, the tap strips and the bulk of every transistor become about 220 nodes of one resistive VSS network, and 1,439 coupling capacitors join the nets, those inside the divider's string included, to one another and to that network. Merging that network into one node cut the step to 10 ms, splitting the couplings to VSS cut it to 16 ms, and the two together to 2.5 ms. Neither change is a layout change, and both are what an extraction of the project's own can do through signoff's ``extracted`` setting.

The project's own extraction
----------------------------

The benches of ``mixer_sg13g2`` run on the block's own reduction of Magic's netlist, which ``doc/mixer_benches.rst`` describes. Its review (``doc/design_review.rst``, X1 to X6) replaced the merge of VSS by an exact reduction of the VSS wiring to the pieces that carry current. The table is one side-by-side run of ``benches/step_cost.py`` on the layout of commit ffa9874, 10 ns at tt, six runs started together, each pinned to a core of its own on cores 0 to 5, while a signoff run of the block used the other cores.

.. list-table::
   :header-rows: 1

   * - netlist
     - resistors
     - pairs of nets joined by a coupling
     - cost of a step
   * - Magic's, as signoff extracts it
     - 1,912
     - 517, in 1,501 capacitors
     - 57.2 ms
   * - the reduction, couplings under 1 fF split to VSS (the one the benches use)
     - 778
     - 39
     - 2.9 and 3.2 ms, two copies
   * - the reduction, with pairs also kept above 2 % of the smaller net's capacitance (review X5)
     - 778
     - 334
     - 5.2 and 5.9 ms, two copies
   * - the reduction with every coupling kept
     - 778
     - 517
     - 6.3 ms

The reduction the benches use holds 200 capacitors, and its VSS wiring is 45 resistors between nine pieces and the port.

The mirrored layout of commit 99640f8 reduces to 744 resistors, with the same nine pieces of VSS and 37 pairs of nets joined by a coupling. Three copies of ``benches/step_cost.py`` on its reduction and three on the reduction of the layout of commit 9fa3e89, before the mirror, were started together, each pinned to a core of its own on cores 2 to 7 of a host otherwise at a load of about 1. A step cost 5.36 to 5.83 ms on the mirrored layout and 5.28 to 5.50 ms on the earlier one. The mirror leaves the cost of a step unchanged within the spread of the run. Both figures lie above the 2.9 to 3.2 ms of the earlier table on the same host, so a figure of one run is only a ratio to the figures beside it.

Time of each bench
------------------

``benches/bench_cost.py`` runs each bench once at each corner with the project's own header, on the reduced block for SG13G2 and on the schematic for SKY130, and prints ngspice's time points and its transient analysis time, which the table gives. The p1db row is its reference step, which costs what any step of the sweep costs. The table is one run on the benches of commit 56e2955, six runs at a time pinned to cores 2 to 7, while the fresh-clone CI run of the same commit used cores 0 and 1. No run rejected a time point.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - time points
     - the plan's steps
     - SG13G2 reduced
     - SG13G2, a step
     - SKY130 schematic
   * - cg
     - tt
     - 5,144
     - 5,100
     - 15.8 s
     - 3.08 ms
     - 0.69 s
   * - cg
     - ss_hot
     - 5,144
     - 5,100
     - 14.9 s
     - 2.89 ms
     - 0.71 s
   * - cg
     - ff_cold
     - 5,144
     - 5,100
     - 16.0 s
     - 3.12 ms
     - 0.75 s
   * - cg
     - ss_cold
     - 5,144
     - 5,100
     - 15.8 s
     - 3.08 ms
     - 0.67 s
   * - cg
     - ff_hot
     - 5,144
     - 5,100
     - 15.1 s
     - 2.93 ms
     - 0.65 s
   * - iip3
     - tt
     - 51,368
     - 9,400
     - 163.5 s
     - 3.18 ms
     - 7.39 s
   * - iip3
     - ss_hot
     - 51,368
     - 9,400
     - 160.3 s
     - 3.12 ms
     - 7.26 s
   * - iip3
     - ff_cold
     - 51,368
     - 9,400
     - 165.1 s
     - 3.21 ms
     - 8.76 s
   * - iip3
     - ss_cold
     - 51,368
     - 9,400
     - 161.7 s
     - 3.15 ms
     - 7.59 s
   * - iip3
     - ff_hot
     - 51,368
     - 9,400
     - 149.4 s
     - 2.91 ms
     - 7.15 s
   * - p1db, one step
     - tt
     - 3,004
     - 3,000
     - 11.3 s
     - 3.77 ms
     - 0.51 s
   * - p1db, one step
     - ss_hot
     - 3,004
     - 3,000
     - 9.5 s
     - 3.16 ms
     - 0.38 s
   * - p1db, one step
     - ff_cold
     - 3,004
     - 3,000
     - 9.3 s
     - 3.10 ms
     - 0.42 s
   * - p1db, one step
     - ss_cold
     - 3,004
     - 3,000
     - 8.6 s
     - 2.87 ms
     - 0.38 s
   * - p1db, one step
     - ff_hot
     - 3,004
     - 3,000
     - 8.1 s
     - 2.68 ms
     - 0.39 s
   * - idd
     - tt
     - 2,576
     - 2,600
     - 7.7 s
     - 2.98 ms
     - 0.35 s
   * - idd
     - ss_hot
     - 2,576
     - 2,600
     - 8.9 s
     - 3.44 ms
     - 0.34 s
   * - idd
     - ff_cold
     - 2,576
     - 2,600
     - 7.7 s
     - 2.98 ms
     - 0.35 s
   * - idd
     - ss_cold
     - 2,576
     - 2,600
     - 8.0 s
     - 3.09 ms
     - 0.33 s
   * - idd
     - ff_hot
     - 2,576
     - 2,600
     - 6.9 s
     - 2.68 ms
     - 0.35 s

iip3 takes five times the plan's steps, because it settles for 1 us (review G2). The p1db sweeps of the CI run took seven or eight steps with the reference on SG13G2 and ten on SKY130, about 21,000 to 30,000 time points a corner. On SG13G2 the four benches cost about 230 to 290 s at each corner, about 1,300 core-seconds for the five, and a step costs 2.7 to 3.8 ms, inside the plan's 4 ms. The fault swap_lo_cg adds no bench run, since signoff refuses its netlist before any simulation (``signoff/pending``).

In a trial on commit f30d235, a patch swapped the LO on one pair as the fault does and also emptied ``own_extraction``, so that signoff simulated its own Magic netlist of the swapped layout. spec:cg then failed at every corner, at -60 to -82 dB. The five cg runs on Magic's netlist took 6 to 16 minutes each, two at a time with the host at a load average near 6, and 32 minutes from the first to the last. After them signoff began the spec rows again on a clean copy, to show that they pass without the fault, and that run was stopped. The fault would need more than half an hour of the 10 minutes that CI has left, so it keeps the reduction and its 'tool:' row, and the patch of the trial was not kept.

Time of CI
----------

Each run below is ``.ci/run`` on a fresh clone with an empty HOME, pinned to two cores with ``taskset -c 0,1`` on the 8-core host, with other work on the other cores.

.. list-table::
   :header-rows: 1

   * - commit
     - whole run
     - gm/ID tables, from their printed times over two workers
     - pytest
     - signoff's benches and faults
   * - d596d57, before the layout of the sized block
     - 447 s
     -
     -
     -
   * - 852e2b0, the sized block drawn and signed off
     - 591 s
     - 15 runs, 130 s of ngspice
     - 198 s
     -
   * - 56e2955, the benches
     - 2,025 s
     - 15 runs, 144 s of ngspice
     - 606 s
     - 687 s for the spec rows of ``mixer_sg13g2``, 294 s for its faults, 42 s for the spec rows of ``mixer_sky130``
   * - bfedb40, the mirrored layout, two more sizes and the crossings
     - 3,950 s
     -
     - 919 s
     - 1,067 s for the spec rows of ``mixer_sg13g2``, 542 s for its faults, 72 s for the spec rows of ``mixer_sky130``
   * - 9fa3e89 again, beside the next run on cores 2 and 3
     - 3,231 s
     -
     -
     - 1,212 s for the spec rows of ``mixer_sg13g2``, 451 s for its faults
   * - 4032b9c, the faster table lookup
     - 3,021 s
     -
     - 851 s
     - 1,040 s for the spec rows of ``mixer_sg13g2``, 267 s for its faults, 60 s for the spec rows of ``mixer_sky130``
   * - 0f34931, the LEF, the Verilog-A model and the datasheet
     - 2,746 s
     -
     - 755 s
     - 871 s for the spec rows of ``mixer_sg13g2``, 256 s for its faults, 57 s for the spec rows of ``mixer_sky130``

At 852e2b0 the tables take ten SG13G2 runs, the core's and the replica's at each corner, where they took five, and the CI run also draws and checks the two edge layouts and extracts the block once more for the operating-point test. No bench runs yet, so the run is well inside the 60 minutes.

At 56e2955 the whole run takes 34 minutes. signoff runs the four benches of ``mixer_sg13g2`` at five corners on the reduced block in 11.5 minutes and its faults in 5 minutes. The faults draw the block twice more, size both kits again for drop_two_over_pi and run the CG prediction test on a clean copy and on the fault. pytest grew by about 7 minutes with the schematic runs of ``tests/test_bench_runs.py``, whose settle and tolerance runs take 1 to 3.2 us each, and with the operating points of the reduced block at five corners. The plan keeps 45 minutes on two cores for the benches, and the benches and their tests take about 23 of them.

The host ran slower on the day of the mirrored layout. 9fa3e89, whose run had taken 1,923 s before, took 3,231 s on cores 2 and 3 beside the run of 4032b9c on cores 0 and 1, and the benches of the same step cost took about 1.6 times as long as at 56e2955. The run of bfedb40 took 66 minutes, over the budget. Most of the growth was the sizer, which ran six times: both kits, the two other sizes before pytest, and both kits again for drop_two_over_pi, which alone took 8.5 minutes. The table lookup of 4032b9c gives the same bits in about two thirds of the time, and the operating point of Magic's netlist at tt, about 50 s, now serves three tests. The run of 4032b9c took 50 minutes on two cores, within the 60, beside the 54 minutes that the earlier commit took on the two cores next to it.

The hand-over views of 0f34931 add little. ``layout/lef.py`` writes the LEF in under a second, and signoff's lef and rebuilt checks take under a second each. ``make test-model``, which runs after signoff, built and compiled the model and ran its benches and the reduced block's cg run at tt in 32 s on the 8-core host before the CI run. ``tests/test_model.py`` adds 7 to 15 s to pytest, and ``tests/test_lef.py``, ``tests/test_datasheet.py`` and ``tests/test_pex_compare.py`` about 4 s together, with no simulation. The klayout-pex runs and the cg runs of ``benches/pex_compare.py`` stay outside CI. The datasheet and its gain sweep are generated outside CI. The run of 0f34931 took 46 minutes on two cores, within the 60, while a klayout-pex extraction and its simulations used other cores of the host.

The stretch benches
-------------------

The nf bench runs in CI at every corner of both kits. On the reduced SG13G2 block of commit 2dd766f each corner took 44,017 to 48,034 time points for its 1.02 us record, near the plan's 44,000, because the noise is played from files of samples and sets no breakpoints (``doc/mixer_noise.rst``). In one signoff run on the 8-core host, with the five corners and the other benches sharing it at a load average near 8, a corner took 466 to 728 s from its operating point to its last time point. A record of 220 ns at tt, run alone three ways on the reduced block of the layout of commit 61ce786 beside other work, took 88 s with every element's current on each of its devices, 64 s with one device an element and 59 s with no noise sources, so the noise sources make a step about 1.5 times as dear as the iip3 bench's. On the SKY130 schematic a corner takes about 15 s. ``tests/test_nf.py`` runs the static case on the SG13G2 schematic and its reduced block and the two planted faults, 20 us records at 1 ns, in about 100 s on two cores.

iip2 runs outside CI, by ``make iip2`` from ``signoff/stretch/mixer_sg13g2_iip2.toml``, and adds nothing to CI. Its ten samples at tt take 51,368 time points each. On the reduced block of commit 2dd766f they took 26 minutes with three samples at a time on cores of their own beside a CI run, 66 minutes of processor time, and on the layout of commit 61ce786 17 minutes. In CI the ten samples would take about half the 5,400 core-seconds that the plan keeps for the benches.

A fresh-clone CI run of commit 2dd766f on cores 0 and 1, beside other simulation runs on the other cores, spent 1,335 s in pytest, against 766 s for the last commit before the stretch benches. Its slowest parts were the settle and tolerance runs of ``tests/test_bench_runs.py``, 505 s in one fixture, which then also ran iip3 after 3 us at ss_cold, and the static case of ``tests/test_nf.py``, 104 s. That run was stopped after pytest, so that the run of the next commit could start. The settle run at ss_cold was taken out of CI again, and its one run is recorded in ``doc/mixer_sizer.rst``.
