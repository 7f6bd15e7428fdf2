Mixer sizer
===========

``ebes size mixer --kit KIT`` sizes the tail-less double-balanced Gilbert cell of the WCDMA direct-conversion front end in 0.13 um CMOS (section III) on SG13G2 or SKY130. It reads the kit's table of ``designs/mixer.toml``, the corners and rows of the locked ``signoff/mixer_KIT.limits.toml`` and the gm/ID tables of every corner, and writes ``build/sized/mixer_KIT.json``. The json holds every device with its nets, the predicted figures of every corner, the worst predicted margin against each row of the specification and every target or limit that a prediction misses. The command prints each miss. It exits non-zero after it has written the json when a prediction misses a binding limit, and a stretch limit or a target is reported only. ``make check`` sizes both kits from source and builds their views.

On SG13G2 signoff still judges the hand-sized core of ``doc/mixer_core.rst``. The sizer's SG13G2 design is built and tested beside it, with its views under ``build/views/sized``, and its layout comes in the next release. The SKY130 design's schematic, symbol and netlist are committed in ``xschem/`` and ``netlist/`` by ``make views`` and held by signoff's rebuilt check of ``mixer_sky130``.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - role
     - drain, gate, source or ends
   * - M1, M2
     - input pair, each degenerated to VSS by its own resistor
     - XP, GP, SP and XN, GN, SN
   * - M3 to M6
     - LO switch quad
     - IFN, LP, XP and IFP, LN, XP and IFP, LP, XN and IFN, LN, XN
   * - RS1, RS2
     - degeneration, one string or several in parallel (RS1A, RS1B and so on)
     - SP to VSS and SN to VSS
   * - RL1, RL2
     - loads
     - VDD to IFP and VDD to IFN
   * - MR1
     - replica of M1, with 1/ratio of its fingers
     - XR, RFBIAS, SR
   * - MR3
     - replica of a switch, diode-connected
     - IBIAS, IBIAS, XR
   * - RSR
     - replica degeneration, ratio times RS1
     - SR to VSS
   * - RD1, RD2
     - divider of equal units, upper and lower
     - IBIAS to RFBIAS and RFBIAS to XR
   * - RG1 to RG4
     - gate bias resistors
     - RFBIAS to GP and GN, IBIAS to LP and LN
   * - CC1 to CC4
     - MIM coupling capacitors, top plate on the gate
     - GP, GN, LP, LN to RFP, RFN, LOP, LON
   * - MD1 to MD6, MDR1, MDR3
     - dummy fingers of M1 to M6, MR1 and MR3
     - gate on VSS, drain and source on the source net of their device

Every transistor is the kit's low-voltage NMOS at the kit's finger width. Resistors are rppd on SG13G2 and res_high_po on SKY130, at one of its five drawn widths. Capacitors are cap_cmim and sky130_fd_pr__cap_mim_m3_1.

IBIAS flows into the block at the pin IBIAS, which is also the LO bias. The divider's current, about a tenth of IBIAS at tt, leaves the pin through RD1 and RD2 and joins MR3's current at XR, so all of IBIAS flows through MR1 and RSR. M1 has ratio times the fingers of MR1 and RS1 is 1/ratio of RSR, so M1 carries ratio times IBIAS. The divider puts the RF bias at V(XR) plus beta times VGS of MR3, where beta is the share of lower units. M1's VDS less VDSAT is then VGS1 less beta times VGS3 less VDSAT1, which follows the threshold over the corners. MR3 is diode-connected and so always saturated, and it holds XR, and so M1's drain, one switch VGS below the LO bias, as the switches hold XP and XN. The resistors of the divider are units of one size, so beta holds at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RFP, RFN
     - in
     - RF input, AC coupled through CC1 and CC2
   * - LOP, LON
     - in
     - LO input, AC coupled through CC3 and CC4
   * - IFP, IFN
     - out
     - baseband output, DC level set by RL1 and RL2
   * - IBIAS
     - in
     - reference current of 50 uA into the block, at the LO bias
   * - VDD, VSS
     - supply
     - 1.2 V on SG13G2, 1.8 V on SKY130

Specification file
------------------

Each kit has a table in ``designs/mixer.toml`` and a table of targets under it. The sizer refuses a missing, unknown or non-numeric field, and a target looser than the limit of the row that predicts the same figure.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - supply_v
     - nominal supply; the corners' supplies come from the limits file
   * - lo_frequency_mhz, lo_power_dbm
     - LO frequency and power into 50 ohm
   * - rf_band_mhz
     - lowest and highest RF frequency
   * - if_load_pf
     - load of each IF pin, the input capacitance of the filter
   * - ibias_ua
     - IBIAS
   * - coupling_loss_db
     - allowed loss of the coupling capacitors against the gate capacitance
   * - differential_time_constant_ns
     - largest differential time constant of the gate bias
   * - source_ohm
     - differential source resistance of the noise figure
   * - targets.cg_db, iip3_dbm, p1db_dbm
     - least CG, IIP3 and P1dB at the worst corner
   * - targets.idd_ma
     - largest supply current, IBIAS included
   * - targets.saturation_margin_mv
     - least VDS less VDSAT of every transistor of the stack with the LO at its bias
   * - targets.ibias_compliance_mv
     - least room between VDD and the IBIAS pin for whatever feeds it

Both kits take the same values: a 2140 MHz LO at 5 dBm, RF from 2110 to 2170 MHz, 0.5 pF, 50 uA, 0.2 dB, 5 ns and 100 ohm, and targets of 6 dB, +5 dBm, -3 dBm, 6 mA, 50 mV and 200 mV.

Procedure
---------

The sizer follows the plan's steps in this order.

1. **Current.** The replica ratio is the largest even number whose planned current, IBIAS times one plus twice the ratio, stays within 90 % of the current target. The replica holds the current over the corners, so the rest of the target covers what it does not hold.
2. **Input pair and replica.** Every combination of M1's length (the three shortest table lengths), MR1's and MR3's finger counts (1 to 5, which set the current density of M1 and of the switches, since each replica finger carries IBIAS over its count) and the degeneration drop I1 times Rs (20 to 200 mV) is solved on its replica at every corner, over a sweep of MR1's drain voltage. The divider share is the largest that keeps MR1 65 mV above VDSAT at every corner, on a grid of 1/40.
3. **Loads.** For each combination the load that gives the CG target at ss_hot is set against the largest load that keeps the switches 50 mV above VDSAT at every corner. A quick switching efficiency at ss_hot, from the switch pair's steering over the LO period, enters the gain.
4. **Shortlist.** Combinations that reach the gain come first, the one with the least gate capacitance first. The linearity of each input pair is solved until three of them also beat the IIP3 target by 0.5 dB.
5. **Finalists.** Each of the three is drawn (resistors, capacitors and gate resistors below) and solved in full at every corner. If M1 itself falls short of 50 mV, the divider gives way by one unit at a time. The loads are then scanned over a factor of 2 either side at six points, and the sizer interpolates the load at which the least CG margin equals the least margin of P1dB and IIP3 against the targets. Where that balance misses the targets, it balances the same margins against the binding limits instead. Only loads that keep every transistor saturated take part. The loads are sized at ss_hot, the corner of least resistance and least gm.
6. **Choice.** The finalist that misses no binding limit, then misses the targets of CG, P1dB and IIP3 by the least, then keeps every margin, then misses the compliance target by the least, and then has the least gate capacitance, is written.

The passives are drawn as follows.

- **Resistors.** RS1, RS2 and RL1, RL2 take the widest width that reaches the value, RSR, the divider, and the gate resistors the narrowest. A value below the shortest segment of every width takes equal strings in parallel. Lengths are rounded up to 10 nm. The values at each corner come from ``ebes.passives``, which runs the kit's models at that corner.
- **Coupling capacitors.** CC is sized for the allowed loss against the largest gate capacitance over the corners, at the corner of least capacitance, as equal square units of the kit's largest allowed plate.
- **Gate resistors.** RG is sized for 80 % of the differential time constant at the corner of most resistance.

Predictions
-----------

The figures of a corner come from that corner's table and passive values, with the IBIAS of the specification file.

- **Bias.** The replica is solved for XR and the LO and RF bias, and the half stack for M1's current, its drain and the IF level with the LO held at its bias. These are the ``held_lo`` values and the margins of the operating point.
- **LO running.** The half stack is solved at 64 phases of the LO, with the gates of the switch pair at the LO bias plus and minus half the LO amplitude that reaches them through CC, and the IF pins at the level that the LO-averaged current gives through RL. ``idd_ma`` and ``if_cm_v`` are those averages.
- **CG.** At each LO phase, the switch pair steers (gA - gB) / (gA + gB + go1 + jwCx) of M1's signal current, where g is the conductance a switch's source shows (gm + gmb + gds), go1 is M1's degenerated output conductance and Cx the capacitance of M1's drain. The switching efficiency is the fundamental of the steering times M1's degenerated transconductance, over 4/pi times Gm,eff at the crossing. CG = 2/pi Gm,eff RL times that efficiency, times the RF coupling loss.
- **P1dB.** The IF moves slowly against the LO, so the pins are solved as unknowns at six phases of the IF, each over twelve phases of the LO, with both halves of the cell and the RF at the gates. The pins' DC level and swing come from the LO-averaged current through RL, iterated until they settle. The sweep follows the p1db bench: a reference at -30 dBm, then steps of 1 dB from 6 dB below a first guess, and P1dB interpolated between the steps that straddle 1 dB. The compression of the degenerated pair alone, from a single tone on its table transfer, caps it.
- **IIP3.** The lesser of the pair's own intercept, from a two-tone of -25 dBm each on its table transfer, and P1dB plus 9.6 dB, the intercept of a cubic compression. The table transfer is smooth along VGS through a quintic spline, because the grid's linear interpolation bends the current at every 25 mV step.
- **Noise.** The source, each input device referred to its gate as 4kT gamma/gm and each Rs are white at the input and are translated from both sidebands of every odd LO harmonic with the weight 1/n^2. The loads add 4kT RL each. The DSB noise figure is the total against the source's noise in both sidebands of the fundamental. gamma is 1.0, a field of the kit module that is not read from the models. The plan writes the input pair's noise as 4kT gamma/Gm,eff, but the drain noise of a degenerated device refers to its gate through gm.
- **Time constants.** The differential time constant of each gate pair is RG (CC + Cgg). The common mode of the gates returns through RG into the replica, so the sizer reports the slowest mode of the small-signal network of the replica and both gate pairs, with its quality factor, and the time constant of each bias node alone.

Results
-------

The tables below are generated by ``python -m ebes.mixer.report`` from the sized json files that ``make sized`` writes, and name the commit they were sized at.

.. include:: mixer_sizer_figures.rst

Second simulations
------------------

``tests/test_mixer_figures.py`` and ``tests/test_mixer_bias.py`` simulate the schematics of the designs above in ngspice, with the bench conventions of the plan, and hold each kind of predicted figure to that simulation. The table gives the run of ``tests/test_mixer_figures.py`` on the designs of commit 015f5d7.

.. list-table::
   :header-rows: 1

   * - figure
     - kit and corner
     - simulated
     - predicted
     - tolerance
   * - CG
     - SG13G2, tt
     - 5.21 dB
     - 5.73 dB
     - 1.5 dB
   * - CG
     - SKY130, tt
     - 6.93 dB
     - 8.11 dB
     - 1.5 dB
   * - P1dB
     - SKY130, ff_hot
     - -3.45 dBm
     - -3.75 dBm
     - 1.5 dB
   * - IIP3
     - SKY130, ff_hot
     - +6.61 dBm
     - +5.89 dBm
     - 2 dB
   * - slowest common-mode mode
     - SG13G2, tt
     - 721 ns, Q 1.10
     - 736 ns, Q 1.12
     - 30 %
   * - slowest common-mode mode
     - SKY130, tt
     - 291 ns, Q 1.01
     - 300 ns, Q 1.03
     - 30 %

In the run of ``tests/test_mixer_bias.py`` on the same designs, M1's current lies within 5 % of the replica ratio times IBIAS, every transistor of the stack keeps 50 mV, and the current and IF common mode with the LO held and running lie within 5 % of the sizer's, at every corner that the test runs.

A probe of CG at the other corners, run once by a helper on the same designs and not kept, found the prediction 0.3 to 0.9 dB above the schematic on SG13G2, 1.0 to 1.3 dB above it on SKY130 at four corners, and 2.0 dB above it at SKY130 ff_hot, outside the plan's 1.5 dB. The CG prediction test at every corner comes with the cg bench.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - what it holds
   * - ``tests/test_mixer_equations.py``
     - each equation against a hand calculation at one point: CG with its 2/pi, the odd-harmonic sum, Gm,eff, the IIP3 of the degenerated pair at a small and a large gm Rs, the compression point, the coupling capacitor, the time constants and the noise expression
   * - ``tests/test_mixer_bias.py``
     - the replica against M1 at every corner of both kits on the schematic (R6): current, margins, and the current and IF common mode with the LO held and running
   * - ``tests/test_mixer_figures.py``
     - CG at tt on both kits, P1dB and IIP3 at the corner of least predicted P1dB, the slowest common-mode mode and the IBIAS compliance, against transients and operating points of the schematic
   * - ``tests/test_mixer_size.py``
     - bad input, the worst predicted CG at ss_hot (R8), the reported misses and margins, the differential time constant, and that signoff on SG13G2 still reads the hand core
   * - ``tests/test_passives.py``
     - the passive values at each corner against the kits' models

Limits of this release
----------------------

- The SG13G2 design misses its CG target at every corner but ss_cold, and its IBIAS compliance target at ss_hot and ss_cold. The supply of 1.08 V at the low corners leaves too little room for a CG of 6 dB together with a P1dB of -3 dBm, so the sizer balances the two against the binding limits instead. The SKY130 design misses its CG target at ss_hot and its P1dB target at ff_hot. The predicted margins are in the tables above.
- The coupling capacitors are large: each is three units of up to 75 um on SG13G2, since they are 43 times a gate capacitance of several hundred femtofarads. The layout of the next release has to place them.
- The IBIAS pin sits at the LO bias. Moving it off that node takes a second replica branch or an internal mirror, which this release does not build.
- Under mismatch, the replica ratio spreads by about 6 % (one sigma), because MR1 has two fingers. The mismatch rows come with the iip2 bench.
- The predictions are for the schematic. The CG prediction test at every corner of both kits comes with the cg bench.
