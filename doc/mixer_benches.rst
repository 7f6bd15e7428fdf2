Mixer benches
=============

Four benches measure the binding rows of the mixer: cg, iip3, p1db and idd. ``ebes benches mixer --kit KIT`` renders them from the sized json into ``build/benches/KIT``, from the jinja2 templates ``benches/*.sp.j2``, and ``make benches`` renders both kits. signoff runs them at the five locked corners, on the block's own extraction for ``mixer_sg13g2`` and on the schematic for ``mixer_sky130``. The plans follow the plan's section Conventions of the benches, with the changes that the section Changes to the plan below gives. A fifth bench, iip2, measures the stretch row of the second-order intercept with mismatch. It takes too long for CI and runs from a configuration of its own (see Second-order intercept). The nf bench measures the stretch row of the noise figure at every corner in CI, and ``doc/mixer_noise.rst`` describes it.

Conventions
-----------

Every bench drives the block as the plan describes. The supply comes from ``{vdd}``, which signoff sets for each corner, and a current source sinks IBIAS from it, so the supply's current counts IBIAS too. The LO is a 2.14 GHz sine at 5 dBm, 0.281 V peak on each pin in antiphase. Each RF tone of P dBm has a peak differential voltage of sqrt(2·50 Ω·1 mW·10^(P/10)), split in antiphase between RFP and RFN. Both inputs sit at 0 V, since the block couples them through its own capacitors. Each IF pin carries 0.5 pF to ground. The maximum time step is a twentieth of the LO period, 23.36 ps, and the solver is ngspice's default.

Each deck states its tolerances, ``reltol=1e-3`` and ``vntol=1e-8``, so that no start-up file moves them. The RF pins sit at 0 V, where vntol alone bounds a node's error, and ngspice's default of 1 uV moved IIP3 by 0.13 dB at tt in the review's run (``doc/design_review.rst``, G4). At reltol 1e-4 numerical noise filled the quiet bins up to the IM3 level and IIP3 read 2 to 3 dB low, so a tighter reltol alone is no remedy.

A deck writes the differential IF waveform (and the supply current for idd) into a rawfile in its run folder, and ``benches/post.py BENCH`` prints the figures from it. Amplitudes are single-bin DFTs at each exact frequency over the window, integrated exactly over the simulator's piecewise-linear waveform, so the uneven time points need no resampling. Means are taken the same way.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - frequency plan
     - settling and window
     - figures
   * - cg
     - two tones at -30 dBm each
     - RF 2110 and 2160 MHz, IF 30 and 20 MHz, on a 10 MHz grid
     - 20 ns, 100 ns
     - ``cg_db``, the lesser gain of the two tones, and ``cg_if30_db`` and ``cg_if20_db``
   * - iip3
     - two tones at -25 dBm each
     - RF 2155 and 2165 MHz, IF 15 and 25 MHz, IM3 at 5 and 35 MHz, on a 5 MHz grid
     - 1 us, 200 ns
     - ``iip3_dbm`` from the lesser fundamental and the larger IM3 product, and ``im3_above_floor_db``
   * - iip2
     - two tones at -25 dBm each, ten mismatch samples at tt
     - RF 2155 and 2165 MHz, IF 15 and 25 MHz, IM2 of the RF tones at 10 MHz, on a 5 MHz grid
     - 1 us, 200 ns
     - ``iip2_dbm`` from the lesser fundamental and the IM2 product, ``iip2_lower_bound`` and ``im2_above_floor_db``
   * - p1db
     - one tone, a reference step at -30 dBm and then 1 dB steps
     - RF 2160 MHz, IF 20 MHz
     - 20 ns, 50 ns, each step a run of its own
     - ``p1db_dbm``, ``p1db_lower_bound``, ``p1db_reference_gain_db``, ``p1db_steps`` and ``p1db_restarted``
   * - idd
     - the LO alone, the RF pins held at ground
     - none
     - 10 ns, 50 ns (107 LO periods)
     - ``idd_ma``, the mean supply current with IBIAS, and ``if_cm_v``, the mean IF common mode

A gain is 20·log10 of the tone's peak at IF over its peak differential input. IIP3 is P + (Pfund − PIM3)/2 and IIP2 is P + (Pfund − PIM2), with P the power of each tone.

Frequency plans
---------------

The post script checks its plan before it reads a bin, and refuses a plan in which

- the LO, a tone or a measured product holds other than a whole number of periods in the window,
- a fundamental bin holds another product of first or second order, or
- an intermodulation bin (IM3, or the IM2 of iip2) holds any other product up to third order.

The products are every combination of the tones up to third order with the LO harmonics up to the seventh, the zeroth included, each frequency folded to its absolute value. Without the LO a product and its negative are one frequency, so the IM2 bin may name RF1 − RF2 or RF2 − RF1. The first check also refuses a window that is off the grid.

The iip3 figure is refused when the larger IM3 product stands less than 30 dB above the simulator's floor. No bin of the grid is free of products, because the odd-order products of higher order fill every odd multiple of 5 MHz at about 1 uV on the SG13G2 schematic at tt, in one run of the iip3 deck after 20 ns of settling made while the bench was written. The floor is therefore the median amplitude over the grid's bins up to 500 MHz that hold none of the plan's products. Numerical noise fills those bins broadly and moves the median, while a product of higher order in a few of them does not. The rule refused both runs of the review at reltol 1e-4 and kept 37 to 61 dB in the review's runs of the bench after 1 us at all five corners on the schematic. It guards against numerical noise only. The settling and the tolerances of the figure rest on the tests below.

The negative-frequency fold puts the fifth-order product 2·f2 − 3·f1, at -5 MHz, on the lower IM3 bin at 5 MHz. In the review's runs with a plan that gave it a bin of its own, it stood 30.6 dB under IM3 at tt and 34.2 dB at ss_cold at -25 dBm, which bounds the error of IIP3 by 0.13 dB. The bound grows by 2 dB for each dB of drive, so -25 dBm is the bench's highest level, and the slope test reads the upper product, whose bin holds no such fold.

Compression sweep
-----------------

p1db is a command bench, ``benches/p1db.py``. For each corner it reads the predicted P1dB from ``build/benches/KIT/p1db.json``, which ``ebes benches`` writes from the sized json, and runs each step as a fresh transient from the operating point, with the rendered ``p1db.sp``, signoff's header and netlist, and the step's peak as the parameter ``rf_peak``.

1. The reference step at -30 dBm gives the reference gain.
2. The sweep starts 6 dB below the prediction, never below -15 dBm, and rises in 1 dB steps until the gain has fallen 1.5 dB below the reference or 14 steps have run.
3. When its first step is already 0.5 dB or more compressed, the sweep runs once more from 6 dB lower.
4. P1dB is interpolated linearly in compression between the two neighbouring steps that straddle 1 dB. When no step reaches 1 dB, the top step's power is printed with ``p1db_lower_bound = 1``. A first step still 1 dB compressed after the restart fails the run.

A fresh run for each step keeps every step's settling the same and lets the sweep stop early. Each step costs about 3,000 time points, so a sweep of eight to fifteen steps with its reference costs 24,000 to 45,000.

Second-order intercept
----------------------

The iip2 bench drives the block with the stimulus of iip3, two tones at -25 dBm each at RF 2155 and 2165 MHz, and reads its window of 200 ns after the same 1 us of settling. The IM2 product is the difference of the RF tones, 10 MHz, which reaches IF without the LO. ``ebes benches`` renders the deck as ``iip2.sp`` from ``benches/iip2.sp.j2``, and ``benches/post.py iip2`` prints the figures. The plan check holds the IM2 bin to the same rule as an IM3 bin, so no other product up to third order may share it. The review's first plan, RF 2150 and 2170 MHz, is refused because 2·(LO − RF1) lands on its IM2 bin at 20 MHz.

``iip2_dbm`` is P + (Pfund − PIM2), from the lesser fundamental. ``im2_above_floor_db`` is the IM2 product's height above the floor, the median of the quiet bins as for iip3. When the product stands 30 dB or more above the floor, ``iip2_dbm`` is read from it and ``iip2_lower_bound`` is 0.

Below 30 dB the reading is not trusted, and ``iip2_dbm`` is a lower bound, with ``iip2_lower_bound = 1``. The numerical error in the IM2 bin is taken to be no larger than the largest quiet bin of the same run, so the product is at most its reading plus that bin, and IIP2 is computed from that sum. In nine of the ten samples below the largest quiet bin was the one at 20 MHz, which holds the fourth-order product 2·RF2 − 2·RF1, and in every sample it stood 12 to 15 dB above the median, so the bound errs on the low side. A bound is honest against this row, which sets a least value. Refusing the figure instead would fail samples that meet the row by far. In a trial run of ``signoff sim`` at tt on the same layout without mismatch, the IM2 product stood 15.2 dB above the floor and IIP2 read 71.0 dBm, and four of the ten samples below stood 23 to 29 dB above it. Read as they stood, those four gave 57.0 to 63.5 dBm, and the bounds printed for them lie 1.3 to 2.2 dB lower. The floor lay between 73 and 98 nV. At the 40 dBm limit the product would stand about 46 dB above a floor of 80 nV, so the bound applies only above about 56 dBm.

Mismatch
~~~~~~~~

The row iip2 of the locked limits asks for ten samples, and signoff draws them at tt. For each sample it loads the kit's mismatch sections (``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``, ``hbt_typ_mismatch``) in place of the typical ones and sets ``.option seed=N``, with N from 1 to 10 (``--seed S`` moves them to 10,000·S + 1 and on). The kit's subcircuits draw each transistor's width, length, threshold shift and mobility factor, each rppd resistor's sheet resistance, width and length, and each MIM capacitor's area factor, once for each instance, in the order in which the netlist lists the devices. Every row of the specification has to hold in every sample, so the row's worst is the least sample.

Where it runs
~~~~~~~~~~~~~

Ten samples cost about 514,000 time points, which the CI budget cannot hold, so the bench is not in ``signoff/mixer_sg13g2.toml``, which ``make signoff`` runs in CI. ``signoff/stretch/mixer_sg13g2_iip2.toml`` includes that configuration whole and adds the bench. ``make signoff`` reads only ``signoff/*.toml`` and so never finds it. ``make iip2`` builds what ``make signoff`` builds and runs

.. code-block:: text

   signoff sim signoff/stretch/mixer_sg13g2_iip2.toml iip2 -j 3 --out build/signoff/mixer_sg13g2_iip2

which runs the iip2 row alone, with its ten samples, on the reduced block, and writes each sample's deck, log and rawfile and the tables ``spec/table.md`` and ``spec/values.csv`` into ``build/signoff/mixer_sg13g2_iip2``. signoff calls such a run no sign-off. The stretch row gates nothing, so the target fails only when a sample's simulation or post script fails. The configuration is meant for this row alone. A whole ``signoff run`` of it would go by the name ``mixer_sg13g2_iip2``, under which none of the block's rows in ``signoff/pending`` stand.

Trial figures
~~~~~~~~~~~~~

The samples below are one run of the command of ``make iip2`` on the layout of commit 61ce786 and its reduced block, with the bench as first written and not yet committed. The command was run by hand and not through make, because make would have sized the block again from sizer sources that were being changed at the time. Each sample's deck and netlist were checked afterwards to be those of that layout.

.. list-table:: iip2 at tt on the reduced block, ten mismatch samples
   :header-rows: 1

   * - sample
     - ``iip2_dbm``
     - ``iip2_lower_bound``
     - ``im2_above_floor_db``
   * - 1
     - 55.71
     - 1
     - 28.7
   * - 2
     - 59.01
     - 1
     - 26.3
   * - 3
     - 58.84
     - 1
     - 25.4
   * - 4
     - 61.29
     - 1
     - 23.3
   * - 5
     - 50.88
     - 0
     - 35.7
   * - 6
     - 53.48
     - 0
     - 33.8
   * - 7
     - 52.46
     - 0
     - 34.0
   * - 8
     - 47.80
     - 0
     - 36.8
   * - 9
     - 56.57
     - 0
     - 30.4
   * - 10
     - 47.69
     - 0
     - 38.6

The row is met in every sample. The least is sample 10 at 47.69 dBm, 7.7 dB above the limit, and sample 8 lies 0.1 dB above it. The greatest printed value is sample 4's bound, 61.29 dBm. Over the ten printed values the mean is 54.37 dBm and the standard deviation 4.72 dB. Four of them are bounds, so that mean is itself a lower bound. The six read values span 47.69 to 56.57 dBm, with a mean of 51.48 dBm and a standard deviation of 3.44 dB.

The run took 17 minutes 6 seconds of wall time, with three samples at a time on the 8-core host while other work kept its load average near 5, and 43 minutes of processor time. Each sample took 51,368 time points in 225 to 283 s, 4.4 to 5.5 ms a step.

Three checks were run once each on sample 10, the least, outside signoff, with the deck and header that signoff wrote for it.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - settling, the same deck run to 2.2 us and read in windows after 1.0 to 2.0 us
     - IIP2 read 47.60 dBm after 1.0 us and 47.06 dBm after 2.0 us. The fundamentals held within 0.01 dB, while the IM2 product rose by 0.55 dB, steadily from 1.2 us on. The differential DC level still fell by 0.3 to 1.5 uV from one window to the next, and a ramp of 1.5 uV in 200 ns alone puts about 0.24 uV, 3 % of the product, into the 10 MHz bin. After 1 us the figure reads about 0.5 dB high. This run's time points differ from those of the run to 1.2 us, and its window after 1 us read 0.09 dB under signoff's.
   * - slope, the same deck at -30 dBm
     - From -30 to -25 dBm the fundamentals rose 4.99 dB and the IM2 product 10.60 dB, a slope of 2.12. IIP2 read 48.29 dBm at -30 dBm, where the product stood 33.3 dB above the floor.
   * - Magic's netlist, the same deck with Magic's extraction in place of the reduction (review X5)
     - IIP2 read 47.60 dBm on Magic's netlist against 47.69 dBm on the reduction. The IM2 product was 7.05 uV against 6.98 uV, 0.08 dB higher, and the fundamentals agreed within 0.01 dB. The difference is of the size of the numerical spread seen in the settling check, so the couplings that the reduction splits to VSS do not move this figure. The run took 51,368 time points in 46 minutes, about 54 ms a step, on one core of the shared host.

The comparison with Magic's netlist needs the same draw on both netlists. Magic's netlist was the one whose digest the reduced netlist records. The reduction keeps the devices in Magic's order, and ngspice's expanded netlist at seed 10 gave each of the 217 transistors, resistors and capacitors the same drawn values on both netlists. At seed 1 every one of them differed from seed 10.

Figures on the block as sized
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block was then sized again with the switches' conductance at IF, drawn and extracted anew. The samples below are one run of ``make iip2`` on its reduced block, at commit 2dd766f.

.. list-table:: iip2 at tt on the reduced block of commit 2dd766f, ten mismatch samples
   :header-rows: 1

   * - sample
     - ``iip2_dbm``
     - ``iip2_lower_bound``
     - ``im2_above_floor_db``
   * - 1
     - 46.70
     - 0
     - 38.5
   * - 2
     - 55.11
     - 0
     - 31.1
   * - 3
     - 49.75
     - 0
     - 37.2
   * - 4
     - 57.29
     - 1
     - 26.4
   * - 5
     - 54.06
     - 0
     - 30.9
   * - 6
     - 59.65
     - 1
     - 23.7
   * - 7
     - 51.60
     - 0
     - 34.0
   * - 8
     - 59.68
     - 1
     - 24.1
   * - 9
     - 46.52
     - 0
     - 40.3
   * - 10
     - 57.85
     - 1
     - 26.5

The row is met in every sample. The least is sample 9 at 46.52 dBm, 6.5 dB above the limit, and sample 1 reads 46.70 dBm. The greatest printed value is sample 8's bound, 59.68 dBm. Over the ten printed values the mean is 53.82 dBm and the standard deviation 4.99 dB, a lower bound of the mean since four of them are bounds. The six read values span 46.52 to 55.11 dBm, with a mean of 50.62 dBm and a standard deviation of 3.63 dB. The run took 26 minutes of wall time with three samples at a time on cores of their own, while a CI run and other benches used the rest of the 8-core host, and 66 minutes of processor time. Each sample took 51,368 time points. The settling, slope and Magic checks above were not run again on this block.

Netlist of the benches
----------------------

The benches of ``mixer_sg13g2`` run on the block's own extraction, which signoff's ``extracted`` setting names. ``make reduced`` asks signoff for Magic's extraction with resistance and capacitance and reduces it with ``ebes reduce`` into ``build/reduced/mixer_sg13g2.spice``.

- The wiring of VSS is reduced exactly (a Kron reduction of its conductance matrix) to resistors between the VSS port and the pieces of VSS on device terminals that carry current: the sources and drains of the transistors and the ends of the resistors. Every other piece of VSS (the bulk of each device, the body of each resistor, the dummies' gates, the ring and the tap strips) joins the port.
- Couplings between two other nets are summed by pair of nets. A pair under 1 fF goes to VSS at both ends with its whole value, so that each net keeps its capacitance. A larger pair becomes one capacitor of the pair's total between the two pieces that held its largest coupling.
- Devices and the wiring of every other net stay as Magic wrote them.

The reduced netlist records the digest of the netlist that it came from, and a test refuses it when the two differ. signoff holds it to the schematic and to at least half of Magic's capacitance. The project's tests hold it to Magic's netlist.

.. list-table::
   :header-rows: 1

   * - test
     - holds
   * - ``tests/test_extraction.py``
     - the reduction by hand on a small netlist (a star of three ground resistors to its mesh, and pairs of 0.99 and 1.01 fF on each side of the threshold), each net's capacitance within 0.5 %, each pair of 1 fF or more within 1 %, and the resistance from the port to each kept piece within 1 % of Magic's; 8 ohm put in series with one VSS return shows as 8 ohm more after the reduction; a garbled or missing input fails
   * - ``tests/test_extracted.py``
     - the operating point of the reduced block against Magic's at all five corners, the supply current within 0.1 % and each IF pin within 0.5 mV

Figures
-------

The tables are the signoff runs of ``mixer_sg13g2`` and ``mixer_sky130`` inside the fresh-clone CI run of commit 56e2955. ``mixer_sg13g2`` ran on the reduced block and ``mixer_sky130`` on its schematic. The last column is the p1db reference step's gain less cg's gain at the same IF of 20 MHz.

.. list-table:: mixer_sg13g2, after extraction
   :header-rows: 1

   * - corner
     - cg, dB
     - iip3, dBm
     - p1db, dBm
     - idd, mA
     - IF common mode, V
     - reference less cg at 20 MHz, dB
   * - tt
     - 4.79
     - 9.80
     - -0.37
     - 5.33
     - 0.825
     - 0.003
   * - ss_hot
     - 3.02
     - 9.46
     - -0.85
     - 5.24
     - 0.739
     - 0.003
   * - ff_cold
     - 5.03
     - 9.76
     - 0.84
     - 5.36
     - 0.973
     - 0.004
   * - ss_cold
     - 5.89
     - 5.39
     - -4.81
     - 5.49
     - 0.664
     - 0.005
   * - ff_hot
     - 3.58
     - 9.19
     - -1.16
     - 5.05
     - 0.694
     - 0.003
   * - limit
     - at least 2
     - at least 0
     - at least -5
     - at most 10
     -
     - within 0.1

Every binding row is met at every corner. The least margins are 1.02 dB of cg at ss_hot, 5.39 dB of iip3 and 0.19 dB of p1db at ss_cold, and 4.51 mA of current at ss_cold. The p1db margin is thin. On the schematic the review found P1dB at ss_cold at -3.55 dBm, so the extraction costs about 1.3 dB there, and the sizer predicts -2.63 dBm with ideal switches. No sweep restarted or ended at a lower bound, and the larger IM3 product stood 37 to 48 dB above the floor. At ss_hot the reduced block gave cg 3.019 dB in a run with the project's own header and Magic's netlist 3.018 dB in the same deck (review X4).

The mirrored layout of commit 99640f8 gave the figures below in one signoff run of ``mixer_sg13g2`` on its reduced block, on the 8-core host while other work shared it. Every binding row is met at every corner after extraction. The least margins are 1.01 dB of cg at ss_hot, 5.20 dB of iip3 and 0.37 dB of p1db at ss_cold, and 4.47 mA of current at ss_cold.

.. list-table:: mixer_sg13g2 on the mirrored layout, after extraction
   :header-rows: 1

   * - corner
     - cg, dB
     - iip3, dBm
     - p1db, dBm
     - idd, mA
   * - tt
     - 4.77
     - 9.35
     - -0.45
     - 5.40
   * - ss_hot
     - 3.01
     - 9.16
     - -0.82
     - 5.32
   * - ff_cold
     - 4.98
     - 9.14
     - 0.88
     - 5.43
   * - ss_cold
     - 5.69
     - 5.20
     - -4.63
     - 5.53
   * - ff_hot
     - 3.63
     - 8.91
     - -1.18
     - 5.12

The block as sized with the switches' conductance at IF and with the extraction's cost in the sizer's balance (``doc/mixer_sizer.rst``) gave the figures below in one signoff run of ``mixer_sg13g2`` on its reduced block, on the tree committed as 2dd766f, on the 8-core host while other work shared it. Every binding row is met at every corner after extraction. The least margins are 0.90 dB of cg at ss_hot, 5.15 dB of iip3 and 0.50 dB of p1db at ss_cold, and 4.15 mA of current at ss_cold. The same block sized before the extraction's cost entered the balance, with loads of 1.58 um, read P1dB at ss_cold at -5.0003 dBm and missed the row.

.. list-table:: mixer_sg13g2 as sized again, after extraction
   :header-rows: 1

   * - corner
     - cg, dB
     - iip3, dBm
     - p1db, dBm
     - idd, mA
     - nf_dsb, dB
   * - tt
     - 4.60
     - 9.17
     - -0.47
     - 5.68
     - 6.87
   * - ss_hot
     - 2.90
     - 9.16
     - -0.79
     - 5.59
     - 8.28
   * - ff_cold
     - 4.85
     - 8.76
     - 0.65
     - 5.72
     - 6.27
   * - ss_cold
     - 5.61
     - 5.15
     - -4.50
     - 5.85
     - 6.32
   * - ff_hot
     - 3.43
     - 9.15
     - -0.96
     - 5.37
     - 8.44

.. list-table:: mixer_sky130, on the schematic
   :header-rows: 1

   * - corner
     - cg, dB
     - iip3, dBm
     - p1db, dBm
     - idd, mA
     - IF common mode, V
     - reference less cg at 20 MHz, dB
   * - tt
     - 6.93
     - 10.01
     - 0.04
     - 5.43
     - 0.992
     - 0.002
   * - ss_hot
     - 4.15
     - 8.53
     - -0.90
     - 5.35
     - 0.906
     - 0.003
   * - ff_cold
     - 7.54
     - 10.44
     - 0.74
     - 5.61
     - 1.280
     - 0.002
   * - ss_cold
     - 8.20
     - 8.18
     - -2.71
     - 5.35
     - 0.738
     - 0.002
   * - ff_hot
     - 6.22
     - 5.23
     - -4.13
     - 5.38
     - 0.664
     - 0.004

The SKY130 rows are stretch rows, and all four are met at every corner on the schematic. signoff counts a configuration with no binding row as unmeasured, which stands in ``signoff/pending``. In one signoff run of ``mixer_sky130`` on the tree committed as 2dd766f, with the switches of the design as sized again, all five stretch rows, nf_dsb among them, were met at every corner, the least margins 3.06 dB of cg at ss_hot, 5.95 dB of iip3 and 1.26 dB of p1db at ff_hot, 4.40 mA of current at ff_cold and 1.22 dB of nf_dsb at ss_hot.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - iip3 settles for 1 us before its window, not 20 ns
     - The LO starts from an operating point taken without it, and its own shift of the gate bias settles with the slowest common-mode mode of the bias network, 592 to 859 ns by the sizer's prediction for the SG13G2 design. The fundamentals drift over the window and leak into the IM3 bins 10 MHz away. On the SG13G2 schematic IIP3 read 9.20, 9.66 and 6.66 dBm after 20 ns at tt, ss_hot and ss_cold, and 10.82, 10.80 and 6.91 dBm after 1 us, against 10.90, 10.84 and 6.95 dBm after 3 us. After 20 ns the larger IM3 product rose 2.2 dB a dB from -30 to -25 dBm at tt, and after 1 us 3.0. These are one run each of the iip3 deck with the project's own header, on the design that commit 56e2955 sizes, made while the bench was written.
   * - the decks state reltol and set vntol to 10 nV
     - See Conventions.
   * - the floor is the median of the quiet bins
     - See Frequency plans.
   * - each p1db step is a run of its own from the operating point
     - The plan's sweep has an early stop that a single deck cannot make. At ss_cold the review found a sweep held in one transient and fresh steps within 0.031 dB of each other at every step.
   * - the benches of SG13G2 run on the block's own reduction of Magic's extraction
     - A step of Magic's netlist cost 57 ms and the reduction's about 3 ms in the side-by-side run of ``doc/ci_budget.rst``.
   * - a test holds the renderer to designs whose slowest bias mode is at most 860 ns
     - 1 us of settling was shown for modes up to 859 ns, the SG13G2 design's at ss_cold. A slower design must have the settle test run again.
   * - iip2 settles for 1 us, so its run takes 1.2 us and not 220 ns
     - After 20 ns the review read the 10 MHz bin with an error of -3.8 to +6.8 dB at the 40 dBm limit (review G8). The same renderer's bound on the slowest bias mode holds for iip2.
   * - iip2 runs outside CI, from a configuration of its own
     - Ten samples of 1.2 us cost about 514,000 time points, where the plan's table counts 94,000, and took 17 minutes on three cores (see Second-order intercept).
   * - iip2 is printed as a lower bound when its product stands less than 30 dB above the floor
     - The IM2 product of a well-matched sample stands close to the floor, and the row sets a least value. See Second-order intercept.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - holds
   * - ``tests/test_benches.py``
     - the DFT on waveforms of known amplitude, on uneven time points; the plan checks, with a window off the grid, an image and a second-order product on a fundamental bin, the review's colliding iip2 plan and a product folded from a negative frequency, each refused; cg, iip3 and idd by hand on synthetic waveforms, with the lesser tone, the lesser fundamental and the larger product picked in both orders; the floor rule just past 30 dB each way and against broadband noise; a missing, truncated or short rawfile and a missing vector, which fail the post script; the sweep on a known compression law, its restart just under and over 0.5 dB, a sweep compressed after its restart, one that never compresses, and one whose gain rises first; the power of a p1db step and of the rendered tones; the CG prediction's tolerance just past 1.5 dB each way
   * - ``tests/test_iip2.py``
     - the iip2 plan, a plan whose IM2 bin holds the IM3 product 2·RF1 − RF2 − LO, which is refused, and RF1 − RF2 taken as the same product as RF2 − RF1; the rendered deck's tones and stop time; IIP2 by hand on a synthetic waveform with the lesser fundamental picked in both orders; the product 29.9 and 30.1 dB above the floor, a bound and a reading; a run with no two-tone response; a missing, truncated, short, garbled or not-a-number rawfile and a missing vector, which fail the post script; the CI configuration without the bench and the stretch one with it, which ``signoff validate`` accepts
   * - ``tests/test_bench_runs.py``
     - on the schematic: cg and a p1db step at the predicted P1dB after 20 ns against 1 us at ss_cold and ff_cold within 0.05 dB; iip3 after 1 us against 3 us at tt and ff_cold within 0.15 dB; iip3 against half the step at tt and against reltol 1e-5 at tt and ss_cold within 0.5 dB; the 3:1 slope of the upper IM3 product from -30 to -25 dBm at tt within 0.15; the p1db reference step against cg's 20 MHz tone within 0.1 dB at every corner of both kits
   * - ``tests/test_mixer_figures.py``
     - the sizer's P1dB and IIP3 against the p1db sweep and the iip3 bench on the schematic, at the corner of least predicted P1dB, within 1.5 and 2 dB
   * - ``make test-cg-prediction``
     - ``benches/cg_prediction.py`` runs the cg bench on the schematic of both kits at every corner and fails, printing "CG prediction", where the simulated CG lies more than 1.5 dB from the sizer's. ``tests/faults/drop_two_over_pi.patch`` drops the 2/π term of the gain equation, and the fault drop_two_over_pi of ``signoff/mixer_sg13g2.toml`` runs this target on it.
   * - ``tests/test_lo_swap.py``
     - the LO swap of ``tests/faults/swap_lo_on_one_pair.patch`` drawn, extracted and reduced as ``make reduced`` does, whose cg at tt must fall under 2 dB; it stands in for the fault swap_lo_cg, which signoff cannot run on an own extraction (``signoff/pending``)

Two cases stand as listed misses. The CG prediction misses at SKY130 ff_hot, and iip3 after 1 us lay 0.19 dB from 3 us at ff_cold in one run against a tolerance of 0.15 dB. The first has its cause in the sizer. The switch quad's output conductance at IF loads RL, and the prediction leaves it out; a diagnosis run once on these designs and not kept measured it at 0.83 mS at SKY130 ff_hot (``doc/mixer_sizer.rst``). The second is of the order of the bench's numerical spread, since in the review's runs it read IIP3 about 0.35 dB under a run at reltol 1e-5 (review G3).
