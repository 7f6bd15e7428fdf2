Crossings study of the mixer
============================

The specification holds the mixer over an operating range: VDD at the kit's nominal ±10 %, junction temperature from -40 to 125 °C, and the process extremes and the resistor and capacitor extremes of each kit. The five signoff corners of each limits file cover four crossings of these extremes. The crossings study runs the long form of the cg bench and the idd bench once at every crossing, outside CI, and judges each crossing against the rows of the limits file that these two benches measure. ``benches/crossings.py`` runs one kit, and ``make crossings`` runs both.

Crossings
---------

The script derives the list from the limits file and the kit module and types none of it.

- The transistor extremes are the processes of the limits file's corners other than tt, which are ss and ff on both kits, and the skewed processes that the next section adds.
- The resistor and capacitor extremes are the kit module's ``passive_corners`` other than typ. Every pair of a resistor and a capacitor extreme that the module's ``model_lines`` loads is crossed.
- The temperatures are the least and the greatest of the limits file's corners.
- The supplies are the least and the greatest of the limits file's corners. The script refuses a limits file whose supplies are not the kit module's ``vdd_nominal`` ±10 %.

The SKY130 module refuses a typical resistor beside an extreme capacitor and the reverse, but the kit holds a rescap file for every pairing of low and high, and the module loads each of them. Its resistor and capacitor extremes are therefore crossed independently, as SG13G2's are. The kit's sf and fs are crossed on SKY130 and left out on SG13G2, for the reason below.

.. list-table::
   :header-rows: 1

   * - kit
     - processes
     - resistor and capacitor pairs
     - temperatures
     - supplies
     - crossings
   * - SG13G2
     - ss, ff
     - bcs or wcs each, 4 pairs
     - -40 and 125 °C
     - 1.08 and 1.32 V
     - 32
   * - SKY130
     - ss, ff, sf, fs
     - low or high each, 4 pairs
     - -40 and 125 °C
     - 1.62 and 1.98 V
     - 64

A crossing is named by its settings, for example ``ss_res_bcs_cap_wcs_125C_1.08V``. Four crossings of each kit are signoff corners (ss_hot, ff_cold, ss_cold and ff_hot), and the script marks them. The tt corner is not a crossing.

Skewed processes
~~~~~~~~~~~~~~~~

The mixer is built of NMOS devices only (the input pair, the switch quad, the replica and the dummies), so only the NMOS part of a skewed process reaches it.

On SG13G2 the section ``mos_sf`` of the kit's low-voltage MOS corner library sets every ``sg13_lv_nmos`` parameter halfway between ``mos_tt`` and ``mos_ss``, and ``mos_fs`` halfway between ``mos_tt`` and ``mos_ff``. One ngspice dc sweep of a 10 um by 0.13 um ``sg13_lv_nmos`` at VGS 0.7 V, VDS 0.5 V and 27 °C, run for this page, gave the drain currents of the table below. sf and fs lie inside the span of ss and ff, and the study leaves them out.

On SKY130 the combined library's continuous parameter files move ``nfet_01v8`` further in sf and fs than in ff and ss. sf lowers its threshold by 27 mV and raises its mobility by 5 % and its saturation velocity by 15 %, against 15 mV, 2 % and 10 % for ff, and fs moves each the other way. ss and ff also change the oxide thickness and the drawn dimensions, which sf and fs leave at typical. The same sweep of a 1 um by 0.15 um ``nfet_01v8`` at VGS 0.9 V, VDS 0.5 V and 27 °C puts sf above ff and fs below ss. At this bias sf is a faster NMOS than ff and fs a slower one than ss, so both are crossed. The locked corner set of mixer_sky130 holds neither.

.. list-table::
   :header-rows: 1

   * - device
     - ss
     - sf
     - tt
     - fs
     - ff
   * - SG13G2 ``sg13_lv_nmos``, 10 um by 0.13 um, VGS 0.7 V
     - 0.433 mA
     - 0.533 mA
     - 0.647 mA
     - 0.783 mA
     - 0.936 mA
   * - SKY130 ``nfet_01v8``, 1 um by 0.15 um, VGS 0.9 V
     - 17.3 uA
     - 43.8 uA
     - 26.5 uA
     - 13.7 uA
     - 38.4 uA

Benches
-------

The long form of cg follows the plan's section Continuous integration. It adds a third RF tone, at IF 1 MHz, to the two tones of the cg bench and reads all three over a window of 2140 LO periods after the cg bench's settling, as the table below gives. Each tone is at -30 dBm, and the step is the benches' twentieth of the LO period. ``Plan.check()`` accepts the plan: the LO and every tone hold whole periods in the window, and no product of first or second order shares a 1 MHz bin with a fundamental. The nearest second-order products to the IF 1 MHz tone lie at 2 MHz.

.. list-table::
   :header-rows: 1

   * - bench
     - RF tones
     - IF
     - settling and window
     - figures
   * - long cg
     - 2110, 2139 and 2160 MHz
     - 30, 1 and 20 MHz
     - 20 ns, 1 us
     - ``cg_db``, the least gain of the three tones, and ``cg_if1_db``, ``cg_if20_db`` and ``cg_if30_db``
   * - idd
     - none, the LO alone
     - none
     - 10 ns, 50 ns
     - ``idd_ma`` and ``if_cm_v``

Both decks are rendered from the kit's sized json by ``benches.render``, the long cg from the cg template, and run with the project's own header (``benches.own_deck``) at the crossing's process, resistor and capacitor corners, temperature and supply. SG13G2 runs on the block's reduced extraction, ``build/reduced/mixer_sg13g2.spice``, and SKY130 on its schematic netlist, ``build/views/mixer_sky130.spice``. The script copies the netlist into its output folder before the first run, so that every crossing runs on the same netlist while the build may replace it. Each ngspice run is single-threaded in a folder of its own. The decks draw no random numbers, so no seed bears on them. A run that has not ended after an hour fails its crossing, as a guard against a hung run; the study itself is bounded by its count of runs, two a crossing.

Judging
-------

The rows are those of the limits file whose figure comes from cg or idd: cg (``cg.cg_db``, a minimum) and current (``idd.idd_ma``, a maximum). Their limits are read from the file. Both rows are binding on mixer_sg13g2 and stretch on mixer_sky130, and the study judges them alike on both kits. ``cg_db`` of the long form is the least of three tones, where the signoff bench takes the lesser of two.

.. list-table::
   :header-rows: 1

   * - verdict
     - when
   * - pass
     - every row holds. A figure equal to its limit holds.
   * - miss
     - a row fails.
   * - collapsed
     - the block has stopped working: ``cg_db`` lies 6 dB or more under the cg row's minimum, half the voltage gain that the row asks for, or ``if_cm_v`` lies at or below the switch sources. The switch-source level is the highest drain voltage of the input pair that the sizer predicts over the kit's signoff corners, 0.395 V on SG13G2 and 0.299 V on SKY130. A collapsed crossing lists its misses as well.
   * - error
     - a run failed, or a figure that the judging needs is missing or not a finite number.

The script exits with status 1 unless every crossing passes, after it has written its results.

Running the study
-----------------

``make crossings`` runs both kits after the sized json, the views and the reduced extraction are up to date. ``make crossings CROSSINGS_KITS=sky130`` runs one kit. The script takes the options below.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - ``--kit``
     - sg13g2 or sky130
     - none, required
   * - ``--jobs``
     - ngspice runs at once, one crossing a job
     - 4
   * - ``--out``
     - folder of the runs and results
     - ``build/crossings/KIT``

The output folder holds the netlist copy, a folder of runs for each crossing, and two results.

- ``crossings.csv`` has a line for each crossing: its settings, the signoff corner it is, if any, the figures, the verdict and its reasons, and the ngspice core time of each run.
- ``summary.txt`` names the commit, the hashes of the sized json, the netlist and, for SG13G2, the layout, then the count of each verdict, the worst crossing for each row and for ``if_cm_v``, the signoff corners found, every crossing that does not pass, the time of the study and the table of results.

Results
-------

Each kit was run twice. The first run, with 4 jobs on commit 9fa3e89 and the working tree of that day, ran SG13G2 on the reduced extraction of a draft of the mirrored layout and SKY130 on its schematic netlist. The second, with 6 jobs pinned to cores 2 to 7 while a CI run used cores 0 and 1, ran SG13G2 on the reduced extraction of the mirrored layout of commit 99640f8 and SKY130 on the same schematic. The draft and the committed layout reduce to the same netlist (sha256 87f4e4038cb9…, sized json 3710d091494a…), and the SKY130 netlist was 1fdb32b5d21e… (sized json 4ceb541c7a2f…) in both. The second run gave every figure of the tables below to the last digit that they show.

Every crossing of both kits passed both rows, and none collapsed.

- On SG13G2 the least CG lies at ff, res bcs, cap bcs, 125 °C and 1.08 V, which is not a signoff corner. It is 0.29 dB under the least CG of the four signoff corners among the crossings, found at ss_hot, and 0.71 dB over the row. Five crossings give less CG than ss_hot: the four ff crossings at 125 °C with bcs resistors, and ss with bcs resistors and capacitors at 125 °C and 1.08 V. The plan takes slow, hot transistors with low-resistance passives as the corner of least CG, but on this layout fast, hot transistors with the same passives give less.
- On SG13G2 the greatest current lies at ss, res bcs, cap bcs, -40 °C and 1.32 V, and not at ff_cold, which the limits file names as the corner of most current. The least IF common mode lies at ss, res wcs, cap bcs, -40 °C and 1.08 V, within 1 mV of ss_cold, and not at ff_hot, which the file names as the corner of lowest IF common mode. Both figures stand far from any row.
- On SKY130 the least CG lies at ss_hot, the greatest current at ff_cold and the least IF common mode at ff_hot, and a crossing that differs from ff_hot in its capacitor alone gives the same IF common mode to the millivolt. No sf or fs crossing sets a worst figure.
- The gains at IF 1, 20 and 30 MHz of a crossing lie within 0.02 dB of each other on both kits. The tone at IF 20 MHz gives the least gain at every SG13G2 crossing and at 62 of the 64 SKY130 crossings.

.. list-table::
   :header-rows: 1

   * - run
     - kit
     - crossings
     - ngspice runs
     - core time
     - long cg, one crossing
     - idd, one crossing
     - wall time
   * - first, 4 jobs
     - SG13G2, reduced extraction
     - 32
     - 64
     - 9,978 s
     - 217 to 361 s
     - 12 to 24 s
     - 3,048 s
   * - first, 4 jobs
     - SKY130, schematic
     - 64
     - 128
     - 806 s
     - 8 to 15 s
     - 0.8 to 1.8 s
     - 276 s
   * - second, 6 jobs
     - SG13G2, reduced extraction
     - 32
     - 64
     - 9,407 s
     -
     -
     - 1,698 s
   * - second, 6 jobs
     - SKY130, schematic
     - 64
     - 128
     - 655 s
     -
     -
     - 115 s

The core time is the user and system time of the ngspice processes. The host's 8 cores were shared with other work during the first run, with a load average between 4.5 and 16.5 during the SG13G2 part, so its core times include the slowdown of a crowded host.

The least-gain crossing of SG13G2 is held in CI. ``tests/test_crossings.py`` runs the short cg bench there on the reduced block and holds it to the cg row.

SG13G2
~~~~~~

=======  ===  ===  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======
process  res  cap  temp (°C)  VDD (V)  signoff  CG worst (dB)  IF 1 MHz (dB)  IF 20 MHz (dB)  IF 30 MHz (dB)  idd_ma  if_cm_v  verdict
=======  ===  ===  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======
ff       bcs  bcs  -40        1.08     --       4.78           4.78           4.78            4.79            5.39    0.740    pass
ff       bcs  bcs  -40        1.32     ff_cold  4.95           4.96           4.95            4.96            5.43    0.977    pass
ff       bcs  bcs  125        1.08     --       2.71           2.72           2.71            2.73            5.17    0.752    pass
ff       bcs  bcs  125        1.32     --       2.93           2.93           2.93            2.94            5.23    0.988    pass
ff       bcs  wcs  -40        1.08     --       4.82           4.83           4.82            4.83            5.39    0.740    pass
ff       bcs  wcs  -40        1.32     --       4.99           5.00           4.99            5.01            5.43    0.977    pass
ff       bcs  wcs  125        1.08     --       2.75           2.76           2.75            2.77            5.16    0.752    pass
ff       bcs  wcs  125        1.32     --       2.97           2.97           2.97            2.98            5.23    0.988    pass
ff       wcs  bcs  -40        1.08     --       5.58           5.59           5.58            5.59            5.33    0.684    pass
ff       wcs  bcs  -40        1.32     --       5.90           5.91           5.90            5.91            5.38    0.921    pass
ff       wcs  bcs  125        1.08     ff_hot   3.62           3.62           3.62            3.63            5.12    0.697    pass
ff       wcs  bcs  125        1.32     --       3.92           3.92           3.92            3.93            5.19    0.932    pass
ff       wcs  wcs  -40        1.08     --       5.62           5.63           5.62            5.63            5.33    0.685    pass
ff       wcs  wcs  -40        1.32     --       5.94           5.95           5.94            5.96            5.38    0.921    pass
ff       wcs  wcs  125        1.08     --       3.66           3.66           3.66            3.67            5.12    0.697    pass
ff       wcs  wcs  125        1.32     --       3.96           3.97           3.96            3.97            5.19    0.932    pass
ss       bcs  bcs  -40        1.08     --       5.06           5.07           5.06            5.08            5.62    0.725    pass
ss       bcs  bcs  -40        1.32     --       5.39           5.40           5.39            5.40            5.67    0.962    pass
ss       bcs  bcs  125        1.08     --       2.96           2.97           2.96            2.98            5.32    0.743    pass
ss       bcs  bcs  125        1.32     --       3.22           3.23           3.22            3.24            5.38    0.978    pass
ss       bcs  wcs  -40        1.08     --       5.10           5.11           5.10            5.11            5.61    0.726    pass
ss       bcs  wcs  -40        1.32     --       5.43           5.44           5.43            5.44            5.66    0.963    pass
ss       bcs  wcs  125        1.08     ss_hot   3.00           3.01           3.00            3.02            5.32    0.743    pass
ss       bcs  wcs  125        1.32     --       3.26           3.27           3.26            3.28            5.38    0.979    pass
ss       wcs  bcs  -40        1.08     --       5.64           5.65           5.64            5.66            5.54    0.669    pass
ss       wcs  bcs  -40        1.32     --       6.32           6.33           6.32            6.33            5.60    0.904    pass
ss       wcs  bcs  125        1.08     --       3.75           3.75           3.75            3.76            5.26    0.686    pass
ss       wcs  bcs  125        1.32     --       4.20           4.21           4.20            4.22            5.33    0.921    pass
ss       wcs  wcs  -40        1.08     ss_cold  5.68           5.69           5.68            5.70            5.53    0.670    pass
ss       wcs  wcs  -40        1.32     --       6.36           6.37           6.36            6.37            5.60    0.904    pass
ss       wcs  wcs  125        1.08     --       3.78           3.79           3.78            3.80            5.26    0.686    pass
ss       wcs  wcs  125        1.32     --       4.24           4.25           4.24            4.26            5.33    0.921    pass
=======  ===  ===  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======

SKY130
~~~~~~

=======  ====  ====  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======
process  res   cap   temp (°C)  VDD (V)  signoff  CG worst (dB)  IF 1 MHz (dB)  IF 20 MHz (dB)  IF 30 MHz (dB)  idd_ma  if_cm_v  verdict
=======  ====  ====  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======
ff       low   low   -40        1.62     --       7.21           7.21           7.21            7.21            5.52    0.930    pass
ff       low   low   -40        1.98     ff_cold  7.54           7.54           7.54            7.54            5.61    1.280    pass
ff       low   low   125        1.62     --       5.54           5.54           5.54            5.54            5.45    0.889    pass
ff       low   low   125        1.98     --       5.94           5.95           5.94            5.95            5.53    1.239    pass
ff       low   high  -40        1.62     --       7.27           7.27           7.27            7.27            5.52    0.930    pass
ff       low   high  -40        1.98     --       7.59           7.60           7.59            7.59            5.61    1.280    pass
ff       low   high  125        1.62     --       5.60           5.60           5.60            5.60            5.45    0.889    pass
ff       low   high  125        1.98     --       6.01           6.01           6.01            6.01            5.53    1.239    pass
ff       high  low   -40        1.62     --       8.18           8.19           8.18            8.18            5.45    0.718    pass
ff       high  low   -40        1.98     --       8.69           8.70           8.69            8.69            5.54    1.062    pass
ff       high  low   125        1.62     --       6.16           6.16           6.16            6.16            5.38    0.664    pass
ff       high  low   125        1.98     --       7.12           7.12           7.12            7.12            5.47    1.007    pass
ff       high  high  -40        1.62     --       8.24           8.24           8.24            8.24            5.45    0.718    pass
ff       high  high  -40        1.98     --       8.75           8.75           8.75            8.75            5.54    1.063    pass
ff       high  high  125        1.62     ff_hot   6.22           6.22           6.22            6.22            5.38    0.664    pass
ff       high  high  125        1.98     --       7.18           7.18           7.18            7.18            5.47    1.007    pass
ss       low   low   -40        1.62     --       6.95           6.95           6.95            6.95            5.40    0.949    pass
ss       low   low   -40        1.98     --       7.16           7.16           7.16            7.16            5.44    1.303    pass
ss       low   low   125        1.62     ss_hot   4.15           4.15           4.15            4.15            5.35    0.906    pass
ss       low   low   125        1.98     --       4.52           4.53           4.52            4.53            5.40    1.259    pass
ss       low   high  -40        1.62     --       7.01           7.01           7.01            7.01            5.40    0.949    pass
ss       low   high  -40        1.98     --       7.21           7.22           7.21            7.21            5.44    1.303    pass
ss       low   high  125        1.62     --       4.22           4.22           4.22            4.22            5.35    0.906    pass
ss       low   high  125        1.98     --       4.59           4.59           4.59            4.59            5.40    1.259    pass
ss       high  low   -40        1.62     --       8.14           8.14           8.14            8.14            5.35    0.737    pass
ss       high  low   -40        1.98     --       8.52           8.52           8.52            8.52            5.40    1.089    pass
ss       high  low   125        1.62     --       4.80           4.81           4.80            4.81            5.29    0.683    pass
ss       high  low   125        1.98     --       5.87           5.88           5.87            5.88            5.36    1.031    pass
ss       high  high  -40        1.62     ss_cold  8.20           8.20           8.20            8.20            5.35    0.738    pass
ss       high  high  -40        1.98     --       8.57           8.57           8.57            8.57            5.40    1.089    pass
ss       high  high  125        1.62     --       4.87           4.88           4.87            4.87            5.29    0.683    pass
ss       high  high  125        1.98     --       5.94           5.94           5.94            5.94            5.36    1.031    pass
sf       low   low   -40        1.62     --       7.15           7.15           7.15            7.15            5.48    0.938    pass
sf       low   low   -40        1.98     --       7.40           7.40           7.40            7.40            5.54    1.290    pass
sf       low   low   125        1.62     --       4.98           4.98           4.98            4.98            5.42    0.894    pass
sf       low   low   125        1.98     --       5.37           5.37           5.37            5.37            5.49    1.246    pass
sf       low   high  -40        1.62     --       7.20           7.20           7.20            7.20            5.47    0.938    pass
sf       low   high  -40        1.98     --       7.45           7.46           7.45            7.45            5.54    1.290    pass
sf       low   high  125        1.62     --       5.04           5.05           5.04            5.05            5.42    0.894    pass
sf       low   high  125        1.98     --       5.43           5.43           5.43            5.43            5.49    1.246    pass
sf       high  low   -40        1.62     --       8.25           8.25           8.25            8.25            5.42    0.725    pass
sf       high  low   -40        1.98     --       8.67           8.67           8.67            8.67            5.49    1.074    pass
sf       high  low   125        1.62     --       5.69           5.69           5.69            5.69            5.36    0.669    pass
sf       high  low   125        1.98     --       6.63           6.63           6.63            6.63            5.44    1.015    pass
sf       high  high  -40        1.62     --       8.31           8.31           8.31            8.31            5.42    0.725    pass
sf       high  high  -40        1.98     --       8.72           8.72           8.72            8.72            5.49    1.074    pass
sf       high  high  125        1.62     --       5.75           5.76           5.75            5.76            5.36    0.669    pass
sf       high  high  125        1.98     --       6.69           6.70           6.69            6.69            5.44    1.015    pass
fs       low   low   -40        1.62     --       7.03           7.03           7.03            7.03            5.43    0.943    pass
fs       low   low   -40        1.98     --       7.29           7.29           7.29            7.29            5.50    1.295    pass
fs       low   low   125        1.62     --       4.79           4.80           4.79            4.80            5.37    0.901    pass
fs       low   low   125        1.98     --       5.19           5.19           5.19            5.19            5.43    1.253    pass
fs       low   high  -40        1.62     --       7.08           7.09           7.08            7.09            5.43    0.943    pass
fs       low   high  -40        1.98     --       7.34           7.34           7.34            7.34            5.49    1.295    pass
fs       low   high  125        1.62     --       4.86           4.86           4.86            4.86            5.37    0.902    pass
fs       low   high  125        1.98     --       5.25           5.25           5.25            5.25            5.43    1.253    pass
fs       high  low   -40        1.62     --       8.11           8.11           8.11            8.11            5.38    0.731    pass
fs       high  low   -40        1.98     --       8.55           8.56           8.55            8.55            5.45    1.080    pass
fs       high  low   125        1.62     --       5.38           5.38           5.38            5.38            5.31    0.678    pass
fs       high  low   125        1.98     --       6.45           6.45           6.45            6.45            5.39    1.024    pass
fs       high  high  -40        1.62     --       8.16           8.16           8.16            8.16            5.38    0.731    pass
fs       high  high  -40        1.98     --       8.61           8.61           8.61            8.61            5.45    1.080    pass
fs       high  high  125        1.62     --       5.44           5.45           5.44            5.45            5.31    0.678    pass
fs       high  high  125        1.98     --       6.51           6.52           6.51            6.51            5.39    1.024    pass
=======  ====  ====  =========  =======  =======  =============  =============  ==============  ==============  ======  =======  =======

Limits of the study
-------------------

- Each figure is taken at the ends of each range only. A figure whose worst lies inside a range, at typical passives or at a middle temperature, is not seen.
- Only the cg and current rows are judged. IIP3, P1dB and the noise figure are not run at the crossings, and the plan's 3 us noise record is not part of this script.
- The switch-source level of the collapse rule comes from the sizer's predictions at the signoff corners on the schematic, not from the crossing's own run, so it flags a collapse late. The 6 dB of the CG rule is a chosen value. A crossing short of either rule but far down on gain shows as a miss.
- The temperatures come from the limits file's corners alone, since neither the limits file nor the kit module states the temperature range as such. A limits file whose corners span less than -40 to 125 °C would narrow the study without a message. The supplies are held to the kit module's nominal.
- The long cg deck is rendered from the cg template, whose comment above the RF sources still names two tones.
- The long form keeps cg's 20 ns of settling, and the settle test covers only the 100 ns window of the short form. A test of the script holds the long form's gains at IF 20 and 30 MHz to the short bench's within 0.1 dB at one SKY130 crossing (ss_hot), and no crossing of SG13G2 was checked that way.
- The summary records the hashes of the layout and of the netlist, and notes a layout newer than the netlist, but cannot prove that the netlist was extracted from that layout.
