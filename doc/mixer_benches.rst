Mixer benches
=============

Four benches measure the binding rows of the mixer: cg, iip3, p1db and idd. ``ebes benches mixer --kit KIT`` renders them from the sized json into ``build/benches/KIT``, from the jinja2 templates ``benches/*.sp.j2``, and ``make benches`` renders both kits. signoff runs them at the five locked corners, on the block's own extraction for ``mixer_sg13g2`` and on the schematic for ``mixer_sky130``. The plans follow the plan's section Conventions of the benches, with the changes that the section Changes to the plan gives.

Conventions
-----------

Every bench drives the block as the plan describes. The supply comes from ``{vdd}``, which signoff sets for each corner, and a current source sinks IBIAS from it, so the supply's current counts IBIAS too. The LO is a 2.14 GHz sine at 5 dBm, 0.281 V peak on each pin in antiphase. Each RF tone of P dBm has a peak differential voltage of sqrt(2·50 Ω·1 mW·10^(P/10)), split in antiphase between RFP and RFN. Both inputs sit at 0 V, since the block couples them through its own capacitors. Each IF pin carries 0.5 pF to ground. The maximum time step is a twentieth of the LO period, 23.36 ps, and the solver is ngspice's default.

Each deck sets ``vntol=1e-8``. With ngspice's default of 1 uV the IM3 products, about 10 uV at tt, read 2.6 dB low against a run at a relative tolerance of 1e-5, with the same time points. At 10 nV the two agree, at no cost in steps.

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

A gain is 20·log10 of the tone's peak at IF over its peak differential input. IIP3 is P + (Pfund − PIM3)/2, with P the power of each tone.

Frequency plans
---------------

The post script checks its plan before it reads a bin, and refuses a plan in which

- the LO, a tone or a measured product holds other than a whole number of periods in the window,
- a fundamental bin holds another product of first or second order, or
- an IM3 bin holds any other product up to third order.

The products are every combination of the tones up to third order with the LO harmonics up to the seventh, each frequency folded to its absolute value. The first check also refuses a window that is off the grid.

The iip3 figure is refused when the larger IM3 product stands less than 30 dB above the simulator's floor. No bin of the grid is free of products, because the odd-order products of higher order fill every odd multiple of 5 MHz at about 1 uV on the SG13G2 schematic at tt. The floor is therefore read as the least amplitude over the grid's bins up to 500 MHz that hold none of the plan's products, which bounds a flat floor from above. That rule did not refuse the runs at ngspice's default vntol, whose IM3 read 2.6 dB low, so the numerical soundness of the figure rests on the tests of the step and of the tolerance below, and not on the floor.

The negative-frequency fold puts the fifth-order product of the lower tone, 2·f1 − f2 moved by one more spacing, on the 5 MHz IM3 bin. At -25 dBm it lies far below IM3, and the two IM3 products agreed within 0.3 % after 1 us of settling on the schematic at tt, ss_hot and ss_cold (the runs of the settling table below).

Compression sweep
-----------------

p1db is a command bench, ``benches/p1db.py``. For each corner it reads the predicted P1dB from ``build/benches/KIT/p1db.json``, which ``ebes benches`` writes from the sized json, and runs each step as a fresh transient from the operating point, with the rendered ``p1db.sp``, signoff's header and netlist, and the step's peak as the parameter ``rf_peak``.

1. The reference step at -30 dBm gives the reference gain.
2. The sweep starts 6 dB below the prediction, never below -15 dBm, and rises in 1 dB steps until the gain has fallen 1.5 dB below the reference or 14 steps have run.
3. When its first step is already 0.5 dB or more compressed, the sweep runs once more from 6 dB lower.
4. P1dB is interpolated linearly in compression between the two neighbouring steps that straddle 1 dB. When no step reaches 1 dB, the top step's power is printed with ``p1db_lower_bound = 1``. A first step still 1 dB compressed after the restart fails the run.

A fresh run for each step keeps every step's settling the same and lets the sweep stop early. Each step costs about 3,000 time points, so a sweep of eight to fifteen steps with its reference costs 24,000 to 45,000.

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
