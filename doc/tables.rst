gm/ID tables
============

The sizer reads the devices of each kit from gm/ID tables, one for each kit and corner, and a second one for each corner where the mixer's replica takes narrower fingers than the core. ``ebes tables`` builds them in ngspice from the kit's own models, and ``ebes.mos.Lookup`` interpolates them. ``make tables`` builds them from source, and they are not committed.

Sweep
-----

``ebes tables --kit KIT`` starts one ngspice process for each corner and table. The process loads the models once, holds one finger of every table length of the NMOS and of the PMOS side by side between ideal sources, and sweeps them all together. A control-language loop steps VSB, and for each VSB a nested DC sweep steps the gate in the inner loop and the drain in the outer one. The NMOS source is at ground. The PMOS sees the same bias magnitudes through inverting controlled sources, so every figure of the table is in the device's own polarity and positive in normal operation. The runs of a build share the cores, one single-threaded ngspice each in a run folder of its own, and each prints one line when its table is written.

.. list-table::
   :header-rows: 1

   * - kit
     - devices
     - models
     - finger width
     - replica finger width
   * - SG13G2
     - sg13_lv_nmos, sg13_lv_pmos
     - PSP 103 through OSDI, ``cornerMOSlv.lib``
     - 10 um
     - 2 um
   * - SKY130
     - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8
     - BSIM4, ``libs.tech/combined/sky130.lib.spice``
     - 1 um
     - 1 um

The finger width is the field ``finger_w_um`` of the kit module, which the layout reads too. SKY130's models are binned by width, so the table holds one finger at that width, and a device scales by its finger count. The sizer's SKY130 schematics therefore write each device as one finger repeated by ``mult`` (see Kit facts). A SKY130 finger is given the diffusion that the kit's xschem symbols give it by default, 0.29 um beside the gate: the area and perimeter of drain and source, and 0.29/W squares of each. Without them the models take no drain junction and about half the diffusion resistance, and the table would not describe the device that a schematic of the kit simulates. SG13G2's subcircuit works out its own areas.

The mixer's replica carries IBIAS at the current density of the core, so it is a small device. With the core in 10 um fingers, it would take fingers of about 1.5 to 5 um, and a finger's current does not scale with its width: in single-finger ngspice runs made while the replica table was designed and not kept, SG13G2 fingers of 1.9 to 5 um carried 16 to 33 % less current per um than 10 um fingers at the same bias. The replica is therefore drawn in fingers of the field ``replica_finger_w_um`` of the kit module, and where that differs from ``finger_w_um`` each corner has a second table at the replica's width. Both tables of a corner have the same grid and quantities, and their sweeps are runs of their own in the one pool of the build. Where the two widths agree, as on SKY130, the replica reads the core's table.

The corners are those of the kit's locked limits files, the mixer's and the filter's together. A corner name that means a different process or temperature in the two files is refused. Resistor and capacitor corners do not change a MOS table, so each table is named after its corner and built at its process and temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
   * - tt
     - tt
     - 27 °C
   * - ss_hot
     - ss
     - 125 °C
   * - ff_cold
     - ff
     - -40 °C
   * - ss_cold
     - ss
     - -40 °C
   * - ff_hot
     - ff
     - 125 °C

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - SG13G2
     - SKY130
   * - L (um)
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 2
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 2
   * - VGS and VDS
     - 0 to 1.325 V in 25 mV steps, 54 values
     - 0 to 2 V in 25 mV steps, 81 values
   * - VSB
     - 0 to 1 V in 0.2 V steps, 6 values
     - 0 to 1 V in 0.2 V steps, 6 values

The voltage axes end at the first step at or above the highest supply of any corner of the kit (1.32 V and 1.98 V). The lengths are the field ``table_l_um`` of the kit module. VSB reaches 1 V because the mixer's switches have their sources at the drain of the input pair, 0.25 to 0.55 V above ground in the sized designs of both kits.

Quantities
----------

Each table holds ten quantities at every grid point, for the NMOS and for the PMOS. Each starts as a sum of operating-point outputs of the model, given for each kit in ``mos_outputs`` of the kit module. Both models keep the overlap and junction capacitances apart from the intrinsic ones, so the capacitances below add them back.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
     - SG13G2 (PSP)
     - SKY130 (BSIM4)
   * - id
     - A
     - drain current
     - ids
     - id
   * - gm, gds, gmb
     - S
     - transconductances
     - gm, gds, gmb
     - gm, gds, gmbs
   * - vth
     - V
     - threshold voltage
     - vth
     - vth
   * - vdsat
     - V
     - drain saturation voltage
     - vdss
     - vdsat
   * - cgg
     - F
     - gate capacitance to all other terminals
     - cgg + cgsol + cgdol
     - cgg + cgso + cgdo + cgbo
   * - cgs
     - F
     - gate to source
     - cgs + cgsol
     - cgso - cgs
   * - cgd
     - F
     - gate to drain
     - cgd + cgdol
     - cgdo - cgd
   * - cdd
     - F
     - drain capacitance to all other terminals
     - cdd + cgdol + cjd
     - cdd + cgdo + capbd

The overlaps are not a small share. For one 2 um finger of sg13_lv_nmos at tt, L = 0.13 um, VGS = 0.7 V and VDS = 0.6 V, PSP's cgg is 0.87 fF and the two overlaps add 2.49 fF, so an fT taken from cgg alone would be 3.9 times too high. An AC run of the same finger gave 3.36 fF, the sum to three digits (a probe deck run during this work, not kept).

SKY130's cards place a fixed source and a fixed drain resistance outside the intrinsic device, the sheet resistance times the diffusion squares. They come to 154.5 Ω for a 1 um NMOS finger and 536.5 Ω for a PMOS finger, at every corner. BSIM4's outputs belong to the intrinsic device between the internal nodes. The builder reads the drops across the two resistances from the difference between the terminal and the intrinsic voltages, and takes each resistance as the median ratio of drop to current over the points that carry at least a tenth of the largest current. A drop that departs from that resistance by more than 1 % anywhere stops the build. The table then holds the values at the terminals, which follow from the internal nodes moving with the DC current through the resistances.

* Each conductance is divided by D = 1 + (gm + gmb + gds)·Rs + gds·Rd.
* With the terminal conductances and g = gm + gds + gmb, Cgg becomes Cgg - Cgs·Rs·gm + Cgd·Rd·gm, Cgs becomes Cgs·(1 - Rs·g) + Cgd·Rd·g, Cgd becomes Cgd·(1 - Rd·gds) + Cgs·Rs·gds, and Cdd becomes Cdd·(1 - Rd·gds) + (dQd/dVs)·Rs·gds.

The capacitances hold where the resistances are small against the reactances. At tt, L = 0.15 um, VDS = 0.9 V and VSB = 0, D - 1 is 5.5 % for an NMOS and 6.0 % for a PMOS at VGS = 0.9 V, and 11.4 % and 18.7 % at VGS = 1.8 V, in the tables of the commit that brought this page. PSP has no resistances outside its intrinsic model, so its drops are zero and nothing changes.

Storage
-------

``build/tables/KIT/CORNER.npz`` holds the table of the core's fingers, and ``build/tables/KIT/replica/CORNER.npz`` that of the replica's where the kit has one. Each holds one float32 array of shape (L, VGS, VDS, VSB) for each device and quantity, named as in ``nmos_gm``, the four axes in float64, and a json string ``meta`` with the kit, corner, process, temperature, model lines, ngspice version, finger width, device names, series resistances, units and a SHA-256 digest of every array. Each run sweeps in a fresh folder and writes its table under a temporary name, which it renames when the table is complete, so a failed build leaves no partial table and two builds into one folder do not meet.

A build stops on any of these: ngspice missing or exiting with an error, an error line in its log, a log without the sweep's closing line, a rawfile that is cut short or whose counts disagree, a sweep whose voltages are not the grid, a non-finite value, an output name that the model does not have, and a series drop that no fixed resistance explains.

Lookup
------

``ebes.mos.Lookup.open(KIT, CORNER, DEVICE)`` loads one device of one table and checks its digest, shape, axes and metadata. With ``replica=True`` it loads the replica's table, which is the core's where the kit draws both at one finger width. The lookup's ``finger_w_um`` is the width that the table's metadata records, and the sizer refuses a core or replica table whose width is not the kit's, so a table left from an earlier width is never read. Its methods take L in um and voltages in V.

.. list-table::
   :header-rows: 1

   * - method
     - returns
   * - ``value(quantity, l_um, vgs, vds, vsb=0)``
     - one quantity, for scalars or arrays that broadcast together
   * - ``gm_id``, ``gm_gds``, ``ft``
     - gm/ID in 1/V, gm/gds, and fT = gm/(2π·Cgg) in Hz
   * - ``branch(l_um, vds, vsb=0)``
     - the gate steps and gm/ID from the peak of gm/ID to the top of the VGS axis
   * - ``vgs_for(gm_id, l_um, vds, vsb=0)``
     - the highest VGS on that branch that gives the gm/ID
   * - ``density(gm_id, l_um, vds, vsb=0)``
     - the drain current per um of width at that VGS, in A/um

``ebes.mos.least`` and ``ebes.mos.greatest`` take several lookups by corner name and a bias, and return the corner with the least or greatest value of a quantity there, with the value.

Interpolation is linear over VGS and VSB and over log L, except for the capacitances, which grow with the gate area and are interpolated over L. id, gm, gds and gmb are taken on the scale asinh(q/1 fA), which is logarithmic above a femtoampere and linear through zero, so a subthreshold current halfway between two gate steps is the geometric mean of the two. Along VDS the interpolation is linear in the quantity itself, because the current passes through zero at VDS = 0. The lookup sums the corners of each cell in the order of scipy's RegularGridInterpolator, which it replaced, but reads only the two drain columns that the last step needs, and a query of one bias point skips the array checks, which cost more than its arithmetic. It gives the same bits as that class, which a comparison at 2,000 random and grid points of every quantity of both devices and kits showed, and ``tests/test_mos.py`` holds the single-point path to the array path at 200 points of every quantity on both kits. Sizing the SG13G2 block took 188 s with scipy's interpolator and 121 s with this lookup, each run on two cores of the 8-core host while other work used the rest, and the sized jsons of both kits came out byte for byte the same as before.

Between table lengths the current follows a power law of L, which misses the bend of the threshold with L in short channels. The sizer therefore picks table lengths.

Below the peak of gm/ID, leakage bends it down again, so the branch starts at the peak. Some models let gm/ID rise again for a while in moderate inversion (see Kit facts), and a gm/ID can then be reached at up to three gate voltages with current densities several times apart. ``vgs_for`` takes the highest, the one furthest into strong inversion. It finds the last grid interval of the branch that holds the target and solves for VGS in it with Brent's method to 0.1 uV, on the same interpolation that ``gm_id`` uses, so that the round trip closes. It refuses a gm/ID above the peak or below the value at the top of the axis.

Every failure is an ``EbesError`` with a one-line message: an unknown kit, device or quantity, a missing or unreadable table, the replica's as well as the core's, a table of another kit or corner, a table that does not match its digest, a damaged array, and any query outside the grid. The message names the axis, the value and the table's range. A query is never extrapolated.

Accuracy
--------

``tests/test_tables.py`` holds each device of each kit at tt to a plain ngspice run of one finger at the same bias, written without the kit module. The reference takes ID from the drain source's current, and gm, gds, Cgg, Cgd and Cdd from the real and imaginary currents of an AC run at 1 MHz with the gate or the drain driven. Its PMOS hangs below a 1.5 V source, unlike the table's deck. The test also holds fT from the lookup to gm/(2π·Cgg) worked by hand from the reference's figures, within 3 %. A replica table is held the same way at the point on the grid, for the NMOS, against a run of one finger of the replica's width. Its current per um there must also differ from the core table's by more than 5 %, so that a replica table swept at the core's width would fail.

.. list-table::
   :header-rows: 1

   * - point
     - bias (L, VGS, VDS, VSB) on SG13G2 and on SKY130
     - limits
   * - on the grid
     - 0.18 um, 0.7, 0.6, 0.2 V and 0.18 um, 1.0, 0.9, 0.2 V
     - id, gm and gds within 1 %, cgg, cgd and cdd within 3 %
   * - between grid steps
     - 0.18 um, 0.7125, 0.6125, 0.3 V and 0.18 um, 1.0125, 0.9125, 0.3 V
     - id and gm within 1 %, cgg within 3 %
   * - deep triode
     - 0.13 um, 1.2, 0.05, 0 V and 0.15 um, 1.8, 0.1, 0 V
     - id, gm and gds within 1 %, cgg and cgd within 3 %

The deviations of the table from the reference, in per cent, were taken by running the reference decks of the test against the tables of commit a9f37b8, through a scratch script that was not kept. Between table lengths the points are L = 0.15 um, VGS = 0.7 V, VDS = 0.6 V on SG13G2 and L = 0.3 um, VGS = 1.0 V, VDS = 0.6 V on SKY130, both at VSB = 0.

.. list-table::
   :header-rows: 1

   * - kit
     - device
     - point
     - id
     - gm
     - gds
     - cgg
     - cgd
     - cdd
   * - SG13G2
     - NMOS
     - on the grid
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -1.69
   * - SG13G2
     - PMOS
     - on the grid
     - 0.00
     - 0.00
     - 0.00
     - -0.09
     - 0.00
     - -0.03
   * - SG13G2
     - NMOS
     - between grid steps
     - -0.10
     - -0.14
     - +0.09
     - 0.00
     - +0.01
     - -1.67
   * - SG13G2
     - PMOS
     - between grid steps
     - -0.17
     - -0.13
     - +0.05
     - -0.10
     - +0.03
     - +0.02
   * - SG13G2
     - NMOS
     - deep triode
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.70
   * - SG13G2
     - PMOS
     - deep triode
     - 0.00
     - 0.00
     - 0.00
     - -0.07
     - 0.00
     - -0.01
   * - SG13G2
     - NMOS
     - between table lengths
     - -2.02
     - -1.60
     - -0.47
     - +0.12
     - +0.04
     - -2.11
   * - SG13G2
     - PMOS
     - between table lengths
     - +2.69
     - +2.56
     - +5.09
     - -0.37
     - -0.04
     - -0.08
   * - SKY130
     - NMOS
     - on the grid
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - +0.13
   * - SKY130
     - PMOS
     - on the grid
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - +0.41
   * - SKY130
     - NMOS
     - between grid steps
     - -0.15
     - -0.23
     - -0.13
     - -0.01
     - 0.00
     - +0.20
   * - SKY130
     - PMOS
     - between grid steps
     - -0.14
     - -0.27
     - -0.17
     - -0.01
     - +0.09
     - +0.50
   * - SKY130
     - NMOS
     - deep triode
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - +9.93
   * - SKY130
     - PMOS
     - deep triode
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - +8.22
   * - SKY130
     - NMOS
     - between table lengths
     - -2.71
     - -1.29
     - +0.95
     - -0.06
     - +0.55
     - +0.16
   * - SKY130
     - PMOS
     - between table lengths
     - +4.26
     - +1.45
     - +15.14
     - 0.00
     - +0.23
     - +0.03

Two cases are kept in the tests as listed misses, marked to fail.

* Cdd is the charge of the drain node against its voltage, with the internal nodes where the DC currents put them. An AC run also sees the capacitive currents that cross the series resistances, and on SG13G2 PSP's gate resistance of about 50 Ω a finger, and shift the internal bias. On SKY130 in deep triode that puts the table's Cdd about 10 % above the measured one, and on SG13G2 in strong inversion the table is up to 6 % below it.
* Between table lengths the current misses by more than 2 %, at L = 0.15 um on SG13G2 and at L = 0.3 um on SKY130.

Kit facts
---------

SKY130's corner models move the current of a finger with the width of the whole device when its fingers are written as ``nf``. In an operating point of an NMOS at L = 0.15 um, VGS = 0.9 V and VDS = 0.5 V, a device of W = 104 um and nf = 104 with the symbol's default diffusion carried 1.452 mA at ss and -40 °C, while one 1 um finger with ``mult=104`` carried 1.196 mA, which is 104 times a lone finger. At ff and 125 °C the two were 3.799 mA and 4.209 mA, and at tt both 2.686 mA (a probe deck run during this work, not kept). The tables hold one finger, so the view writer gives each SKY130 device W of one finger, nf = 1 and ``mult`` equal to its finger count. SG13G2's PSP devices agree with their tables at every corner as written with ``ng``.

SG13G2's narrow fingers carry less current per um than wide ones, and by a share that changes with the bias and the corner. At L = 0.13 um, VDS = 0.3 V and VSB = 0.1 V, a 2 um finger carries 48 % less current per um than a 10 um finger at VGS = 0.45 V and 19 % less at 0.9 V at tt, and 70 % and 24 % less at ss_cold (a probe of the tables of commit 852e2b0, which first built the 10 um core fingers). A replica is therefore never taken as the core's table scaled to its width.

SKY130's sky130_fd_pr__pfet_01v8 does not give a steadily falling gm/ID along VGS. At tt, L = 0.18 um, VDS = 0.9 V and VSB = 0, gm/ID falls from 27.3 at VGS = 0 to 14.6 at 0.475 V, rises to 15.5 at 0.675 V, and falls again from there. In the charts of ID/W against gm/ID the PMOS curves therefore fold back near gm/ID of 15, where the current density changes by a decade for a small change of gm/ID. Of the curves at every table length and at drain voltages from 0.1 V up in steps of 0.2 V, the SKY130 PMOS rises again in 24 of 80 at tt, 11 at ss_hot and 73 at ff_cold, while the NMOS of both kits and the SG13G2 PMOS fall steadily from their peak in all of them (a probe of the tables of the commit that brought this page).

ngspice writes an operating-point output that the model does not have as a vector of zeros marked ``dims=0`` in the rawfile, and says nothing in its log. The rawfile reader refuses that mark.

Cost
----

``benches/table_cost.py`` builds every corner of both kits once with one worker and once with two, one after the other in the same run, and prints the time of each table and of each whole build. The figures below come from one run on commit a9f37b8, pinned to two cores with ``taskset -c 0,1`` on an 8-core host whose load average was 1.3 before the run.

.. list-table::
   :header-rows: 1

   * - kit
     - one table, one worker
     - one table, two workers
   * - SG13G2
     - 3.0 to 3.1 s
     - 3.1 to 3.4 s
   * - SKY130
     - 8.7 to 9.5 s
     - 9.4 to 10.0 s

The ten tables took 60.7 s with one worker and 35.5 s with two. Loading SKY130's model library takes about 4 s of a SKY130 table: a lone operating point of one finger took 4.2 s in a probe during this work. The time of ``make tables`` within a whole CI run is in ``doc/ci_budget.rst``.

Charts
------

``ebes charts --kit KIT`` draws three PNG charts for each device from the tt table into ``build/charts``: ID/W, gm/gds and fT against gm/ID, one curve for each table length, at VDS of half the nominal supply and VSB = 0, over gm/ID from 3 to 28 on the branch above the peak. It needs matplotlib, the optional ``charts`` extra, which ``make install`` installs. ``make charts`` draws both kits.
