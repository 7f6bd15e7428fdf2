Behavioural model of the mixer
==============================

``ebes model mixer`` writes a Verilog-A model of ``mixer_sg13g2`` at one corner, from the sized json and, where signoff has run, from signoff's figures after extraction. OpenVAF compiles it into an OSDI library that ngspice 45 loads. A spice subcircuit of the cell's name instances the library, so every deck of the project runs on the model unchanged. The plan (ebes architecture, section Hand-over views) holds the model's CG and IIP3 to those of the transistor level at tt in ngspice, with the tolerances under Checks.

The model carries conversion gain, a third-order intercept, compression, the supply current and the IF common mode. It carries no noise. The nf bench measures the block's DSB noise figure (``doc/mixer_noise.rst``), and the model does not take that figure yet.

The model
---------

The module has the cell's name and its nine ports in the schematic's order. Each stage of the block is one equation.

1. **Coupling.** Each differential input, V(RFP, RFN) and V(LOP, LON), reaches the core through a first-order high pass. Its time constant is the sizer's differential time constant of the coupling capacitor with its gate resistor. A DC difference between two input pins therefore does not reach the core, as on the block, while the RF and the LO pass whole.
2. **Input pair.** The coupled RF voltage x passes a cubic, x − c3·x³. For two tones of peak A each, the IM3 products equal the tones at A² = 4/(3·c3), so c3 follows from IIP3 with A = sqrt(2·50 Ω·P). Past the cubic's peak, at x = 1/sqrt(3·c3), x is held at the peak, so the output never falls as the drive rises.
3. **Output limit.** A soft limit then bends the cubic over at a level that compresses one tone at the given P1dB by 1 dB against a tone at -30 dBm, as the p1db bench measures it. The limit's knee is a twentieth of its level wide, so at the levels of the cg and iip3 benches it moves neither the gain nor the cubic term. Where the cubic alone compresses by 1 dB before the given P1dB, the limit sits at the cubic's peak, and ``ebes model`` prints the model's own P1dB.
4. **Switch quad.** The coupled LO steers the signal by tanh(v_LO/w). A hard sign would have the fundamental 4/π of an ideal commutator. The width w is solved so that the fundamental at the benches' LO (2.14 GHz at 5 dBm, 0.562 V peak differential) is the sizer's switching efficiency η times 4/π. The shape of the switching therefore carries the loss of a sine LO, and the gain constant does not.
5. **Gain constant.** The IF tone takes half of the switching's fundamental, so CG = gm·RL·(2/π)·η, and the renderer sets gm from the given CG, RL and η. The coupling and the cubic take 0.006 dB from the gain at the cg bench's level, and the gain constant leaves them out.
6. **Loads.** Each IF pin has RL to VDD and sinks a branch current with half of the signal current gm·y·tanh(v_LO/w) of either sign, so V(IFP) − V(IFN) = RL·gm·y·tanh(v_LO/w), where y is the limited output of the input pair. The sign is the block's. With LOP above LON, M3 takes the current of M1 from IFN, so V(IFP) − V(IFN) rises with V(RFP, RFN). The 0.5 pF of the benches forms its pole with RL as it does on the block. RL is the sizer's load resistance at the corner.
7. **IF common mode.** The branch current is (VDD − if_cm)/RL, with the corner's VDD from the locked limits file. The IF common mode therefore follows VDD one for one, as it does over resistive loads.
8. **Supply.** A current from VDD to VSS makes up the rest of the supply current. The benches feed IBIAS from VDD and count it in the supply current, so the model's own VDD pin draws the supply current less the nominal IBIAS and less the two branch currents, and the idd bench reads the figure the model was given.
9. **IBIAS.** The pin sinks its current to VSS like a diode-connected device, I = IBIAS·(F(V)/F(Vb))², where F is a softplus of the voltage over a threshold. It carries the nominal IBIAS at Vb, the sizer's voltage of that node, with a fixed overdrive, and falls off exponentially below its threshold. The pin's current sets nothing else in the model.
10. **Input capacitance.** Each RF pin carries the input pair's gate capacitance in series with its coupling capacitor to VSS, and each LO pin the capacitance of its two switch gates in series with its own.
11. **Time step.** The switching draws no charge, so nothing in the circuit makes ngspice shorten its steps at the LO's zero crossings. The model bounds the step with ``$bound_step`` to an eighth of the time that the benches' LO takes to cross one switch width. At the benches' own step of 23.4 ps, CG read 0.19 dB low, and a model without a cubic showed IM3 products 42 dB under its tones.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - behaviour in the model
   * - RFP, RFN
     - differential RF input through the coupling high pass, with the RF gate capacitance to VSS on each pin
   * - LOP, LON
     - differential LO input through the coupling high pass, with the LO gate capacitance to VSS on each pin
   * - IFP, IFN
     - RL to VDD and the branch current with half of the signal current to VSS on each pin
   * - IBIAS
     - sinks its current to VSS as a diode-connected device
   * - VDD, VSS
     - the loads, the branch currents and the supply remainder, with VSS as the reference of every internal node

Parameters
----------

Every parameter is a module parameter whose default the renderer writes, so the model card of the wrapper names none. The values are those of the model built from the figures at tt in the run under Checks.

.. list-table::
   :header-rows: 1

   * - parameter
     - derived from
     - value at tt
   * - ``transconductance``
     - CG, RL and η, by the gain constant
     - 22.42 mS
   * - ``load_resistance``
     - the sizer's RL
     - 130.26 Ω
   * - ``switch_width``
     - η at the benches' LO
     - 0.213 V (η = 0.932)
   * - ``step_bound``
     - ``switch_width`` and the benches' LO
     - 3.52 ps
   * - ``third_order``
     - IIP3
     - 1.549 V⁻²
   * - ``input_peak``
     - the peak of the cubic
     - 0.464 V
   * - ``output_limit``
     - P1dB, at most the cubic's peak output
     - 0.279 V, 0.90 of the cubic's peak
   * - ``limit_knee``
     - a twentieth of ``output_limit``
     - 13.9 mV
   * - ``branch_current``
     - the corner's VDD, the IF common mode and RL
     - 2.657 mA
   * - ``supply_remainder``
     - the supply current less IBIAS and both branch currents
     - 0.039 mA
   * - ``bias_current``
     - the sized json's IBIAS
     - 50 uA
   * - ``bias_threshold``
     - the sizer's voltage of the IBIAS node, less 0.15 V
     - 0.724 V
   * - ``bias_knee``
     - fixed, the width of the threshold's softplus
     - 50 mV
   * - ``bias_overdrive``
     - the softplus at the sizer's voltage of the IBIAS node
     - 0.152 V
   * - ``rf_capacitance``, ``lo_capacitance``
     - the sizer's gate capacitance and coupling ratio
     - 370 fF, 474 fF
   * - ``rf_coupling``, ``lo_coupling``
     - the sizer's differential time constants of the gates
     - 3.35 ns each, a corner at 47.5 MHz

With ``--figures``, CG, IIP3, P1dB and the supply current come from signoff's values at the corner. The IF common mode, RL, η, the time constants, the capacitances and the IBIAS voltage always come from the sizer's prediction, because signoff measures none of them. The first lines of the Verilog-A file name which figures it was written from.

Building the model
------------------

``ebes model mixer --kit sg13g2 --sized JSON [--figures VALUES_CSV] [--corner tt] [--limits signoff] --out build/model/mixer_sg13g2.va`` renders ``ebes/mixer/mixer_model.va.j2`` and writes the wrapper ``mixer_sg13g2.spice`` beside it from ``ebes/mixer/mixer_model.spice.j2``. It then compiles ``mixer_sg13g2.osdi`` with ``openvaf --target_cpu generic``, because OpenVAF otherwise compiles for the host's own processor. The command fails, and leaves no library, when openvaf is missing or fails. It also refuses a missing or garbled sized json, a sized json without one of the fields it reads, an unknown kit or corner, and a values.csv that is missing, has other columns, lacks one of its four rows at the corner, gives one twice, in another unit or not as a number, or gives the rows of the corner on two netlists.

The wrapper loads the library with ``pre_osdi`` in a ``.control`` block, which ngspice runs before it reads the circuit. The kit's start-up file still loads its own PSP libraries. The wrapper names the library by its absolute path, so it serves the build folder it was written in.

Checks
------

``benches/model_check.py`` builds the model at tt from the sized json and signoff's values.csv into ``build/model`` and runs the project's own benches at tt, with the project's header, two runs at a time. The cg, iip3, idd and p1db benches run on the model, and the cg bench runs on ``build/reduced/mixer_sg13g2.spice``, the reduced extraction that signoff simulates. The script prints the figures side by side and fails with a line that names each figure outside its tolerance. A missing or garbled input, a run that fails, a p1db sweep that reaches no 1 dB of compression and a figure that is not a number fail it too.

.. list-table::
   :header-rows: 1

   * - row
     - held to
     - tolerance
   * - ``cg_db`` of the model
     - signoff's CG at tt after extraction
     - 0.5 dB
   * - ``iip3_dbm`` of the model
     - signoff's IIP3 at tt after extraction
     - 0.5 dB
   * - phase of each IF tone of the cg bench, at 30 and 20 MHz
     - the same tone of the reduced netlist's run
     - 60 degrees
   * - ``idd_ma`` of the model
     - the supply current it was built from
     - 0.02 mA
   * - ``if_cm_v`` of the model
     - the IF common mode it was built from
     - 2 mV
   * - ``p1db_dbm`` of the model
     - the P1dB it was written for
     - 0.3 dB
   * - ``cg_db`` of the reduced netlist's run
     - signoff's CG at tt
     - 0.05 dB

The phase row catches a swapped IF sign, which leaves the magnitude of CG whole and turns each IF tone by 180 degrees. The last row holds signoff's values.csv to the netlist and the decks of this run, because the same deck on the same netlist gives the same CG.

The run below was made with the working tree at commit f30d235 and this page's files not yet committed, on an 8-core host shared with other work at a load average of 6.3 to 6.8. It ran ``benches/model_check.py`` with paths to copies of the sized json, the rendered decks, the reduced netlist and values.csv of the signoff run whose inputs included the reduced netlist with sha256 87f4e4038cb9…, each identical to its file under ``build``.

.. list-table::
   :header-rows: 1

   * - row
     - model
     - held to
     - difference
   * - ``cg_db``
     - 4.755 dB
     - 4.772 dB
     - -0.017 dB
   * - ``iip3_dbm``
     - 9.355 dBm
     - 9.348 dBm
     - +0.007 dB
   * - phase at IF 30 MHz
     - -0.7 degrees
     - 21.7 degrees
     - -22.4 degrees
   * - phase at IF 20 MHz
     - -0.5 degrees
     - -24.1 degrees
     - +23.7 degrees
   * - ``idd_ma``
     - 5.4026 mA
     - 5.4026 mA
     - below 0.0001 mA
   * - ``if_cm_v``
     - 0.8539 V
     - 0.8539 V
     - below 0.1 mV
   * - ``p1db_dbm``
     - -0.443 dBm
     - -0.453 dBm
     - +0.010 dB
   * - ``cg_db`` of the reduced netlist
     - 4.772 dB
     - 4.772 dB
     - below 0.0001 dB

``make test-model`` at commit a2c6f53, on the signoff run of commit 61d3ce1 whose figures the datasheet gives, printed the same figures to the digits of the table, in 32 s.

In the same setting, a model built with twice the gain read 10.78 dB, 6.0 dB over signoff's CG, and a model with its IF pins swapped in the wrapper kept its CG and read 157.6 and 156.3 degrees from the reduced netlist's tones. The check failed both and named the figure each time.

``tests/test_model.py`` holds the renderer's refusals, the check's comparison just inside and just past each tolerance on either side, and the phase helper on known waveforms. Its real runs of the model on the fixture's figures hold CG and IIP3 within 0.05 dB of the figures, put a model with twice the gain and one with swapped IF pins through the check, hold the IBIAS pin's voltage at its nominal current, and compare the IF tone with a hand calculation. The hand calculation integrates the switching's fundamental afresh and takes in the coupling and the cubic. For the model of the run above it gives 17.312 mV at IF 20 MHz for a tone of -30 dBm, where the cg bench read 17.288 mV, 0.012 dB less. The fixture is signoff's values.csv of the run above.

Time
----

The steps below ran one after another, each ngspice run with one thread, on the same host at a load average of 3.4 to 3.6. The render and compile step was pinned to one core with ``taskset`` and ran three times.

.. list-table::
   :header-rows: 1

   * - step
     - time points
     - time
   * - render and compile, ``ebes model``
     -
     - 1.1 to 1.6 s, of which OpenVAF 0.3 s
   * - cg on the model
     - 34,088
     - 1.1 s
   * - iip3 on the model
     - 340,830
     - 3.9 s
   * - idd on the model
     - 17,047
     - 0.3 s
   * - p1db sweep on the model, ten steps with the reference
     - 198,870
     - 3.3 s
   * - cg on the reduced netlist
     - 5,144
     - 24.0 s

``benches/model_check.py``, which ``make test-model`` runs, took 27.6 s in the run above with its two runs at a time, and 36.5 s of processor time. pytest of ``tests/test_model.py`` took 7 to 15 s in five runs on the shared host.

Limits
------

- The model has no noise.
- One file holds one corner. Temperature and process are not in the model, and VDD moves only the IF common mode.
- The figures hold at the benches' LO. A weaker LO lowers the gain through the switching's shape, which was fitted at the benches' LO alone, and ``step_bound`` assumes that LO's slope.
- The current into IBIAS is not followed. The model gives its gain and draws its supply current with IBIAS open.
- The model has no delay, so its IF tones stand apart from the transistor level's by the phases under Checks.
- Only RL and the external load set the IF pole. The block's own capacitance on its IF nodes is not in the model.
- There is no LO feedthrough, mismatch, even-order product or output headroom.
- The input impedance is the gate capacitance alone. The model's figures hold with the RF and LO pins driven from voltage sources, as in the benches. On the block the gate bias resistors load both ports differentially, and the model leaves them out, so a source with resistance puts more RF and LO on the model's pins than on the block's.
- The cubic sets P1dB where it compresses before the given figure. With signoff's figures this happens at ff_cold, where the model compresses 1.42 dB before signoff's P1dB of 0.88 dBm.
- The step bound costs about seven steps of the model for each step of the benches. A longer run of the model may raise ``step_bound`` on its model card at the cost of the accuracy given under Time step.
