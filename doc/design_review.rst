Design review
=============

The plan was read for faults before any design work, from the requirements and the plan alone. This page keeps each finding with its severity, the change made to the plan, and the test or run that covers it. Where nothing covers a finding yet, the entry says so and names the part that will bring the check. Those parts stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The filter's dc_gain and current rows read figures of the trim bench, but the plan printed them from a separate ac bench that cannot know the code chosen for each corner and sample. Both binding rows would fail everywhere with no figure.
     - high
     - The trim bench prints dc_gain_db at the chosen code and idd_ma at code 15.
     - Nothing yet. The filter's trim bench brings it, and the filter rows stand as pending.
   * - R2
     - A pending row for a whole check hides every row under it, so a met row could fail again unseen while another row of the same check is still open.
     - medium
     - Pending rows name single items, the project narrows its copy as items pass, and the locked list is narrowed at each review.
     - ``signoff lock`` and ``signoff run`` on every configuration in ``make check``. signoff fails a pending row under which nothing fails, and this release removed the rows for drc, lvs, pex, rebuilt, the LVS half of the LO swap fault and the two unmeasured stretch rows on that ground.
   * - R3
     - A noise figure read from one DFT bin of a short trnoise record has a spread of several dB and a low bias, and switch noise sized at the crossing point is overstated.
     - high
     - Average at least 75 bins over IF 1 to 26 MHz of a 3 us record, scale each switch's source by its instantaneous conductance, and hold the estimator to .noise on a static case within 1 dB.
     - Nothing yet. The noise bench brings it (``ebes:bench:nf_dsb``).
   * - R4
     - A compression sweep in 2 dB steps with bisection cannot run in one deck and costs about 21 transients a corner.
     - medium
     - One transient with the RF amplitude stepped by 1 dB every 200 ns, read by a post script. The plan's later revision runs each step as 20 ns of settling and a 50 ns window, and the bench runs each step as a transient of its own from the operating point, so that the sweep can stop early.
     - The p1db command bench, ``benches/p1db.py``, at every corner of both mixer configurations, and ``tests/test_benches.py``, which holds the sweep to a known compression law (its P1dB within 0.15 dB, the first call at -30 dBm, the early stop). See also S3 and ``doc/mixer_benches.rst``.
   * - R5
     - A view writer that writes straight into the committed copy makes the rebuilt check compare a file with itself.
     - medium
     - ``ebes views`` writes under build/views, only ``make views`` refreshes xschem/ and netlist/, and each rebuilt entry compares the two.
     - The rebuilt entries of ``signoff/mixer_sg13g2.toml`` and the planted fault ``edit_committed_netlist``, which edits the committed netlist and must fail rebuilt.
   * - R6
     - A supply divider on the switch gates cannot keep the input pair and the switches saturated from ss_cold to ff_hot at 1.08 V, and a single diode replica misses the input pair's current through its drain voltage.
     - high
     - Bias the input pair and the switch gates from a replica of one half stack fed by IBIAS, solved by the sizer at ss_cold and ff_hot.
     - ``tests/test_mixer_bias.py`` on the schematic of the sized block of both kits at all five corners: M1's current against the replica ratio times IBIAS within 5 %, 50 mV of VDS less VDSAT on M1 to M6, MR1 and MR3, and the sizer's current and IF common mode with the LO held against .op and with the LO running against a transient, each within 5 %. The replica is the one of the third and fourth reviews below, on a gm/ID table of its own finger width since the review of the wide fingers.
   * - R7
     - The mixer's IF common mode lies outside the input range of a directly connected OTA at 1.08 V.
     - medium
     - The filter's input range covers the mixer's IF common mode at every mixer corner, or the two blocks are AC coupled, and a joined bench runs at ss_cold and ff_hot.
     - The sizer writes ``if_cm_v`` of every corner into the sized json, with the LO running and with it held, and ``tests/test_mixer_bias.py`` holds both to a second simulation within 5 %. The joined bench is not written yet (``ebes:bench:mixer_filter``). See also S2.
   * - R8
     - The first slow hot corner paired slow transistors with high-resistance loads, which helps the conversion gain, so the lowest-gain case was missing.
     - high
     - The mixer's ss_hot takes low-resistance passives and ss_cold high-resistance ones, and RL is sized at ss_hot. The filter keeps its own corner set.
     - The locked limits files, included unchanged and compared by ``signoff lock`` at every run. The sizer sizes RL at ss_hot, and ``tests/test_mixer_size.py::test_least_predicted_gain_is_at_ss_hot`` holds the least predicted CG of both kits to ss_hot, with the corner picks checked in both orders. ``make test-cg-prediction`` holds the simulated CG to the prediction at every corner of both kits within 1.5 dB, with SKY130 ff_hot a listed miss.
   * - R9
     - A balanced .ac run cannot see an unstable or latched common-mode loop, so a filter with a bad CMFB at ff_cold and code 15 would pass.
     - high
     - A cmfb bench prints the least common-mode loop phase margin and the start-up error after a supply ramp, at codes 0 and 15, as binding rows.
     - Nothing yet. The filter's cmfb bench brings it. See also S1.
   * - R10
     - The transients of the first plan did not fit the CI time on two cores.
     - high
     - Short forms in one run where possible, a budget held in simulated steps, and the cost of a step on the first extracted netlist recorded.
     - The step cost on the schematic and on the extracted netlist in doc/ci_budget.rst, with the time of each bench at each corner and of the whole CI run on two cores. The benches take the plan's short forms, two cg tones in one run and the stepped p1db sweep, and run on the project's own extraction (X1 to X6 below).

Second review
-------------

Three cases came from a second reading of the plan and the specification. Each held for the plan. None of the three parts is built yet, so each fix below is the rule that the part must follow, and the case stands in the pending list on that part's row. The proposed fixes were then read again against the plan alone, and that reading found the further cases listed under each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The start-up row compares the output common mode after the supply ramp with its settled value. Read from the end of the same transient, a loop that latches at a rail scores zero error and passes.
     - high
     - Read the error against each OTA's intended output common mode, a number written by the sizer for each corner and never a later sample of the run. Probe every node an OTA drives, labelled in the layout. Ramp IBIAS with the supply, and take the largest error from 5 us to 6 us after the ramp, at codes 0 and 15.
     - Nothing yet. The cmfb bench (``filter_*:spec:startup``).
   * - S1.1
     - The locked description of the start-up row still says "its settled value".
     - medium
     - The description is reworded when the lock is next narrowed. The figure keeps its name.
     - The next change of the locked files.
   * - S2
     - The filter benches name no input common mode. A filter trimmed at half the supply can pass every row and still sit behind a mixer whose outputs leave its input pair nearly off.
     - high
     - The trim and cmfb benches drive the inputs at the lowest and the highest IF common mode that the mixer gives at the same process, temperature and supply over both resistor extremes, or include the coupling network when the blocks are AC coupled. An ``ebes`` step runs those mixer operating points and writes them for each filter corner, and the CI budget counts it.
     - The mixer's side is built: ``if_cm_v`` of every mixer corner in the sized json, held to a second simulation by ``tests/test_mixer_bias.py``. The filter benches and the joined bench are not written yet (``ebes:bench:mixer_filter``).
   * - S2.1
     - With AC coupling, a source at the mixer's common mode that is on before the supply charges the coupling capacitor, and the start-up row then fails a sound design. A first-order coupling network that holds dc_gain within 1 dB at 10 kHz needs a time constant of at least 1.97/(2π·10 kHz), about 31 us.
     - high
     - Ramp the mixer-side source with the supply, and give an AC-coupled input a precharge that settles within the start-up time.
     - Nothing yet. The cmfb bench.
   * - S2.2
     - The joined bench has no resistor or capacitor corners of its own, and the two locked sets differ at ff_hot.
     - medium
     - The joined bench takes the shared process, temperature and supply, the mixer's resistor extreme and the filter's capacitor extreme.
     - Nothing yet. The joined bench.
   * - S2.3
     - A filter whose input is in range only at its DC point clips at the mixer's full output swing.
     - medium
     - The trim's operating-point check also moves each input by half the mixer's peak IF swing at P1dB from both common-mode extremes, and the input devices must stay saturated.
     - Nothing yet. The trim bench.
   * - S3
     - The compression sweep starts 10 dB below the predicted P1dB and takes its first step as the gain reference. A prediction that is too high puts that step in compression and reports too high a P1dB.
     - medium
     - Every p1db run opens with a step at a fixed -30 dBm whose gain is the reference, then sweeps from 10 dB below the prediction, and never below -15 dBm, in 1 dB steps. P1dB is interpolated between neighbouring steps only. The plan now starts the sweep 6 dB below the prediction and runs it once more from 6 dB lower when its first step is already 0.5 dB compressed.
     - ``benches/p1db.py`` and ``tests/test_benches.py``: the reference is the first call, the sweep starts at the prediction less 6 dB and never below -15 dBm, a first step 0.49 dB compressed keeps the sweep and one 0.51 dB compressed restarts it, one still compressed after the restart fails, and a gain that rises before it falls is interpolated between the two steps that straddle 1 dB.
   * - S3.1
     - A prediction that is too low leaves a good design that never reaches 1 dB of compression with no figure.
     - high
     - When no step reaches 1 dB, the bench reports the last step's power as a lower bound, which suffices for a minimum.
     - ``benches/p1db.py`` prints ``p1db_lower_bound = 1`` with the top step's power, and ``tests/test_benches.py::test_sweep_that_never_compresses_prints_a_lower_bound`` holds it.
   * - S3.2
     - Each step keeps 150 ns after 50 ns are discarded, which is three quarters of a 5 MHz IF period, so a single-bin DFT reads the tone with an error that depends on its phase.
     - medium
     - Move the tone to an IF of 20/3 MHz (RF 2146.667 MHz), whose window then holds whole periods of the IF, the RF, the LO and the sum product. The plan's later revision keeps IF 20 MHz with a 50 ns window, which holds one IF period and 107 LO periods.
     - Every bench refuses a window that holds a tone or a measured product in other than whole periods (``ebes/spectrum.py``), and ``tests/test_benches.py::test_window_off_the_grid_is_refused`` holds a 99 ns window to that refusal. The sweep is tested on a known compression, on one compressed at its first step and on one that never compresses.
   * - S3.3
     - An error in the reference gain is multiplied about four times in P1dB, by a calculation on a cubic compression law.
     - medium
     - A test holds the reference step's gain to the cg bench's gain at the same -30 dBm within 0.1 dB at every corner.
     - ``tests/test_bench_runs.py::test_p1db_reference_holds_the_cg_tone``, on the schematic of both kits at all five corners, against cg's tone at IF 20 MHz.

Review of the bench plan
------------------------

A reviewer read the revised bench conventions and budget of the plan from the requirements and the plan alone. The findings are those of the plan's own review. This page names what covers each of them in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A layout half mirrored whole joins IFP to IFN on the axis, and a LO swap patched into the mirrored half is copied onto the other pair.
     - high
     - Mirror only the devices and their local straps, and draw the crossover and the four LO gate straps once over the whole cell.
     - ``layout/mixer.py`` draws the left half, copies it onto its image, and then draws the IF crossover, the four LO straps with the switches' gate stubs and the LO drops once. ``tests/test_mirror.py`` holds the devices and their straps to their image, gives each IF net the same cuts in the crossover on both metals, and applies ``tests/faults/swap_lo_on_one_pair.patch`` to a copy of the script and finds that exactly the units of M3 and M4 change phase. ``tests/test_extracted.py`` holds the IF pins within 0.1 mV of each other at tt after extraction. signoff's lvs passes the block, and the fault swap_lo_lvs fails lvs. swap_lo_cg cannot reach spec:cg (``signoff/pending``), and ``tests/test_lo_swap.py`` stands in for it on the mirrored layout.
   * - B2
     - The gates' common mode returns through the gate resistors to the replica's bias nodes, whose time constant reaches about 100 ns, so a rule of every bias time constant below 5 ns either refuses every design or checks only the differential path.
     - medium
     - Hold the differential time constant below 5 ns and report the common-mode one. A settle test runs at ss_cold against a 1 us reference.
     - The sizer sizes the gate resistors for 80 % of 5 ns at the corner of most resistance, and ``tests/test_mixer_size.py::test_differential_time_constant_is_under_the_limit`` holds every corner of both kits below 5 ns. The common mode is reported as the slowest mode of the whole bias network (see D3 below), and ``tests/test_mixer_figures.py`` holds it to a step response on the schematic. ``tests/test_bench_runs.py`` holds cg and a p1db step at the predicted P1dB after 20 ns of settling to the same after 1 us within 0.05 dB at ss_cold on the SG13G2 schematic. The iip3 bench needs 1 us (G1 below), and the same file holds it to 3 us within 0.25 dB.
   * - B3
     - Intermodulation and fundamental bins shared with other products of the frequency plan.
     - medium
     - Post scripts enumerate the products and refuse a plan whose measured bin is shared.
     - ``ebes/spectrum.py`` enumerates the products to third order with the LO harmonics to the seventh and refuses a shared bin before any bin is read. ``tests/test_benches.py`` holds the review's first iip2 plan (RF 2150 and 2170 MHz) to a refusal, and an image and a second-order product on a cg fundamental too.
   * - B4
     - A static noise check with 25 bins fails a correct estimator about one time in four.
     - medium
     - The static case takes a 20 us record at a 1 ns step.
     - Nothing yet. The noise bench brings it (``ebes:bench:nf_dsb``).
   * - B5
     - The step table left out several schematic runs.
     - low
     - The table lists them.
     - ``doc/ci_budget.rst`` gives the measured time of each bench at each corner and of ``.ci/run`` on two cores, against the plan's steps. The fresh-clone run of commit 4032b9c, with the mirrored layout, the two other sizes and the CI test of the crossings study, took 3,021 s pinned to two cores, beside a run of commit 9fa3e89 that showed the host 1.7 times slower than on the day of its first run.

Review of the sizer's changes to the plan
-----------------------------------------

Before the sizer was built, a reviewer read the requirements of the sizer, the plan and a proposal of five changes to it, and worked failing cases from them with small schematic probes. The proposal biased the stack from a resistor-biased cascode replica (IBIAS into the LO bias node, a level-shift resistor down to the RF bias node, which fed the replica switch's drain and MR1's gate), widened the VSB axis of the tables, characterised the passives in ngspice at each corner, kept the hand core as the block signoff judges, and predicted the figures from the input pair alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - In that replica the stack from the RF bias node down has only VGS1 to share between MR1 and the replica switch. At ff_hot on SG13G2 that leaves 56 mV against the 100 mV that two 50 mV margins need, and no resistor value keeps all five corners.
     - high
     - The replica switch is diode-connected and a divider of equal units sets the RF bias between the LO bias and MR1's drain (see P1' in the fourth review).
     - ``tests/test_mixer_bias.py``, margins of M1 to M6, MR1 and MR3 at all five corners of both kits.
   * - C2
     - VDSAT was not defined, and PSP's vdss lies 60 to 90 mV above VGS less VTH, so the 50 mV test passed or failed on the definition.
     - high
     - VDSAT is the model's own saturation voltage, which the tables store, and the test reads the same output.
     - ``tests/test_mixer_bias.py`` reads vdss on SG13G2 and vdsat on SKY130, as the tables do.
   * - C3
     - M1's least margin was at ss_hot, a corner the planned operating-point test left out.
     - high
     - The operating-point test runs at all five corners.
     - ``tests/test_mixer_bias.py``.
   * - C4
     - CG predicted without the headroom of the switches collapsed at ff_hot in probes, so the worst simulated CG moved away from ss_hot.
     - high
     - The half stack is solved over the LO period with the IF level that the LO-averaged current gives, and CG is the fundamental of the switch pair's steering times M1's transconductance at each phase.
     - ``make test-cg-prediction`` at every corner of both kits. SKY130 ff_hot is its listed miss, 2.28 dB, from the switch quad's output conductance at IF, which the prediction leaves out (``doc/mixer_sizer.rst``).
   * - C5
     - P1dB and IIP3 from the input pair alone were 6 to 10 dB high at ff_hot, because the IF pins swing the switches out of saturation first.
     - high
     - P1dB is solved with the IF pins as unknowns (see D4), and IIP3 is the lesser of the pair's intercept and P1dB plus 9.6 dB.
     - ``tests/test_mixer_figures.py`` at the corner of least predicted P1dB.
   * - C6
     - The models' Cgg leaves the overlap out, so coupling capacitors sized from it come out 3.3 times too small.
     - medium
     - The tables already add the overlap and hold Cgg to an AC run.
     - ``tests/test_tables.py``.
   * - C7
     - The supply current and IF common mode with the LO running differ from the .op values by 5 to 7 %.
     - medium
     - The json gives both, the LO-running values as ``idd_ma`` and ``if_cm_v`` and the held values under ``held_lo``.
     - ``tests/test_mixer_bias.py``, each against its own second simulation.
   * - C8
     - The IBIAS pin sits at the LO bias, about 60 mV below VDD at ss_cold on SG13G2, so a real current source cannot feed it.
     - medium
     - The compliance VDD less V(IBIAS) is a target of the specification file (200 mV) that the sizer ranks candidates by and reports.
     - The SG13G2 design still misses it at ss_cold. It stands in the reason of ``ebes:sizer:mixer``.
   * - C9
     - Once the sizer writes build/sized/mixer_sg13g2.json, a step that still read that path would draw or judge the wrong block.
     - medium
     - The hand core's json was copied to its own path, from which the GDS and the judged views were built, until the sized block was drawn. Since then the sized block is the one that is judged, the layout script reads its json by default, and the hand core is a test case that builds no view.
     - ``tests/test_mixer_size.py::test_signoff_netlist_is_the_sized_block`` and ``test_layout_draws_the_sized_block_by_default``.
   * - C10
     - A ratio that does not divide the finger counts changes the current by up to 35 %.
     - low
     - The sizer chooses the replica's finger counts and derives the core's from the ratio, so the ratio is exact.
     - ``tests/test_mixer_bias.py``, current of M1 against the ratio.
   * - C11
     - The common-mode time constants of the two bias nodes taken apart understate the joined network's slow tail.
     - low
     - Report the slowest mode of the joined network.
     - See D3.

Review of the revised replica and predictions
---------------------------------------------

A second reviewer read the requirements, the plan, the first proposal and its revision, which answered the third review, and probed the revision on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The divider share chosen from MR1's margin leaves M1 13 to 28 mV lower, because the main switches see the IF level and MR3 its own gate.
     - high
     - The share is chosen 15 mV above the margin on MR1, and the sizer then lowers it one unit at a time until M1 itself keeps 50 mV in the full solution.
     - ``tests/test_mixer_bias.py``, margins of M1 and M2 at all five corners.
   * - D2
     - The IBIAS compliance at ss_cold on SG13G2 is 64 mV, and a plain PMOS mirror there gives 20 % less current.
     - high
     - A compliance target of 200 mV in the specification file, reported against every corner. Moving the pin off the LO bias needs a second branch or an internal mirror, which this release does not build.
     - Open: the SG13G2 design misses the target at ss_cold, as ``ebes:sizer:mixer`` says.
   * - D3
     - The common mode of the gates rings through the two large gate capacitances and the divider, with a 1/e time of 200 to 600 ns, not the 60 to 80 ns of each node alone.
     - medium
     - The sizer reports the slowest mode of the small-signal network of the replica and both gate pairs, its time constant and its Q.
     - ``tests/test_mixer_figures.py`` holds it to a common-mode step on the schematic.
   * - D4
     - P1dB taken where M1 would leave saturation was 5 to 7 dB high, since compression starts when the switches leave saturation at the LO crossing.
     - high
     - The compression is solved with the IF pins as unknowns, at each phase of the IF and of the LO, and the sweep follows the p1db bench. On the reviewer's probe size it gives -5.5 and -2.7 dBm at ss_cold and ff_hot against the probe's -5.8 and -3.4 dBm.
     - ``tests/test_mixer_figures.py`` at the corner of least predicted P1dB.
   * - D5
     - A 5 % test of the LO-running figures against .op fails a correct prediction.
     - medium
     - Two sets of fields, each held to its own second simulation.
     - ``tests/test_mixer_bias.py``.
   * - D6
     - MR1 is small, so the replica ratio under mismatch spreads by 6.2 % (one sigma over 30 seeds).
     - medium
     - A larger MR1 through an internal mirror.
     - Open: not built in this release. The figures hold without mismatch, and the mismatch rows come with the iip2 bench.
   * - D7
     - A test of the predicted ordering of CG is a tautology when the sizer enforces it.
     - low
     - The sizer does not enforce it. The CG prediction test holds the simulated minimum.
     - ``tests/test_mixer_size.py::test_least_predicted_gain_is_at_ss_hot``, and ``make test-cg-prediction``, in whose runs the least simulated CG of both kits lay at ss_hot.
   * - D8
     - The sized and the hand SG13G2 blocks share a cell name and a path.
     - high
     - See C9. The sized block alone has the cell name and the path of the judged views, and the hand core is kept only in ``tests/cases``.
     - See C9.
   * - D9
     - A discrete choice near its threshold could flip between machines and change the committed SKY130 views.
     - low
     - The tables and the sizer are deterministic on one ngspice and one set of models, and CI rebuilds the views on the same image.
     - signoff's rebuilt check of ``mixer_sky130`` in every CI run.

Review of the wide fingers and the replica table
------------------------------------------------

Before the core moved to 10 um fingers, a reviewer read the requirements, the plan and a proposal: the replica drawn in 2 um fingers and solved on a gm/ID table of its own, the core in 10 um fingers on the core table, and the replica test holding M1's simulated current to the sizer's prediction at each corner. The reviewer worked failing cases with ngspice probes of an idealised half stack on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - M1's current read from the core table at the replica's gate-source and source-bulk voltages ignores M1's own degeneration, and misses the simulated current by up to 4.9 % at ff_hot on a correct design.
     - high
     - The sizer solves M1 at the shared gate voltage with its own source resistor and the switches' source voltage, at every corner.
     - ``tests/test_mixer_bias.py::test_input_pair_carries_the_predicted_current`` at every corner of both kits, within 2 %.
   * - E2
     - A prediction worked from the simulated replica's nodes moves with any fault of the replica, and the test then checks nothing but the table.
     - high
     - The prediction is the sizer's own solution of the intended replica, written into the sized json as ``input_current_ma`` before any simulation.
     - As E1.
   * - E3
     - Once the test follows the prediction, a design whose current ratio drifts far over the corners passes, and 5 % is loose for faults such as a replica source resistor 5 % low.
     - medium
     - The prediction is held within 2 %, and M1's current within 5 % of the nominal ratio times IBIAS at tt. The guard at every corner and a bound on the predicted spread are not built, because the 10 um design drifts to 46.8 times IBIAS at ff_hot, 10 % under the nominal 52.
     - ``tests/test_mixer_bias.py`` at tt. Open at the other corners: the drift is stated in ``doc/mixer_sizer.rst``.
   * - E4
     - LVS merges parallel devices and adds their widths, so a replica or an input pair drawn in the wrong finger width passes it, and moves M1's current by 14 to 27 %.
     - medium
     - The extracted block's operating point at tt is held to the schematic's. In this layout every array also draws its dummy fingers at its own finger width, and LVS compares the dummies' widths: a replica redrawn in half as many fingers of twice the width, the same total width, failed signoff's LVS on its dummies in a probe, which was not kept.
     - ``tests/test_extracted.py``, and LVS through the dummies.
   * - E5
     - The replica must be whole 2 um fingers, and rounding alone moves the ratio at tt by about 4 %.
     - medium
     - The sizer draws whole fingers and sizes M1 for 52 times the replica's current at tt, in a multiple of four fingers, and solves every corner with the drawn sizes.
     - ``tests/test_mixer_size.py``, and the tt test of E3, which the design meets at -4.5 %.
   * - E6
     - The ratio now rests on how well the model scales a finger's current with its width, which no bench can hold to silicon.
     - low
     - Stated in ``doc/tables.rst``.
     - Not testable here.
   * - E7
     - Mismatch of a 2 um-finger replica against 10 um fingers.
     - low
     - None: the replica has more area than one on the core's fingers would, and σ(I1)/I1 was 2.4 % over 40 seeds. The kit's mismatch model depends on W·L only.
     - The mismatch rows come with the iip2 bench.
   * - E8
     - The gate resistance of 10 um fingers contacted at one end is in no bench, since neither the model nor the extraction holds it.
     - low
     - A hand calculation of each input's gate resistance and its effect, in ``doc/mixer_layout.rst``. The sizer's noise prediction leaves it out.
     - Open: the noise prediction does not include it.
   * - E9
     - The plan's sentences on one finger width and on a scaled copy of the half stack no longer hold as written.
     - low
     - ``doc/tables.rst``, ``doc/mixer_sizer.rst`` and ``doc/mixer_layout.rst`` describe the second width.
     - Not a test.

Checked and found sound by the reviewer: with MR3 on the 2 um table too, M1's drain voltage matches the replica's within 1 mV at every corner, the gate RC of 10 um fingers is negligible at 2.14 GHz, and the 10 um table scaled in width is wrong for the replica.

Review of the project's own extraction
--------------------------------------

A step of the drawn block costs about 50 ms on Magic's netlist, which puts the benches of the plan far past the CI budget (``doc/ci_budget.rst``). Before the benches moved to an extraction of the project's own, through signoff's ``extracted`` setting, a reviewer read the requirements of the benches, the plan and a proposal. The proposal merged every piece of VSS into one node and summed the couplings by pair of nets, splitting pairs under 1 fF to VSS. The reviewer worked cases on Magic's netlist of the block and on the proposal's, with ngspice runs and nodal solves of the VSS network.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Merging VSS deletes the resistance between the source strings and the VSS port, 0.78 to 1.15 ohm on each string. With 8 ohm put in series with each side's return, Magic's netlist gave cg of -1.55 dB at ss_hot against 0.71 dB intact, while the merged netlist was unchanged.
     - high
     - Reduce the VSS wiring exactly, by a Kron reduction of its conductance matrix, to resistors between the port and the pieces of VSS on device terminals that carry current. Only the bulks, the resistor bodies, the dummies' gates, the ring and the tap strips join the port.
     - ``ebes/extraction.py``. ``tests/test_extraction.py`` holds the resistance from the port to each kept piece within 1 % of Magic's, and 8 ohm put in series with one return shows as 8 ohm more after the reduction.
   * - X2
     - The merge also drops the replica's return, 17.5 ohm through one strap, so the merged block drew 0.6 to 0.7 % less current than Magic's netlist and its IF pins sat 2 to 2.6 mV higher, at all five corners.
     - medium
     - The fix of X1, which keeps the replica's source resistor end.
     - ``tests/test_extracted.py::test_reduced_block_keeps_magics_operating_point``: the supply current within 0.1 % and each IF pin within 0.5 mV of Magic's netlist, at all five corners.
   * - X3
     - signoff holds an own extraction to the schematic and not to the layout, so a reduced netlist made from an older extraction, or the clean one in a fault's copy, passes unseen, and the LO swap fault would escape.
     - high
     - The reduction is a make step from Magic's netlist of the current layout, and the reduced netlist records the digest of that netlist. The swap_lo_cg fault builds with ``make reduced``. signoff's extract command writes nothing for a layout that does not match its schematic, so the Makefile takes Magic's netlist from signoff's pex check instead.
     - ``tests/test_extraction.py::test_reduced_block_is_made_from_the_current_extraction`` and ``test_reduced_netlist_names_its_source``, and the fault swap_lo_cg, which must fail spec:cg.
   * - X4
     - The proposed comparison with Magic's netlist, at tt by the operating point and cg with no stated tolerance, cannot see a coupling placed on the wrong nets (grounding every coupling moved cg by 0.0004 dB at ss_hot), and the least margins lie at ss_hot for cg and at ss_cold for iip3 and p1db.
     - medium
     - Static checks in CI (each net's capacitance within 0.5 %, each pair of 1 fF or more within 1 % between the same nets, the VSS resistances within 1 %), the operating point at all five corners, and cg at ss_hot against Magic's netlist within 0.1 dB at each change of the layout, recorded.
     - ``tests/test_extraction.py`` and ``tests/test_extracted.py`` as above. The cg comparison at ss_hot is recorded in ``doc/mixer_benches.rst``. The iip3 and p1db comparisons at ss_cold against Magic's netlist were not run, because at about 50 ms a step they take 45 and 20 minutes of one core.
   * - X5
     - A threshold of 1 fF alone splits couplings onto high-impedance nodes such as RFBIAS and the divider, at most 3.1 fF a net, which removes LO feed-through that Magic's netlist keeps. The reviewer reasoned the effect on the binding rows to be small. The stretch iip2 row is the most exposed.
     - low
     - Split a pair only when it is also under 2 % of the smaller net's capacitance.
     - Declined. That rule kept the divider's couplings and took a step from 3.0 ms to 5.2 to 5.9 ms, side by side on the same layout. The iip2 bench on Magic's netlist read 47.60 dBm against 47.69 dBm on the reduction, at the least of its ten samples on the layout of commit 61ce786, with the same mismatch drawn on both netlists (``doc/mixer_benches.rst``, Second-order intercept). The comparison was not run again on the layout sized with the switches' IF conductance, where a run on Magic's netlist beside other work had reached 267 ns of its 1.2 us after 37 minutes and was stopped.
   * - X6
     - Each bulk and resistor body sits 2.3 to 4.5 ohm from the port in Magic's netlist and on the port after the reduction, so a missing tap would not reach the benches.
     - low
     - None in the reduction.
     - The guard ring rule and its tests, which refuse a ring with a gap or a missing run of contacts.

Checked and found sound by the reviewer: the couplings of 1 fF or more keep their totals between the right nets, the reduction keeps a swap of one LO pair (cg fell to -29.9 dB at tt on the swapped netlist), shorts and opens of signal nets stay with signoff's lvs on Magic's extraction, and the coupling of IFP to IFN, 9.3 fF, is about 2 % of the IF load. The reviewer also found that Magic's netlist of the layout of that time failed the cg row at ss_hot, 0.71 dB against 3.42 dB on the schematic. The cause was the routing of the RF gates, and ``doc/mixer_layout.rst`` gives it and its mend.

Review of the bench conventions as built
----------------------------------------

Measurements made while the benches were written changed three of the plan's conventions: the iip3 bench settles for 1 us and not 20 ns (G2 below gives the reason), every deck sets ``vntol=1e-8``, and the iip3 figure is refused near a floor read from the quiet bins of its grid. Before these went in, a reviewer read the requirements, the plan and a proposal of the three changes with the rest of the benches as built, and worked cases on the SG13G2 schematic with ngspice runs of the rendered decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A floor read from the least quiet bin lies far from the tones, 125 to 171 dB under 1 V, so the rule passed every wrong run, among them runs at reltol 1e-4 whose quiet bins filled with numerical noise up to the IM3 level and whose IIP3 read 2.2 dB low.
     - medium
     - Read the floor as the median of the quiet bins up to 500 MHz, which refused both runs at reltol 1e-4 by 15 and 22 dB and kept 37 to 61 dB on the bench after 1 us at all five corners. The rule guards against numerical noise only, and the tests of G2 and G3 hold the settling and the tolerance.
     - ``ebes/mixer/benches.py``, and ``tests/test_benches.py::test_intercept_refuses_broadband_noise_at_the_products`` with a waveform whose quiet bins hold noise at the IM3 level. The decks state ``reltol=1e-3`` so that no start-up file moves it.
   * - G2
     - The LO starts at t = 0 from an operating point taken without it, and its own shift of the gate bias settles with the slowest common-mode mode, about 700 ns at tt. The fundamentals drift over the window and leak into the IM3 bins 10 MHz away. After 20 ns IIP3 read 1.06 to 2.23 dB low against 3 us at four corners, and the IM3 slope was 2.2 instead of 3 at tt. ss_cold, the corner of the plan's settle test, is where it matters least (0.23 dB).
     - medium
     - The iip3 bench settles for 1 us. A settle test holds it to 3 us at tt and ff_cold, and the cg and p1db parts run at ff_cold as well as ss_cold. The renderer refuses a design whose slowest bias mode exceeds the 859 ns for which 1 us has been shown.
     - ``tests/test_bench_runs.py`` (the settle tests), and ``tests/test_benches.py::test_rendering_refuses_a_design_slower_than_the_settle_test``. At ff_cold IIP3 after 1 us read 10.71 dBm against 10.90 dBm after 3 us in one run, 0.19 dB against a 0.15 dB tolerance, and the case stands as a listed miss; the reviewer's runs agreed within 0.05 dB at all five corners.
   * - G3
     - The bench at its own tolerances reads IIP3 about 0.35 dB under a run at reltol 1e-5 at tt and ff_cold, and halving the step at the default reltol moved ss_cold by 0.28 dB, so a 0.25 dB accuracy test fails the bench it covers and a half-step test alone proves little.
     - medium
     - Hold the bench to reltol 1e-5 at tt and at ss_cold, and to half the step at tt, each within 0.5 dB, and state the bias, which lies on the safe side of the row.
     - ``tests/test_bench_runs.py::test_intercept_holds_to_a_finer_run``. The bias is stated in ``doc/mixer_benches.rst``.
   * - G4
     - The deck's reason for vntol was wrong. After 1 us vntol of 1 uV moved IIP3 by 0.13 dB, not 2.6 dB, and ngspice's Newton test on the IF nodes is bounded by reltol times about 0.85 V.
     - low
     - Keep vntol at 10 nV, which costs 1.1 % more iterations at the same time points, and give the reason that the RF pins sit at 0 V, where vntol alone bounds a node's error.
     - The comment in ``benches/mixer.sp.j2``. The rejected steps of the bench on the extracted block are recorded in ``doc/ci_budget.rst``.
   * - G5
     - The fifth-order product 2 f2 − 3 f1 folds from −5 MHz onto the lower IM3 bin. At -25 dBm it stood 30.6 dB under IM3 at tt and 34.2 dB at ss_cold, which bounds the error of IIP3 by 0.13 dB. The bound grows by 2 dB for each dB of drive.
     - low
     - Keep -25 dBm as the bench's highest level, and read the slope test on the upper product, whose bin holds no such fold.
     - ``tests/test_bench_runs.py::test_intermodulation_rises_three_to_one`` on the upper product. The bound is stated in ``doc/mixer_benches.rst``.
   * - G6
     - A plan check that compared signed frequencies would accept IF tones at 5 and 15 MHz, where 2 f1 − f2 folds onto the 5 MHz tone.
     - low
     - Enumerate products by their absolute frequency.
     - ``tests/test_benches.py::test_product_folded_from_a_negative_frequency_is_refused``.
   * - G7
     - No test held the power axis of the p1db bench, and a wrong mapping from dBm to amplitude would shift P1dB by 3 dB while the reference gain still agreed. On the schematic P1dB at ss_cold stood only 1.45 dB above the limit.
     - medium
     - Test the mapping of the step and of the rendered decks.
     - ``tests/test_benches.py::test_p1db_step_takes_the_peak_of_its_power`` (10 mV at -30 dBm, 316.2 mV at 0 dBm) and ``test_rendered_iip3_deck_puts_its_tones_on_the_pins``.
   * - G8
     - The stretch iip2 bench, if it kept 20 ns, would read its 10 MHz bin with an error of -3.8 to +6.8 dB at the 40 dBm limit.
     - low
     - Give iip2 the settling of iip3.
     - Not built. The pending row ``ebes:bench:iip2`` carries the rule.
   * - G9
     - The plan's step table lists iip3 at 9,400 steps a corner, where the bench now takes about 52,000.
     - low
     - Record the bench's steps and time.
     - ``doc/ci_budget.rst``.
   * - G10
     - A transient that stops early can still leave a well-formed rawfile whose time ends before the window, and a reader that interpolates would hold the last value.
     - low
     - Refuse a waveform that does not span its window.
     - ``tests/test_benches.py::test_post_script_fails_on_a_bad_rawfile`` with a short and a truncated file, and ``test_window_outside_the_waveform_is_refused``.

Checked and found sound by the reviewer: 20 ns of settling for cg and p1db and 10 ns for idd at all five corners (cg moved by at most 0.031 dB and a step at the predicted P1dB by 0.014 dB against 1 us), the p1db reference against cg's 20 MHz gain within 0.013 dB at every corner, a sweep held in one transient against fresh steps within 0.031 dB at ss_cold, the CG prediction test and its 2/π fault (the fault moves every difference to between -4.29 and -4.72 dB), and the RF and LO amplitudes of the rendered decks.

Review of the stretch benches and the loaded CG prediction
----------------------------------------------------------

Before the stretch rows were built, a reviewer read the requirements of release 0.2's stretch rows, the plan and a proposal of the nf bench, the iip2 bench and the CG prediction with the switch quad's output conductance, and worked cases with ngspice runs of generic circuits (level-1 transistors and ideal resistors, no kit models). The proposal sized one trnoise source for each element, held the LO for the static case by DC levels on the LO pins, and read the gain for the noise figure from a -60 dBm tone at IF 30 MHz. Rows N11 and N12 were found while the bench was built, and N13 in the documents, after the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The LO pins couple to the switch gates through CC, so DC levels on the pins leave every switch at its bias, where the pairs steer nothing. The static case then compares the loads and the switches only. In the reviewer's generic cell the gain from RF to IF was 7.7e-34 and the input stage's noise did not reach the output.
     - high
     - Hold the switch gate nets themselves, LP at its bias plus half the LO's peak and LN at its bias less it, with the LO pins at 0 V.
     - ``noise.held_gates`` and ``tests/test_nf.py::test_held_gates_put_m3_and_m5_on``. The planted doubling of the input pair moved the static case's estimate by 0.92 dB (``doc/mixer_noise.rst``), so the pair's noise reaches the output. No test reads the switches' currents at the held point.
   * - N2
     - ngspice puts a breakpoint at every trnoise sample and cuts the next step, so a 1 us record with samples at the bench's step took 4.5 times the time points in the reviewer's RC deck, and 192,384 against 43,700 in a first run of the bench on the SG13G2 schematic. The nf row would not fit in CI.
     - high
     - Draw the samples in Python with a fixed seed and play them through ngspice's filesource, which sets no breakpoints.
     - ``benches/nf.sp.j2``. The bench on the reduced block took 45,851 time points for 1.02 us at tt (``doc/ci_budget.rst``).
   * - N3
     - One unit noise node shared by the four switches would put equal currents into M3 and M5, which cancel at the differential output. pwl() takes literal points only and extends its end slopes, and sqrt() of a negative value aborts a run.
     - medium
     - Draw independent samples for every element, run each pwl() table flat beyond its ends, and take no square root in the deck.
     - ``tests/test_nf.py::test_each_call_draws_new_samples_so_that_elements_stay_independent`` and ``test_pwl_table_runs_flat_beyond_both_ends``. A fault that joins the unit nodes was not built.
   * - N4
     - Twice the density of one element moves the total by 10 log10(1 + p), with p its share. With 500 bins the check fails a share of 0.26 only half the time, and the largest single element of the generic cell held 16 %.
     - medium
     - Plant two faults: every resistor of the block at twice its density, and the input pair at twice its density.
     - ``tests/test_nf.py::test_a_source_at_twice_its_density_fails_the_static_case``. The resistors' doubling is caught. The input pair's is a listed miss, since its share in the static case is about a fifth.
   * - N5
     - A gain read at IF 30 MHz overstates the noise figure behind a low output pole, and a -60 dBm tone carries 0.27 dB of noise at a figure of 15 dB and 1 us.
     - medium
     - Raise the tone to -40 dBm, which stands about 70 dB above a bin's noise and 35 dB under compression, and refuse a tone less than 30 dB above a bin's noise. The tone stays at 30 MHz, outside the band, so that no bin of the band is lost.
     - ``noise.figure`` and ``tests/test_nf.py::test_noise_figure_refuses_a_record_without_its_tone``. The output pole of both blocks lies above 1 GHz, where 30 MHz and 26 MHz differ by under 0.01 dB.
   * - N6
     - The bare gds of the switches, averaged over the LO cycle, ignores the cascode that the degenerated M1 forms below them, and read 802 uS against 7.9 uS in the reviewer's generic cell.
     - medium
     - Take each switch's output conductance with M1's degenerated drain conductance and the partner switch below it.
     - ``equations.switch_output_conductance`` with its tests in ``tests/test_mixer_equations.py``. On the earlier sizes it gave 0.49, 0.50 and 0.81 mS against 0.49, 0.55 and 0.83 mS measured, and the ten predictions now lie within 0.13 dB of the schematic (``doc/mixer_sizer.rst``).
   * - N7
     - If mismatch is drawn per instance, Magic's netlist gets a different draw from the reduction, and the coupling that X5 is about hides behind the new draw.
     - medium
     - Check that both netlists give each device the same drawn values at the sample's seed before comparing them.
     - ``doc/mixer_benches.rst``, iip2. The reduction keeps Magic's device order, and the expanded netlists gave every device the same values at the seed of the comparison.
   * - N8
     - A top-level element on a misspelt inner net makes a new node, which ngspice ties to ground without an error.
     - medium
     - Take every piece that a noise current enters from the simulated netlist's own device and wiring lines, print every element net in the operating point and refuse one that is missing, and run the static case on the extraction too.
     - ``noise.units``, ``noise.read_op``, ``tests/test_nf.py::test_operating_point_missing_a_net_is_refused`` and ``test_static_case_transient_meets_noise_within_1_db[reduced]``.
   * - N9
     - Averaging an element's density over the band folds its flicker into a white source that also acts at LO ± IF, 2.2 dB high at a corner of 5 MHz.
     - medium
     - Fit white plus flicker over 26 points of each element's .noise and play the flicker part as 1/f samples, which the input pair's commutation moves away from IF.
     - ``noise.fit`` and ``noise.unit_noise`` with their tests. At tt M1's density at 1 MHz was 7.5 times its white level.
   * - N10
     - Linear interpolation of the samples rolls the white part off as sinc⁴, -0.15 dB at the LO and -0.48 dB at three times it. A resistor's temp= in .noise acts as an offset from 27 °C. RG3 and RG4 are not shorted at IF. The bench leaves out the gate poly resistance that the prediction adds.
     - low
     - State the roll-off as a bias of under 0.2 dB on the low side. Size the source of the static case at the circuit's temperature instead of using temp=. Keep RG3 and RG4 as elements. State that neither netlist holds the gate poly resistance.
     - ``doc/mixer_noise.rst``.
   * - N11
     - In the static case on the reduced block the estimate lay 1.20 dB over .noise with each element's current entering at the pieces that carry its net's name, which belong to other devices, and 1.57 dB under it on the block as sized again, because the wiring of GP, GN and RFBIAS carried 30 % of the output noise.
     - high
     - Enter each element's current at its own devices of the simulated netlist, split over up to four of them, and give every wiring resistor of GP, GN and RFBIAS a noise current of 4kT/R. The wiring of every other net held 0.7 % of the static case's output noise together.
     - ``noise.units``, ``noise.wiring`` and the static case on the reduced block in ``tests/test_nf.py``, -0.33 dB on the block as sized again.
   * - N12
     - ngspice's filesource could not read lines of 48 columns, played zeros and warned only, and the estimate fell 60 dB.
     - high
     - Write the samples into files of at most 16 nodes, and take the warning as a failed run.
     - ``ebes/ngspice.py`` and ``tests/test_nf.py::test_a_filesource_that_cannot_read_its_lines_fails_the_run``.
   * - N13
     - The datasheet and the layout notes gave the size of the block before it was sized again, and the model's limits left out the port loading of RG1 to RG4.
     - medium
     - Correct both pages and the limits.
     - No test.

Checked and found sound by the reviewer: the one-sided density of trnoise, 2 NA² NT, over 1,991 bins, a behavioural current driven by a noise node through pwl() in a transient, the spreads of the estimator (20 % over 25 bins and 4.5 % over 500), the figure S = a² T / 2 of a bin and the DSB reference 2 · 4kT · 100 ohm · \|H\|² with the harmonic sidebands counted as added noise, and the cost of iip2, 1,560 to 2,090 core-seconds for ten samples, which keeps it outside CI.
