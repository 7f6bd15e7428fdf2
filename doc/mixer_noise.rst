Noise figure bench
==================

The nf bench measures the stretch row nf_dsb, the double-sideband noise figure of the mixer averaged over IF 1 to 26 MHz with a 100 ohm differential source. ngspice's transient analysis carries no device noise, and its .noise analysis linearises the block at one operating point, where a running LO has none. The bench therefore sizes a noise current for each noisy element from a .noise run of that element, plays the currents into a transient with the LO running, and reads the noise at the IF pins with the same single-bin DFT as the other benches. A static case, with the LO held so that the block is a linear amplifier, holds the same estimator to ngspice's own .noise of the whole block.

``benches/nf.py`` is the signoff command bench of the row, on the reduced block for ``mixer_sg13g2`` and on the schematic for ``mixer_sky130``. ``ebes/mixer/noise.py`` holds the bench, and ``benches/nf.sp.j2``, ``nf_op.sp.j2``, ``nf_elements.sp.j2`` and ``nf_static_noise.sp.j2`` are its decks. The locked limits of SKY130 carry no nf row, so ``signoff/mixer_sky130.toml`` adds one with the SG13G2 block's limit.

Elements
--------

The noisy elements are the input pair M1 and M2, the switches M3 to M6, the strings of the degeneration RS1 and RS2, the loads RL1 and RL2, and the gate bias resistors RG1 to RG4. The replica, the divider and the dummies reach the IF pins only in common mode and carry no noise in the bench. On the reduced block the wiring resistors of GP, GN and RFBIAS carry noise too (Wiring below).

Each element is copied from the schematic netlist, with its model and geometry, into a deck of its own. Its nets are held by ideal sources at the voltages of the block's operating point, and its short-circuit noise current is read through a 0 V source and a unity current-controlled voltage source as the output of .noise, at 26 points from 1 to 26 MHz. Each density is fitted as white plus flicker, S(f) = W + K/f, by least squares. A fit that misses a point by more than 10 % of it, plus 1 % of the element's largest density, fails the run. A transistor is run at gate-source voltages from -0.1 V to the supply in steps of 50 mV, with its drain and source at the operating point, so that W and K are tables of its gate-source voltage.

Record
------

The record deck is the block with the benches' conventions: the supply from the corner, IBIAS sunk from it, the LO at 5 dBm on both pins, 0.5 pF on each IF pin and a maximum step of 23.36 ps. Each RF pin is driven through 50 ohm from a noise voltage of 4kT·50 ohm at 290 K, the reference temperature of a noise figure, in series with a tone of -40 dBm at LO + 30 MHz.

- A transistor's noise is a behavioural current from drain to source, I = w(t)·Tw(vgs) + f(t)·Tf(vgs), where w and f are samples of unit white noise and of flicker noise of density 1/f, and Tw and Tf are pwl() tables of sqrt(W/(2·step)) and sqrt(K) over the gate-source voltage. Each switch's noise therefore follows its conductance through the LO cycle and is not held at its value at the crossing. Each table runs flat for 10 V beyond its ends, since pwl() extends its end slopes.
- A resistor's noise is a current between its ends from one set of samples of W and K. Resistors on the same two nets, such as the strings of RS1, share it in proportion to their conductance.
- On an extraction each element's current enters at the element's own devices, which are found in the simulated netlist by their model and the nets of their gate and channel ends, either way round. The current is split over up to four of them, spread over the netlist's order, because a current source costs every step of the run. With every device of an element carrying its share, the static case on the reduced block read the same within 0.01 dB.

The samples are drawn in Python with a fixed seed (signoff's SIGNOFF_SEED where it sets one, else 1), independently for every element, at the maximum step, and played by ngspice's filesource from files of at most 16 nodes. ngspice's own trnoise sources were tried first. They put a breakpoint at each of their samples, and a 1 us record on the SG13G2 schematic took 192,384 time points where the plan counts 43,700. The filesource sets no breakpoints. It could not read lines of 48 columns, played zeros and only warned, so a run whose log holds that warning fails.

The record is 20 ns of settling and then 1 us in CI. The noise figure is

    NF = mean over the bins of S_k / (2 · 4k·290 K·100 ohm · |H|²),

where S_k = a_k²·T/2 is the one-sided density of the differential IF voltage in the bin at k/T, a_k the bin's peak amplitude by the single-bin DFT, T the record, and the bins run from 1 MHz up to but not at 26 MHz, 25 of them in 1 us and 75 in 3 us. |H| is the tone's peak at IF over its EMF, the gain from the source to the output, taken equal at both sidebands. A tone less than 30 dB above a bin's noise fails the run. Noise from the source at the LO's harmonics counts as added noise. ``make nf-long`` runs the bench with a 3 us record at every corner of both kits outside CI.

The bench prints ``nf_dsb_db``, ``nf_output_density`` (V²/Hz), ``nf_tone_gain_db`` and ``nf_bins``.

Wiring
------

Magic's wiring resistors are noisy in .noise and silent in a transient. In the static case on the reduced block of the block as sized with the switches' IF conductance, the wiring of GP, GN and RFBIAS carried 30 % of the output noise in .noise, where the gate nets' resistors of 120 to 360 ohm lie in series with RG1 and RG2. The wiring of every other net held 0.7 % together, the source nets SP and SN 0.15 % each. The bench gives each wiring resistor of GP, GN and RFBIAS a noise current of 4kT/R at the corner's temperature and leaves the others silent.

Static case
-----------

The static case holds the switch gates LP and LN at their bias plus and minus half the LO's peak, with the LO pins at 0 V, so that M3 and M5 conduct and the block is a linear amplifier. DC levels on the LO pins would not do, because CC couples them to the gates. The elements are sized at the held operating point, the record is 20 us at a step of 1 ns (500 bins over the band), and the source is sized at the circuit's temperature, as .noise takes it. ngspice's .noise of the whole block with the gates held gives the reference density at the same bins. ``benches/nf_static.py`` prints both and fails when they differ by more than 1 dB either way. The 25 bins of a 1 us record would put a correct estimator outside 1 dB about one seed in four, so the static case takes 500.

.. list-table::
   :header-rows: 1

   * - block, at tt
     - transient estimate, V²/Hz
     - .noise, V²/Hz
     - difference
   * - SG13G2 schematic
     - 5.64e-17
     - 5.59e-17
     - +0.04 dB
   * - SG13G2 reduced block
     - 7.37e-17
     - 7.96e-17
     - -0.34 dB
   * - SKY130 schematic
     - 9.47e-16
     - 9.70e-16
     - -0.11 dB

Each row is one run of ``benches/nf_static.py`` on the designs of commit 2dd766f, at seed 1. On the reduced block the static case read -1.57 dB before the wiring of GP, GN and RFBIAS carried noise, and +1.20 dB on an earlier layout when each element's current entered at the pieces named after its nets, which belong to other devices (review N11).

Two planted faults apply to a copy of ``ebes/mixer/noise.py`` in ``tests/test_nf.py``. ``tests/faults/double_resistor_noise.patch`` plays every resistor of the block at twice its density, and the static case on the schematic then read +2.46 dB and failed. ``tests/faults/double_input_pair_noise.patch`` plays M1 and M2 at twice their density. It read +0.92 dB and passed, because the input pair carries about a fifth of the static case's output noise, where RG1 and RG2 carry most of it. It stands as a listed miss.

Figures
-------

The table gives the noise figure of each corner from the signoff runs of ``mixer_sg13g2`` on the reduced block and of ``mixer_sky130`` on its schematic, with the bench's 1 us record, beside the sizer's prediction from the sized json. The runs are one signoff run of each configuration on the tree committed as 2dd766f, on the 8-core host beside other work.

.. list-table::
   :header-rows: 1

   * - corner
     - SG13G2, after extraction
     - SG13G2, predicted
     - SKY130, schematic
     - SKY130, predicted
   * - tt
     - 6.87 dB
     - 6.41 dB
     - 12.37 dB
     - 5.78 dB
   * - ss_hot
     - 8.28 dB
     - 6.93 dB
     - 13.78 dB
     - 6.55 dB
   * - ff_cold
     - 6.27 dB
     - 6.35 dB
     - 11.83 dB
     - 5.37 dB
   * - ss_cold
     - 6.32 dB
     - 5.96 dB
     - 11.27 dB
     - 5.51 dB
   * - ff_hot
     - 8.44 dB
     - 6.76 dB
     - 12.77 dB
     - 5.94 dB

Every corner of both kits meets the stretch limit of 15 dB. The least margin is 6.56 dB on SG13G2, at ff_hot, and 1.22 dB on SKY130, at ss_hot. The 25 bins of the 1 us record give each figure a spread of about 0.9 dB.

On SG13G2 the bench lies -0.1 to +1.7 dB from the prediction, and highest at the hot corners. On SKY130 it lies 5.9 to 7.2 dB above it. The prediction leaves out the switches' noise and all flicker noise (Mixer sizer, Predictions). Two diagnosis runs on scratch copies of the bench at SKY130 tt, not kept, read 11.18 dB with every flicker part set to zero and 8.73 dB with the switches' noise removed as well, against 12.37 dB. The rest of the gap to the prediction was not split into its parts.

Limitations
-----------

- The samples are linear between points, which rolls the white noise off as sinc⁴ of the frequency times the step, 0.15 dB at the LO and 0.48 dB at three times it. Noise translated from the LO's harmonics reads up to about 0.2 dB low.
- A transistor's tables run over its gate-source voltage at the drain and source voltages of the operating point with the LO at its crossing. The input pair's noise follows its own gate-source voltage, which the LO barely moves.
- The gate poly resistance that the layout description computes is in neither netlist, and the bench adds none. The kit's transistor model carries a gate resistance of its own, whose noise the element runs read with the rest of the device's. The sizer's prediction adds the computed resistance.
- The Verilog-A model carries no noise.
- No test reads the switches' currents at the held point of the static case.
