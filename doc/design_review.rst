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
     - One transient with the RF amplitude stepped by 1 dB every 200 ns, read by a post script.
     - Nothing yet. The compression bench brings it (``mixer_sg13g2:spec:p1db``). See also S3.
   * - R5
     - A view writer that writes straight into the committed copy makes the rebuilt check compare a file with itself.
     - medium
     - ``ebes views`` writes under build/views, only ``make views`` refreshes xschem/ and netlist/, and each rebuilt entry compares the two.
     - The rebuilt entries of ``signoff/mixer_sg13g2.toml`` and the planted fault ``edit_committed_netlist``, which edits the committed netlist and must fail rebuilt.
   * - R6
     - A supply divider on the switch gates cannot keep the input pair and the switches saturated from ss_cold to ff_hot at 1.08 V, and a single diode replica misses the input pair's current through its drain voltage.
     - high
     - Bias the input pair and the switch gates from a replica of one half stack fed by IBIAS, solved by the sizer at ss_cold and ff_hot.
     - Nothing yet. The sizer brings the replica (``ebes:sizer:mixer``). In this release the bench holds the gate biases, and the hand-sized core loses its IF common mode at ff_hot in schematic runs, as the plan predicts.
   * - R7
     - The mixer's IF common mode lies outside the input range of a directly connected OTA at 1.08 V.
     - medium
     - The filter's input range covers the mixer's IF common mode at every mixer corner, or the two blocks are AC coupled, and a joined bench runs at ss_cold and ff_hot.
     - Nothing yet. The joined bench brings it (``ebes:bench:mixer_filter``). See also S2.
   * - R8
     - The first slow hot corner paired slow transistors with high-resistance loads, which helps the conversion gain, so the lowest-gain case was missing.
     - high
     - The mixer's ss_hot takes low-resistance passives and ss_cold high-resistance ones, and RL is sized at ss_hot. The filter keeps its own corner set.
     - The locked limits files, included unchanged and compared by ``signoff lock`` at every run. Sizing RL at ss_hot comes with the sizer.
   * - R9
     - A balanced .ac run cannot see an unstable or latched common-mode loop, so a filter with a bad CMFB at ff_cold and code 15 would pass.
     - high
     - A cmfb bench prints the least common-mode loop phase margin and the start-up error after a supply ramp, at codes 0 and 15, as binding rows.
     - Nothing yet. The filter's cmfb bench brings it. See also S1.
   * - R10
     - The transients of the first plan did not fit the CI time on two cores.
     - high
     - Short forms in one run where possible, a budget held in simulated steps, and the cost of a step on the first extracted netlist recorded.
     - The step cost on the schematic and on the extracted netlist in doc/ci_budget.rst. The short forms come with the benches.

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
     - Nothing yet. The filter benches and the joined bench (``ebes:bench:mixer_filter``).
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
     - Every p1db run opens with a step at a fixed -30 dBm whose gain is the reference, then sweeps from 10 dB below the prediction, and never below -15 dBm, in 1 dB steps. P1dB is interpolated between neighbouring steps only.
     - Nothing yet. The compression bench (``mixer_sg13g2:spec:p1db``).
   * - S3.1
     - A prediction that is too low leaves a good design that never reaches 1 dB of compression with no figure.
     - high
     - When no step reaches 1 dB, the bench reports the last step's power as a lower bound, which suffices for a minimum.
     - Nothing yet. The compression bench.
   * - S3.2
     - Each step keeps 150 ns after 50 ns are discarded, which is three quarters of a 5 MHz IF period, so a single-bin DFT reads the tone with an error that depends on its phase.
     - medium
     - Move the tone to an IF of 20/3 MHz (RF 2146.667 MHz), whose window then holds whole periods of the IF, the RF, the LO and the sum product.
     - Nothing yet. The compression bench, whose post script is tested on fixtures with a known compression, one compressed at the first sweep step and one that never compresses.
   * - S3.3
     - An error in the reference gain is multiplied about four times in P1dB, by a calculation on a cubic compression law.
     - medium
     - A test holds the reference step's gain to the cg bench's gain at the same -30 dBm within 0.1 dB at every corner.
     - Nothing yet. The compression bench.
