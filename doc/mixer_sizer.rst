Mixer sizer
===========

``ebes size mixer --kit KIT`` sizes the tail-less double-balanced Gilbert cell of the WCDMA direct-conversion front end in 0.13 um CMOS (section III) on SG13G2 or SKY130. It reads the kit's table of ``designs/mixer.toml``, the corners and rows of the locked ``signoff/mixer_KIT.limits.toml`` and the gm/ID tables of every corner, and writes ``build/sized/mixer_KIT.json``. The json holds every device with its nets, the predicted figures of every corner, the worst predicted margin against each row of the specification and every target or limit that a prediction misses. The command prints each miss. It exits non-zero after it has written the json when a prediction misses a binding limit, and a stretch limit or a target is reported only. ``make check`` sizes both kits from source and builds their views.

On SG13G2 the sized design is the block that signoff judges. ``doc/mixer_layout.rst`` describes its layout. The schematic, symbol and netlist of both kits' designs are committed in ``xschem/`` and ``netlist/`` by ``make views`` and held by signoff's rebuilt checks.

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
     - degeneration, an even number of strings in parallel (RS1A, RS1B and so on), half under each layout unit of the transistor
     - SP to VSS and SN to VSS
   * - RL1, RL2
     - loads
     - VDD to IFP and VDD to IFN
   * - MR1
     - replica of M1, in fingers of the replica's width
     - XR, RFBIAS, SR
   * - MR3
     - replica of a switch, diode-connected
     - IBIAS, IBIAS, XR
   * - RSR
     - replica degeneration, dropping at IBIAS what RS1 drops at M1's current at tt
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

Every transistor is the kit's low-voltage NMOS. The core devices and their dummies take the kit's finger width, ``finger_w_um``, and MR1, MR3 and their dummies the kit's ``replica_finger_w_um``, 2 um on SG13G2 beside a core of 10 um fingers and 1 um on SKY130 as the core. Resistors are rppd on SG13G2 and res_high_po on SKY130, at one of its five drawn widths. Capacitors are cap_cmim and sky130_fd_pr__cap_mim_m3_1.

IBIAS flows into the block at the pin IBIAS, which is also the LO bias. The divider's current, about a tenth of IBIAS at tt, leaves the pin through RD1 and RD2 and joins MR3's current at XR, so all of IBIAS flows through MR1 and RSR. M1 is about ratio times as wide as MR1, and RS1 drops at M1's current what RSR drops at IBIAS, so M1 carries about ratio times IBIAS. Where both devices take fingers of one width, its current is IBIAS times the ratio of their widths at every corner. Where they do not, it is what the core's table gives at the replica's bias. The divider puts the RF bias at V(XR) plus beta times VGS of MR3, where beta is the share of lower units. M1's VDS less VDSAT is then VGS1 less beta times VGS3 less VDSAT1, which follows the threshold over the corners. MR3 is diode-connected and so always saturated, and it holds XR, and so M1's drain, one switch VGS below the LO bias, as the switches hold XP and XN. The resistors of the divider are units of one size, so beta holds at every corner.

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

The replica is solved on a table of its own fingers. SG13G2's core takes 10 um fingers, so that its extracted layout has few devices, and a replica that carries IBIAS at the core's current density then takes fingers of about 1.5 to 5 um. Such fingers carry 16 to 33 % less current per um than a 10 um finger at the same bias (see gm/ID tables), so a replica taken as the core's table scaled to its width would set M1's current that far off. MR1 and MR3 are therefore drawn in fingers of exactly the kit's ``replica_finger_w_um`` and solved on the table of that width, and M1 and the switches on the core's table. Where the two widths agree, as on SKY130, both read one table. The sizer then gives the design it gave when the replica was drawn to any width in narrower fingers, except that MR3 takes an even count of whole fingers: sized with 2 um core fingers, SG13G2 keeps M1 at 104 fingers, each switch at 80 and MR1 at 2, and MR3 takes 4 fingers of 2 um where it had 4 of 1.535 um.

The ratio chosen in step 1 stays the nominal current ratio of the budget, and M1's fingers are matched to it at tt on both tables (step 2). M1's current at each corner, over IBIAS, is the realised ratio, which the rounding of M1's fingers moves off the nominal one at tt, and the two tables' different spread over the corners moves further at the other corners. The sizer writes it at every corner as ``current_ratio`` in the operating point, beside M1's current, ``input_current_ma``.

M1's fingers are matched on the two tables because they set the block's current. At the tt bias of the sized SG13G2 design, MR1's 2 um fingers carry 39 % less current per um than M1's 10 um fingers on the tables of commit 852e2b0, so M1 drawn ratio times as wide as MR1 would carry about 60 % more than ratio times IBIAS. A switch's fingers set only its current density when the LO crosses, so the switches keep the density of the grid, and MR3 is rounded to whole fingers of its own. The VGS by which MR3 and the switches then differ moves M1's drain off MR1's, and the finalists' half stack solves that.

The sizer follows the plan's steps in this order.

1. **Current.** The replica ratio is the largest even number whose planned current, IBIAS times one plus twice the ratio, stays within 90 % of the current target. The replica holds the current over the corners, so the rest of the target covers what it does not hold.
2. **Input pair and replica.** The current densities come from a grid of replica widths, 1 to 5 times the kit's ``replica_unit_um``, since the replica carries IBIAS over its width. MR1 and MR3 take each width in fingers of the kit's ``replica_finger_w_um``, rounded to the nearest even count and at least 2. A switch takes half the ratio times the width in fingers of the kit's ``finger_w_um``, rounded to the nearest multiple of 4 and at least 4, because the layout draws a core device as two units of an even finger count. A count halfway between two steps rounds up. Every combination of M1's length (the three shortest table lengths), MR1's fingers, the fingers of a switch and of MR3, and the degeneration drop I1 times Rs (20 to 200 mV) is solved on its replica at every corner, over a sweep of MR1's drain voltage, with MR1 and MR3 on the replica's table. The divider share is the largest that keeps MR1 65 mV above VDSAT at every corner, on a grid of 1/40. Where the sweep point below the first that keeps the margin has no solution, the share is taken at that first point and not interpolated. M1 then takes the fingers that carry ratio times MR1's current with MR1's bias at tt, from the core's table against the replica's, rounded as a switch's are. Where the two widths agree, that is ratio times MR1's fingers. M1's current at each corner is taken from the core's table at the replica's gate and drain voltages. RS1 is drawn for the current at tt, where M1's source therefore sits at MR1's, and at the other corners M1's current is solved with RS1 spread as the resistor spreads from tt. RS1 and the screen's gain and linearity take these currents.
3. **Loads.** For each combination the load that gives the CG target at ss_hot is set against the largest load that keeps the switches 50 mV above VDSAT at every corner. A quick switching efficiency at ss_hot, from the switch pair's steering over the LO period, enters the gain. The switches' conductance at IF from the same solution, with the drains at half the headroom, stands in parallel with the load, as in the CG prediction below, so the load is the one whose parallel combination gives the target. Where the switches alone load the pins below that, the load is the largest that the headroom allows.
4. **Shortlist.** Combinations that reach the gain come first, the one with the least gate capacitance first. The linearity of each input pair is solved until three of them also beat the IIP3 target by 0.5 dB.
5. **Finalists.** Each of the three is drawn (resistors, capacitors and gate resistors below) and solved in full at every corner. If M1 itself falls short of 50 mV, the divider gives way by one unit at a time. The loads are then scanned over a factor of 2 either side at six points, and the sizer interpolates the load at which the least CG margin equals the least margin of P1dB and IIP3 against the targets. Where that balance misses the targets, it balances the same margins against the binding limits instead, with the CG limit raised by 1.0 dB and the P1dB limit by 2.0 dB. Those are about what the extraction cost the SG13G2 block's predictions at their worst corners in two signoff runs, CG at ss_hot 1.06 and 0.49 dB and P1dB at ss_cold 2.00 and 2.02 dB, the second on the design sized with the switches' conductance before the limits were raised, whose P1dB after extraction at ss_cold was -5.0003 dBm and missed its row. Only loads that keep every transistor saturated take part. The loads are sized at ss_hot, the corner of least resistance and least gm.
6. **Choice.** The finalist that misses no binding limit, then misses the targets of CG, P1dB and IIP3 by the least, then keeps every margin, then misses the compliance target by the least, and then has the least gate capacitance, is written.

The passives are drawn as follows.

- **Resistors.** RS1, RS2 and RL1, RL2 take the widest width that reaches the value, RSR, the divider, and the gate resistors the narrowest. A value below the shortest segment of every width takes equal strings in parallel. Lengths are rounded up to 10 nm. The values at each corner come from ``ebes.passives``, which runs the kit's models at that corner.
- **Coupling capacitors.** CC is sized for the allowed loss against the largest gate capacitance over the corners, at the corner of least capacitance, as equal square units of the kit's largest allowed plate.
- **Gate resistors.** RG is sized for 80 % of the differential time constant at the corner of most resistance.

Predictions
-----------

The figures of a corner come from that corner's table and passive values, with the IBIAS of the specification file.

- **Bias.** The replica is solved on its table for XR and the LO and RF bias, and the half stack on the core's table for M1's current, its drain and the IF level with the LO held at its bias. These are the ``held_lo`` values and the margins of the operating point. The margins of MR1 and MR3, the IBIAS compliance and the replica's part of the bias network come from the replica's table.
- **LO running.** The half stack is solved at 64 phases of the LO, with the gates of the switch pair at the LO bias plus and minus half the LO amplitude that reaches them through CC, and the IF pins at the level that the LO-averaged current gives through RL. ``idd_ma`` and ``if_cm_v`` are those averages.
- **CG.** At each LO phase, the switch pair steers (gA - gB) / (gA + gB + go1 + jwCx) of M1's signal current, where g is the conductance a switch's source shows (gm + gmb + gds), go1 is M1's degenerated output conductance and Cx the capacitance of M1's drain. The switching efficiency is the fundamental of the steering times M1's degenerated transconductance, over 4/pi times Gm,eff at the crossing. The switches also load the IF pins. The pins move in antiphase, so a pin voltage v drives gdsA v into M1's drain through one switch of a pair and -gdsB v through the other, and the two drain currents come to v (gdsA (2 gB + go1) + gdsB (2 gA + go1)) / (gA + gB + go1). Each pin takes one switch of each pair, so this is the conductance at a pin, which is averaged over the 64 phases and written as ``if_conductance_ms``. CG = 2/pi Gm,eff RL' times the efficiency, times the RF coupling loss, where RL' is RL in parallel with that conductance. The screen of step 3 and the load scan of step 5 size RL with the same RL'.
- **P1dB.** The IF moves slowly against the LO, so the pins are solved as unknowns at six phases of the IF, each over twelve phases of the LO, with both halves of the cell and the RF at the gates. The pins' DC level and swing come from the LO-averaged current through RL, iterated until they settle. The sweep follows the p1db bench: a reference at -30 dBm, then steps of 1 dB from 6 dB below a first guess, and P1dB interpolated between the steps that straddle 1 dB. The compression of the degenerated pair alone, from a single tone on its table transfer, caps it.
- **IIP3.** The lesser of the pair's own intercept, from a two-tone of -25 dBm each on its table transfer, and P1dB plus 9.6 dB, the intercept of a cubic compression. The table transfer is smooth along VGS through a quintic spline, because the grid's linear interpolation bends the current at every 25 mV step.
- **Noise.** The noise at the input gates is white and is translated to IF from both sidebands of every odd LO harmonic with the weight 1/n^2. It comes from the source, from RG1 and RG2, from the poly resistance of each input gate, from each input device's channel, referred to its gate as 4kT gamma/gm, and from each Rs. RG1 and RG2 tie the gates to RFBIAS, a virtual ground for the differential signal, so each shunts its gate in parallel with the 50 ohm of source on its side. A gate therefore sees RG/(RG + 50 ohm) of the source's EMF, and each RG drives its noise current 4kT/RG into the same parallel resistance. The gate poly resistance is computed as in the section Finger width of Mixer layout on SG13G2. It is the kit module's ``gate_poly_sheet_ohm`` times the squares of one finger, a third of that for a finger contacted at one end, over M1's fingers in parallel. The sheet is taken at typical at every corner, 7.0 ohm for SG13G2's salicided gate poly (rsil) and 48.2 ohm for SKY130's poly. Each load drives its noise current 4kT/RL into RL' at IF. The DSB noise figure is the total against the source's own noise in both sidebands of the fundamental. gamma is 1.0, a field of the kit module that is not read from the models. The plan writes the input pair's noise as 4kT gamma/Gm,eff, but the drain noise of a degenerated device refers to its gate through gm. The switches' noise, RG3 and RG4, and the loading of the source by the gate capacitance are left out. The parts of each corner are written as ``noise_v2_hz``. On SG13G2 the two gate terms raise the predicted NF at tt by 2.6 dB, most of it through the share of the source's EMF that RG1 and RG2 take (Limits of this release).
- **Time constants.** The differential time constant of each gate pair is RG (CC + Cgg). The common mode of the gates returns through RG into the replica, so the sizer reports the slowest mode of the small-signal network of the replica and both gate pairs, with its quality factor, and the time constant of each bias node alone.

Results
-------

The tables below are generated by ``python -m ebes.mixer.report`` from the sized json files that ``make sized`` writes, and name the commit they were sized at.

.. include:: mixer_sizer_figures.rst

Second simulations
------------------

``tests/test_mixer_figures.py`` and ``tests/test_mixer_bias.py`` simulate the schematics of the designs above in ngspice, with the bench conventions of the plan, and hold each kind of predicted figure to that simulation. The table gives one run of the simulations of ``tests/test_mixer_figures.py``, by its own functions, on the designs of commit 852e2b0.

.. list-table::
   :header-rows: 1

   * - figure
     - kit and corner
     - simulated
     - predicted
     - tolerance
   * - CG
     - SG13G2, tt
     - 5.12 dB
     - 5.66 dB
     - 1.5 dB
   * - CG
     - SKY130, tt
     - 6.93 dB
     - 8.11 dB
     - 1.5 dB
   * - P1dB
     - SKY130, ff_hot
     - -4.15 dBm
     - -3.71 dBm
     - 1.5 dB
   * - IIP3
     - SKY130, ff_hot
     - +5.51 dBm
     - +5.93 dBm
     - 2 dB
   * - slowest common-mode mode
     - SG13G2, tt
     - 687 ns, Q 1.09
     - 702 ns, Q 1.11
     - 30 %
   * - slowest common-mode mode
     - SKY130, tt
     - 291 ns, Q 1.01
     - 300 ns, Q 1.03
     - 30 %
   * - IBIAS compliance
     - SG13G2, tt
     - 326.0 mV
     - 325.7 mV
     - 10 mV
   * - IBIAS compliance
     - SKY130, tt
     - 587.4 mV
     - 587.3 mV
     - 10 mV

In a run of ``tests/test_mixer_bias.py`` on the same designs, M1's current lay within 0.05 % of the sizer's prediction at every corner of both kits, and 4.5 % under the nominal ratio times IBIAS at SG13G2 tt (1.1 % under on SKY130). Every transistor of the stack kept 50 mV, and the current and IF common mode with the LO held and running lay within 5 % of the sizer's, at every corner that the test runs. Both tests passed again, each in one run, on the designs sized on the working tree of commit 61ce786 with the switches' conductance at IF.

``make test-cg-prediction`` runs the cg bench on the schematic of both kits at every corner (Mixer benches) and holds each prediction within the plan's 1.5 dB. Before the prediction took the switches' conductance at IF, the simulated CG lay 0.37 to 2.28 dB under it in the fresh-clone CI run of commit 56e2955, and the 2.28 dB at SKY130 ff_hot stood as a listed miss of the test. A diagnosis, run once on those designs and not kept, measured the conductance at 0.49 mS at SKY130 tt, 0.55 mS at SG13G2 tt and 0.83 mS at SKY130 ff_hot, where the switches come within 7 mV of saturation near their peak current. On the designs that the sizer of commit c0ef703 wrote, the formula of the CG prediction gives 0.49, 0.50 and 0.81 mS there.

The table gives one run of ``benches/cg_prediction.py``, the script of that target, on the designs sized on the working tree of commit 61ce786 with the conductance in the sizer and the loads balanced against the raised limits of step 5. Every corner lies within 0.10 dB, so the test lists no miss. The ten simulations took 45 s, three at a time on a host that a signoff run shared. A run on the designs sized before the limits were raised, whose SG13G2 loads were 1.58 um long instead of 1.49 um, lay within 0.13 dB.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - predicted CG
     - simulated CG
     - difference
   * - SG13G2
     - tt
     - 4.96 dB
     - 4.97 dB
     - +0.01 dB
   * - SG13G2
     - ss_hot
     - 3.33 dB
     - 3.33 dB
     - +0.00 dB
   * - SG13G2
     - ff_cold
     - 5.10 dB
     - 5.11 dB
     - +0.01 dB
   * - SG13G2
     - ss_cold
     - 6.39 dB
     - 6.30 dB
     - -0.09 dB
   * - SG13G2
     - ff_hot
     - 3.97 dB
     - 3.94 dB
     - -0.03 dB
   * - SKY130
     - tt
     - 7.47 dB
     - 7.46 dB
     - -0.01 dB
   * - SKY130
     - ss_hot
     - 5.12 dB
     - 5.06 dB
     - -0.06 dB
   * - SKY130
     - ff_cold
     - 7.94 dB
     - 7.97 dB
     - +0.03 dB
   * - SKY130
     - ss_cold
     - 8.68 dB
     - 8.68 dB
     - +0.00 dB
   * - SKY130
     - ff_hot
     - 7.10 dB
     - 7.00 dB
     - -0.10 dB

Other sizes
-----------

Two more sizes of the SG13G2 block are sized from design files of their own and drawn by the same layout script under the block's cell name, mixer_sg13g2. ``designs/mixer_low_current.toml`` differs from ``designs/mixer.toml`` in its current target alone. ``designs/mixer_high_linearity.toml`` differs in its current, IIP3, P1dB and CG targets. ``make designs`` sizes each into ``build/designs/NAME/mixer_sg13g2.json``, writes its views and draws its layout in the same folder, and runs signoff's drc, lvs and pex on it with ``signoff/designs/mixer_NAME.toml``. Each size is built on its own, so that one that fails to build leaves the other to be judged. ``make check`` sizes both before pytest and runs ``make designs`` after the edges.

The table gives the targets, the main sizes and the predicted figures of the three designs, from the sized jsons of the sizer of commit 99640f8. That sizer left out the switches' conductance at IF and the two gate terms of the noise, and these designs have not been sized again with them. Each predicted figure is given at tt and at the corner where it is worst. Every core device has fingers of 10 um and L = 0.13 um, and MR1 and MR3 fingers of 2 um.

.. list-table::
   :header-rows: 1

   * -
     - block
     - low current
     - high linearity
   * - targets: CG, IIP3, P1dB, current
     - 6 dB, +5 dBm, -3 dBm, 6 mA
     - 6 dB, +5 dBm, -3 dBm, 3 mA
     - 8 dB, +7.5 dBm, -2 dBm, 8 mA
   * - replica ratio
     - 52
     - 26
     - 70
   * - M1, M2 fingers
     - 24
     - 12
     - 48
   * - M3 to M6 fingers
     - 16
     - 8
     - 36
   * - MR1, MR3 fingers
     - 4, 4
     - 4, 4
     - 6, 6
   * - RS1, RS2
     - 4 strings of 10 by 0.99 um
     - 2 strings of 10 by 0.99 um
     - 4 strings of 10 by 0.64 um
   * - RL1, RL2
     - 4 by 1.74 um
     - 4 by 3.76 um
     - 4 by 1.06 um
   * - CC1, CC2
     - 3 units of 65.34 um
     - 2 units of 56.58 um
     - 5 units of 70.93 um
   * - CC3, CC4
     - 4 units of 65.39 um
     - 2 units of 65.39 um
     - 7 units of 73.49 um
   * - CG at tt, least
     - 5.66 dB, 4.07 dB at ss_hot
     - 5.68 dB, 4.10 dB at ss_hot
     - 5.64 dB, 4.13 dB at ss_hot
   * - IIP3 at tt, least
     - +11.75 dBm, +7.01 dBm at ss_cold
     - +11.73 dBm, +6.96 dBm at ss_cold
     - +12.22 dBm, +7.65 dBm at ss_cold
   * - P1dB at tt, least
     - +2.11 dBm, -2.63 dBm at ss_cold
     - +2.09 dBm, -2.68 dBm at ss_cold
     - +2.58 dBm, -1.99 dBm at ss_cold
   * - current at tt, most
     - 5.36 mA, 5.51 mA at ss_cold
     - 2.71 mA, 2.78 mA at ss_cold
     - 7.56 mA, 7.79 mA at ss_cold
   * - NF DSB at tt, most
     - 4.02 dB, 4.46 dB at ff_hot
     - 5.82 dB, 6.37 dB at ff_hot
     - 3.20 dB, 3.55 dB at ff_hot

The low-current design keeps the block's current density and degeneration drop at half the ratio, so it keeps the block's gain and linearity and pays in noise. The sizer has no objective for linearity. It balances the loads between the CG limit at ss_hot and the P1dB limit at ss_cold, and among the candidates that pass its screens it takes the one of least gate capacitance. More current alone therefore gives the block's linearity. A CG target under 6 dB lets the screen keep smaller devices, which compress sooner at ss_cold. A target of 7 or 8 dB keeps candidates with more headroom, and one of 10 dB, which no candidate reaches in the screen, brings back the smaller devices. The high-linearity design takes 8 dB, which is out of reach and only warns, and gains about 0.5 dB of IIP3 and P1dB at tt and 0.6 dB at ss_cold for 41 % more current. ``tests/test_designs.py`` holds an IIP3 3 dB above the block's at tt as a listed miss.

The first run of ``make designs`` on the layout script of commit 99640f8 gave the results below, on a machine that other jobs shared. A second run under less load gave the same results in half to three quarters of the time. The checks of the block's own configuration, the benches among them, are not run on these sizes, so their figures above are predictions for the schematic alone.

.. list-table::
   :header-rows: 1

   * - size
     - drc
     - lvs
     - pex
     - area
     - wiring capacitance
   * - low current
     - pass, 20.8 s
     - pass, 75 devices, 3.5 s
     - pass, 11.5 s
     - 54,629 um2
     - 759 fF
   * - high linearity
     - pass, 28.5 s
     - pass, 95 devices, 6.7 s
     - pass, 21.8 s
     - 183,575 um2
     - 2,095 fF

``tests/test_designs.py`` loads both design files, refuses a missing or garbled one in the sizer, refuses a sized json that is missing, garbled or written from another table, and holds each sized design to every binding limit at every corner. It holds the low-current design's current at tt under 60 % of the block's, and the high-linearity design's IIP3 and P1dB above the block's at tt and at the corner where each is least.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - what it holds
   * - ``tests/test_mixer_equations.py``
     - each equation against a hand calculation at one point: CG with its 2/pi, the odd-harmonic sum, Gm,eff, the IIP3 of the degenerated pair at a small and a large gm Rs, the compression point, the coupling capacitor, the time constants, the switches' conductance at IF and the load beside it, the gate poly resistance, the share of a gate bias resistor and the noise expression with each of its parts, and the NF at the SG13G2 tt operating point closely enough that a factor of 2 in any part fails, with a value just past each limit and a missing or garbled input refused
   * - ``tests/test_mixer_bias.py``
     - the replica against M1 at every corner of both kits on the schematic (R6): M1's current against the sizer's at every corner and against the nominal ratio times IBIAS at tt, the margins, and the current and IF common mode with the LO held and running
   * - ``tests/test_mixer_figures.py``
     - P1dB and IIP3 at the corner of least predicted P1dB, by the p1db sweep and the iip3 bench, the slowest common-mode mode and the IBIAS compliance, against transients and operating points of the schematic
   * - ``make test-cg-prediction``
     - CG at every corner of both kits against the cg bench on the schematic, within 1.5 dB
   * - ``tests/test_mixer_size.py``
     - bad input, the worst predicted CG at ss_hot (R8), the reported misses and margins, the differential time constant, the core and replica finger counts, the core and replica tables that the sizer opens, M1's current at the replica's nodes, the divider share where a sweep point has no solution, the screen's load beside the switches' conductance at IF on both sides of the headroom, the CG, gate resistance and NF of each sized json against its own operating point, and that signoff on SG13G2 reads the sized block
   * - ``tests/test_passives.py``
     - the passive values at each corner against the kits' models

Limits of this release
----------------------

- The SG13G2 design misses its CG target at every corner but ss_cold, and its IBIAS compliance target at ss_cold. The supply of 1.08 V at the low corners leaves too little room for a CG of 6 dB together with a P1dB of -3 dBm, so the sizer balances the two against the binding limits, raised as in step 5, instead. The SKY130 design misses its CG target at ss_hot and its P1dB target at ff_hot. The predicted margins are in the tables above.
- The coupling capacitors are large. Each is four units of 65 to 69 um on SG13G2, since they are 43 times a gate capacitance of several hundred femtofarads, and they take most of the block's area.
- On SG13G2 the replica's 2 um fingers and the core's 10 um fingers spread differently over the corners, so M1's current follows IBIAS less closely than it did with one finger width. In the sized design its predicted ratio to IBIAS runs from 48.5 at ff_hot to 54.2 at ss_cold (the figures tables above). A sizer run with 2 um core fingers on the replica table, made before commit 852e2b0 and not kept, held it between 50.7 and 51.8.
- The IBIAS pin sits at the LO bias. Moving it off that node takes a second replica branch or an internal mirror, which this release does not build.
- Under mismatch, the replica ratio spread by about 6 % (one sigma) in a probe of an earlier design whose MR1 was two fingers of 2 um (review D6), and by 2.4 % in the probe of review E7, whose replica was 6.9 um of 2 um fingers. MR1 is now six fingers of 2 um. The mismatch rows come with the iip2 bench.
- The predictions are for the schematic. CG is the gain from the RF pins, which the cg bench drives from ideal sources, so neither holds the share of a 50 ohm source's EMF that RG1 and RG2 take. That share is 3.1 dB at SG13G2 tt and 0.95 dB at SKY130 tt, and the noise prediction includes it.
- The slowest mode of the bias network of the SG13G2 design is 946 ns at ss_cold, over the 860 ns for which the 1 us of settling of iip3 had been shown. On the schematic of this design iip3 after 1 us read 6.320 dBm against 6.273 dBm after 3 us at ss_cold, 10.396 against 10.302 dBm at tt and 10.036 against 9.893 dBm at ff_cold, in one run of the settle test's own functions, so ``ebes benches mixer`` takes modes up to 950 ns. The settle test in CI runs at tt and ff_cold, and at ff_cold it stands as a listed miss again, 0.155 dB against its 0.15 dB in the fresh-clone CI run of commit 2dd766f.
- The sheet of the gate poly is taken at typical at every corner, and the LO gates' poly resistance is left out of every figure.
