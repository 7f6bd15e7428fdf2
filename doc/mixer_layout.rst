Mixer layout on SG13G2
======================

``layout/mixer.py`` draws the sized SG13G2 mixer of ``doc/mixer_sizer.rst`` with klayout.db, from the primitives in ``layout/primitives.py``. The primitives draw from the kit's layers and take every rule value from ``ebes/kits/sg13g2.py``. ``make gds`` draws ``build/sized/mixer_sg13g2.json`` into ``build/gds/mixer_sg13g2.gds``, and signoff's configuration ``signoff/mixer_sg13g2.toml`` judges it.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - primitive
     - what it draws
   * - mos_array
     - an even number of fingers on one diffusion, a dummy finger at each end with its gate joined on Metal1 below the diffusion, a contacted poly bar above, Metal1 on every diffusion column, and Metal2 straps for source, drain and gate, each up to 1.4 um tall where the finger allows
   * - rppd
     - one or more poly segments in series with the kit's heads, contact bars, salicide block, pSD and EXTBlock
   * - mim
     - cap_cmim units in a row or a column over one Metal5 bottom plate, each with its MIM plate and Vmim cuts, under one TopMetal1 top plate, and a strip below the plates where either plate comes down to Metal2 through a stack of every metal
   * - via_stack
     - metal on every level between two metals over a box, with via arrays spaced for their size
   * - guard_ring
     - a closed p+ ring, 0.4 um wide, with Metal1 over it and a contact at least every 1 um along its centre line

Floorplan
---------

The block is mirrored about its vertical axis. The left half holds one device of each pair, M1, M3, M4, RL1, RG1, RG3, CC1 and CC3 with the strings of RS1, and the right half holds their images, M2, M5, M6, RL2, RG2, RG4, CC2 and CC4 with the strings of RS2. The half is drawn and routed once and copied onto its image, so that both halves see the same wiring. Each device of the pair and of the quad is split into two units of equal fingers. The rows run as follows, from the bottom.

.. list-table::
   :header-rows: 1

   * - row
     - left half
     - right half
   * - 1
     - the strings of RS1, half of them under each unit of M1
     - the strings of RS2
   * - 2
     - M1, M1
     - M2, M2
   * - 3
     - M3, M4
     - M6, M5
   * - 4
     - M4, M3
     - M5, M6
   * - 5
     - RL1
     - RL2
   * - 6
     - RG3, RG1
     - RG2, RG4
   * - 7
     - CC3, CC1, a column of units each
     - CC2, CC4

The replica and the divider, RD1, MR3, MR1, RSR and RD2, have no partner. They are drawn once in row 6 between the bias resistors of the two halves. The grounded heads of the source strings stand on a Metal1 and Metal2 bus that covers the bottom side of the ring, and the input pins lie on the top edges of the capacitors' bottom plates.

In the quad, M3 and M4 share one centroid in the left half and M5 and M6 share another in the right, and each LO phase has its centroid on the block's axis. The input pair is not in common centroid. A device whose units lay on both sides of the axis would map onto its partner in the image, so its gate, source and drain nets would all have to cross the axis as the IF nets do. The pair keeps each device in its own half instead. A gradient across the axis then offsets the pair, and the switches carry that offset to IF at the LO frequency, not at DC. The offset of the quad, which sets the DC difference of the IF pins, stays in common centroid.

A p+ tap strip on VSS runs across the ring in the gap below every row of transistors, because the kit's latch-up rule wants a tap within 20 um of every n+ diffusion and the ring lies farther than that from the middle of a block that the capacitors widen. The dummy gates of every unit join the strip below them on Metal1, as does a grounded head in the bias row. The ring encloses everything, and ``rules/guard_ring.drc`` checks it.

Wiring
------

Each unit of M1 drops its source strap straight onto the heads of its strings on Metal2. The degeneration is about 10 ohm, and in an extracted probe of an earlier draft a route from the source straps up through the vias to a Metal4 trunk and back down added about 7 ohm to it. The two units are also joined on a trunk, which carries only the difference of their currents.

The other nets of the half are routed by ``layout/route.py``. Bars of a net are added in groups, one for each row, and each group gets a Metal4 trunk near its bars, to which Metal3 stubs drop from the bars, each on a track of its own. A net with trunks in several rows gets a Metal3 spine on the outer side of the rows that joins them. The nets that carry the core's current, the drains of the pair, the IF nets and VDD, have 1.6 um trunks, a third of the tracks over each bar as stubs, and resistor heads whose Metal2 grows 1 um away from the body, because a via cut is about 9 ohm in the extraction. A narrow unit or resistor has its Metal2 bars drawn across a 4 um footprint so that each bar finds its stubs. Where a capacitor's top plate comes down through its stack of metals, its stubs land on a Metal2 tail below the stack, and the router keeps its trunks off the stack and the plates.

A band 4.2 um wide on each side of the axis holds no stub and no unit. The nets that are their own image, VDD, IBIAS and RFBIAS, run their trunks to the axis, where each meets its image. The replica's own router lands its IBIAS and RFBIAS stubs on those trunks and keeps its other trunks off the half's.

Three kinds of wiring are drawn once over the whole cell after the mirror, because the image of the half maps M3, on LP and IFN, onto M5, on LP and IFP.

.. list-table::
   :header-rows: 1

   * - wiring
     - drawn
   * - IF crossover
     - Each switch row holds both IF nets in each half, and the trunk of IFN in the left half must reach IFN's trunk in the right, which lies at the height of IFP's. In each row one IF net climbs from its trunk to Metal5 at the band's edge, crosses, and comes down on the far side, and the other drops to Metal3 and climbs back. The two paths are mirror images with two via arrays each. The climbing net is the drain of the row's outer unit, IFN in row 3 and IFP in row 4, so each IF net crosses once on each metal.
   * - LO straps
     - Two Metal4 straps run over the whole cell above each switch row, one for each phase. The outer unit's phase takes the lower strap, LP in row 3 and LN in row 4, so each phase has one lower and one upper strap. Each switch's gate bar takes three Metal3 stubs, which rise past both straps of its row and land on its own phase.
   * - LO drops
     - CC3 and CC4 drop their top plates on Metal5 from their stacks through all four straps, with Via4 arrays on the straps of their own phase.

Ports are pins in the top cell. RFP, RFN, LOP and LON lie on the bottom plates of their coupling capacitors on Metal5. VDD and IBIAS have their pins on their trunks, centred on the axis, because a pin's label marks where the extraction feeds the net. IFP has its pin on the trunk of RL1's head and IFN on its image. VSS has its pin on the middle of the bus.

The RF gate nets GP and GN run from the top plates of CC1 and CC2 to the gates of the input pair, and their series resistance works against about 0.4 pF of gate capacitance at 2.14 GHz. Routed like any other net, on 0.3 um trunks and spines and single via cuts, each reached 84 to 108 ohm in Magic's extraction of the layout of commit 7333a1f, and the cg bench gave 2.58 dB at tt on that netlist against 5.12 dB on the schematic. On a reduction of it with the wiring resistors of those nets set to 1 mohm, the same bench gave 5.03 dB. Each RF gate net therefore drops on Metal5, as wide as its capacitor's stack, from the stack straight onto its trunk over the pair row, with a Via4 array where they cross, and the bars of GP and GN take stubs on half their tracks. In the layout of commit ffa9874, before the mirror, a nodal solve of Magic's extraction put GP at 11.6 ohm and GN at 8.9 ohm from the stack to the joined units of the pair. The mirrored layout makes the two nets images of each other, and they have not been solved again.

Ranges
------

The layout draws any sized json whose devices lie in the ranges that the kit module states, and refuses a device outside them with a message that names the device and the field.

.. list-table::
   :header-rows: 1

   * - field
     - range
     - source
   * - finger width
     - 1.2 to 10 um
     - the mos_array's two straps at the least, and the finger width at the most
   * - channel length
     - 0.13 to 2 um
     - the lengths of the gm/ID tables
   * - fingers
     - 2 to 128
     - a core device takes a multiple of four, for two units of an even count
   * - resistor width and length
     - 0.5 to 40 um each
     - Rppd.a and the rppd PCell's least length, and the sizer's longest segment, which bounds the width too
   * - resistor segments
     - 1 to 64
     - the longest divider that the sizer writes is 40 segments
   * - capacitor side
     - 1.14 to 1000 um, with an area from 1.3 to 5625 um2
     - MIM.a, MIM.f and MIM.g
   * - capacitor units
     - 1 to 7
     - MIM.gR: four capacitors of seven units at the largest side stay under 174,800 um2 on a chip, and eight would not

``tests/cases/mixer_edges.py`` writes the sized design again at each edge: ``low`` takes the least finger width, length and count, the least resistor and the least capacitor unit, and ``high`` the greatest of each, with the widest resistor and the most segments on different resistors so that the block stays drawable. ``make check`` draws both and runs signoff's drc and lvs on them through ``signoff/edges/mixer_edge_low.toml`` and ``signoff/edges/mixer_edge_high.toml``. ``tests/test_layout.py`` holds a value just past each edge to a refusal.

Besides the block and the two edges, ``make check`` draws the low-current and the high-linearity sizes of the Mixer sizer's section Other sizes and runs signoff's drc, lvs and pex on each. The low-current size has 12 fingers in each of M1 and M2 and 8 in each switch, the high-linearity size 48 and 36, with seven units in each LO capacitor, the most that the range allows.

Finger width
------------

The finger width is 10 um, the field ``finger_w_um`` that the tables, the sizer and the layout read. The cost of a bench step on the extracted block falls steeply with the finger count, and ``doc/ci_budget.rst`` gives the measurements. The replica is drawn in 2 um fingers, the field ``replica_finger_w_um``, on a gm/ID table of its own, because its small width would otherwise take fingers whose current per um differs from the core's by 16 to 33 % (``doc/tables.rst``).

A finger contacted at one end has a distributed gate resistance of a third of its poly's. With salicided poly at 7.0 ohm per square (the kit's rsil sheet resistance at typical), a finger of 10 um by 0.13 um is 77 squares, 538 ohm end to end and 179 ohm as seen at its contact. With the 15.7 fF of gate capacitance that the core table gives a finger at M1's operating point at tt, its gate pole lies near 57 GHz, and the loss at 2.14 GHz is under 0.01 dB.

.. list-table::
   :header-rows: 1

   * - input
     - fingers on the net
     - gate resistance
     - effect
   * - RF, each of GP and GN
     - 36, of M1 or M2
     - 5.0 ohm
     - in series with the gate, it adds 0.26 dB to the sizer's predicted NF of 6.41 dB at tt, which includes it
   * - LO, each of LP and LN
     - 32, of two switches
     - 5.6 ohm
     - about 11 % of the 50 ohm of LO source on each side, in series with 0.5 pF of gates, so the LO swing at the gates is unchanged within 0.01 dB

Neither the schematic nor the extraction holds this resistance. Magic's extraction rules for the kit give gate poly no resistance, and in a probe during the review of the wide fingers the kit's transistor model showed the same gate input resistance, about 10 ohm, for one finger of 10 um as for five of 2 um. The table's figures are hand calculations, and the sizer computes the RF row's resistance the same way from the kit module's ``gate_poly_sheet_ohm`` (Mixer sizer, Predictions). The fingers are those of the block as sized with the switches' conductance at IF.

Extraction
----------

signoff extracts the block with resistance and capacitance (``parasitics = "rc"``), and its benches run on the project's reduction of that netlist, which ``doc/mixer_benches.rst`` describes. On the mirrored layout every binding row, cg, iip3, p1db and current, is met after extraction at all five corners in the first signoff run, so no row needed a further attempt. The Mixer benches page gives the figures, and the least margin is 0.37 dB of p1db at ss_cold. ``benches/operating_point.py`` runs an operating point of the schematic and of the extracted netlist at tt, with IBIAS and the supply and the inputs at 0 V behind their capacitors, and ``tests/test_extracted.py`` holds the IF pins and the supply current of the extraction within 5 % of the schematic's. It also cuts the gate resistor from RFBIAS to GP out of the extracted netlist and requires that the comparison then fails, so that an open gate bias cannot pass. A cut of the divider at RFBIAS was a listed miss of that test on the earlier sizes, because the switches held the current within 4 % and the IF pins within 5 % with the input pair's gates at the LO bias. On the block as sized with the switches' conductance at IF the comparison catches it, in the fresh-clone CI run of commit 2dd766f, so the test now requires it.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematic
     - extracted
     - difference
   * - IFP
     - 0.8767 V
     - 0.8547 V
     - -2.5 %
   * - IFN
     - 0.8767 V
     - 0.8547 V
     - -2.5 %
   * - supply current with IBIAS
     - 5.014 mA
     - 5.028 mA
     - +0.28 %

The table is from one run of ``benches/operating_point.py`` on Magic's extraction of the mirrored layout, the one committed with this page. The IF pins sit lower after extraction because the loads' current crosses the vias and trunks of VDD and of the IF nets.

IF offset
---------

The DC difference of IFP and IFN at tt shows how well the two halves match. ``tests/test_extracted.py`` holds it below 0.1 mV on Magic's extraction and on the reduced block. Each row below is one run of ``benches/operating_point.py`` at tt on a draft of the mirrored layout, on the reduced block unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - layout
     - IFP less IFN
   * - the layout of commit 9fa3e89, before the mirror, on both netlists
     - +0.019 mV
   * - the first mirrored draft, with the pins of VDD and IBIAS at the middle of the left half's trunks, on both netlists
     - +1.72 mV
   * - those pins centred on the axis
     - +0.886 mV
   * - IFP's pin on the trunk of RL1's head and IFN's on its image, where the left half's IFN trunk had taken it
     - +0.163 mV
   * - a crossover whose two paths are mirror images with two via arrays each, where one net had stayed on Metal4 without vias
     - +0.004 mV
   * - the climbing net taken from the outer unit of each row, so that it alternates, as committed, on both netlists
     - -0.001 mV

A pin's label marks where the extraction feeds its net, so a pin off the axis feeds one half through more wiring than the other. In the draft with the unbalanced crossover, the current from the far half reached each load through one crossing without vias and one with two via arrays, in parallel, and the row nearer the loads weighed more for IFP than for IFN.

The wiring capacitance of each net of a differential pair, summed over the capacitors of Magic's netlist that join a piece of the net to any other net, is given below for the layout of commit 9fa3e89 and for the mirrored layout of commit 99640f8, from one extraction each by signoff's pex check.

.. list-table::
   :header-rows: 1

   * - nets
     - before the mirror
     - mirrored
   * - GP, GN
     - 97.8 fF, 100.8 fF
     - 85.9 fF, 86.1 fF
   * - SP, SN
     - 61.9 fF, 58.9 fF
     - 52.7 fF, 52.7 fF
   * - XP, XN
     - 111.5 fF, 115.6 fF
     - 103.3 fF, 103.3 fF
   * - IFP, IFN
     - 69.5 fF, 74.1 fF
     - 82.8 fF, 82.9 fF
   * - LP, LN
     - 95.7 fF, 98.9 fF
     - 129.7 fF, 129.9 fF

The LO nets gained about 33 fF with the straps over the whole cell, and the IF nets about 11 fF with the crossover. Against the 0.5 pF of IF load and the 0.5 pF of switch gates on each LO net, neither is of note.

Extraction route
----------------

signoff's pex check signs off the block. Magic extracts it with resistance and capacitance, and the benches run on the project's reduction of that netlist (section Extraction). The route runs in seconds, its LVS matches the schematic, and its reduced netlist keeps the wiring resistance, which matters for the degeneration and the RF gate nets (section Wiring), at about the cost of a step of a netlist without any. KLayout-PEX, the extractor of the kpex command, was run beside it on the same layout as a candidate to replace Magic. Its mode with resistance did not finish on this layout, and its mode with capacitance alone leaves out the wiring resistance, so it stays a cross-check of capacitance outside the project and outside CI.

kpex needs Python 3.12 or newer, and the project's environment is Python 3.11. It ran from a virtual environment outside the repository, made with the pyenv build of Python 3.12.1 on the host (``/root/.pyenv/versions/3.12.1/bin/python -m venv``), into which uv installed klayout-pex 0.6.12 with the klayout module 0.30.12. Its LVS step called the host's KLayout 0.30.8. Each run read the GDS that ``make gds`` draws at commit f30d235 and the xschem netlist, with the 2.5D engine on one thread, for example ``kpex extract --pdk ihp-sg13g2 --gds GDS --schematic NETLIST --cell mixer_sg13g2 --2.5D --mode CC --blackbox true --threads 1``. Each kpex time below is one run on an 8-core host at a load of about 5, from the two kpex RC runs beside it and from other work. The time of signoff's pex check is the one its report gave for a run of the same layout, Magic's extraction is three runs of signoff's extraction script outside signoff at a load of about 3, and the reduction three runs of ``ebes reduce``.

.. list-table::
   :header-rows: 1

   * - netlist
     - made by
     - run time on one thread
   * - Magic's, as extracted
     - signoff's pex check
     - 5.3 s for the whole check, of which 2.9 to 3.8 s is Magic's extraction with resistance
   * - the reduction
     - ``ebes reduce``
     - 0.8 s
   * - kpex CC
     - ``--mode CC --blackbox true``
     - 80 s
   * - kpex CC, MIM from geometry
     - ``--mode CC``
     - 77 s
   * - kpex RC
     - ``--mode RC --reduce ticer``, with and without ``--blackbox true``
     - no netlist, stopped after 2 hours 45 minutes, and after 2 hours 25 minutes with ``--blackbox true``

.. list-table::
   :header-rows: 1

   * - figure
     - Magic's
     - the reduction
     - kpex CC
     - kpex CC, MIM from geometry
   * - transistors, rppd, cap_cmim
     - 148, 55, 14
     - 148, 55, 14
     - 148, 55, 14
     - 148, 55, none
   * - wiring resistors
     - 1,839
     - 689
     - none
     - none
   * - ties of 1e15 ohm to ground
     - 55
     - 55
     - none
     - none
   * - capacitors
     - 1,442
     - 198
     - 399
     - 399
   * - nodes
     - 638
     - 428
     - 58
     - 58
   * - RFP, RFN
     - 123.7 fF each
     - 123.7 fF each
     - 124.0 fF each
     - 19,366 fF each
   * - LOP, LON
     - 164.7 fF each
     - 164.7 fF each
     - 166.1 fF each
     - 25,862 fF each
   * - IFP, IFN
     - 82.8 fF, 82.9 fF
     - 82.8 fF, 82.9 fF
     - 57.8 fF each
     - 57.8 fF each
   * - IBIAS
     - 29.4 fF
     - 29.4 fF
     - 19.1 fF
     - 19.1 fF
   * - VDD
     - 5.6 fF
     - 5.6 fF
     - 5.2 fF
     - 5.2 fF
   * - VSS
     - 776.0 fF
     - 824.0 fF
     - 762.2 fF
     - 762.2 fF
   * - cg at tt
     - 4.770 dB
     - 4.772 dB
     - 4.710 dB
     - 4.711 dB
   * - cg at ss_hot
     - 3.011 dB
     - 3.013 dB
     - 2.977 dB
     - 2.959 dB
   * - a step of cg at tt
     - 67.9 ms
     - 4.96 ms
     - 4.12 ms
     - 4.49 ms
   * - a step of cg at ss_hot
     - 52.9 ms
     - 6.39 ms
     - 6.10 ms
     - 4.64 ms

``benches/pex_compare.py`` counts every netlist with the same code. A wiring resistor or capacitor is an R or C line with a plain value, a device is an instance of a transistor, rppd or cap_cmim, and a resistor to the global ground is a tie, which Magic adds to keep a floating piece defined. The net of a port is its node and every node that wiring resistors join to it, and its capacitance is the sum of the capacitors with one end on the net and the other on any other net or on ground. The IF nets of Magic's netlist read what the table of section IF offset gives for the mirrored layout. The reduction moves each coupling under 1 fF to ground at both ends, which adds 48 fF to VSS.

The cg figures come from one run of ``benches/pex_compare.py --cg`` on the five netlists, the schematic among them. It renders the project's cg deck with the plan of the cg bench and runs it with the project's own header, as ``tests/test_bench_runs.py`` does, two runs at a time, each ngspice on one thread, on an 8-core host at a load of 3 to 7 from other work. Every run took 5,144 steps. The cost of a step is ngspice's transient analysis time over its accepted time points, and it holds only as a ratio between the columns of that run. On the schematic the deck gave 5.111 dB at tt and 3.416 dB at ss_hot.

On the port nets RFP, RFN, LOP, LON and VSS the two routes agree within 2 %, VDD within 0.4 fF, and kpex finds about a third less on the IF nets and IBIAS. Its capacitance-only netlist gives cg 0.06 dB lower at tt and 0.03 dB lower at ss_hot than Magic's full one. Without ``--blackbox true`` kpex leaves out the 14 MIM devices and writes their plate capacitance as plain capacitors from its own process values, so that it shows on the port nets. That capacitance stays the same at every corner, where the kit's cap_cmim model follows the corner's cap setting, cap_wcs at ss_hot. With ``--blackbox true`` the capacitors stay devices of the kit, and kpex's netlist runs in ngspice with the kit's models unchanged. It names devices and nets in KLayout's form (``X$1``, ``\$2``), writes each finger of a transistor, each rppd and each cap_cmim as an instance of the kit's subcircuit with its w and l, puts the substrate's capacitance on VSS, and orders the ports IFN IFP VDD IBIAS LOP RFP RFN LON VSS, so the script connects the deck by port name.

In the mode of the earlier probe, ``--mode RC --reduce ticer``, kpex wrote no netlist of this layout. Both runs were stopped at the times in the first table, each on one thread, the run with ``--blackbox true`` started 20 minutes after the other. kpex's resistance extraction takes about two minutes and makes 134,550 resistors between 90,491 nodes on 58 nets. Of those nodes, 72,852 lie on the top plates of the four coupling capacitors, the nets GP, GN, LP and LN, one on MIM and one on TopMetal1 for each of the 36,414 Vmim cuts that the mim primitive draws. kpex then gives each capacitance to the nodes of its two nets nearest to its parts. Its code does this in Python by clipping each overlap and each edge to the region nearest to each node, in a loop over every pair of nodes near the shape, which makes an overlap near thousands of nodes, as on a top plate, costly. Which overlaps took the time was not traced. Under a profiler the first 1,962 of the 2,243 overlaps took about 4 minutes, and a copy of the run that timed the overlaps alone had not finished the other 281 after 50 minutes. The run with ``--blackbox true`` finished that step once, 1 hour 52 minutes after its start, and wrote its summary, 53,617 resistors and 34,539 capacitors before the reduction, whose port nets hold the capacitances of kpex CC within 0.1 fF. kpex repeats the same step twice more, for the netlist and for its consistency check, so at that pace the run would have needed about three times as long before its reduction began. The run without ``--blackbox true`` had not finished the step once when it was stopped. The earlier probe on the hand-sized core with 3 um fingers and no capacitors finished in 105 s (the shared note klayout-pex on SG13G2).

KLayout LVS of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kpex starts with the kit's KLayout LVS deck, and on the project's xschem netlist that deck reports "Netlists don't match" while signoff's LVS matches the same two files. The kit's deck reads the schematic with a reader of its own that makes devices only of M, R, C, Q, L and D lines. The xschem netlist writes every device as an X line, a call of the kit's subcircuit (``XM1 XP GP SP VSS sg13_lv_nmos w=240u l=0.13u ng=24 m=1``), because ngspice needs that form with the kit's models. KLayout reads each call as an instance of an empty circuit of its own, named by model and parameters (``SG13_LV_NMOS(L=0.13U,M=1,NG=24,W=0.24M)``). The deck's alignment flattens these circuits because the layout holds none of them, which leaves the schematic's top circuit with no device, while the layout side extracts every device. signoff's LVS is not affected, since it rewrites both netlists for netgen with each device a primitive of a class of its own.

A copy of the netlist with the X dropped from its 85 device lines (``M1``, ``RS1A``, ``CC1_1`` and so on) proves the cause. The kit's script ``run_lvs.py`` matches it at its defaults, which combine the fingers of each transistor and the segments of each resistor string. kpex calls the deck with that simplification off, and then the copy still fails, because the layout holds one device for each finger where the schematic holds one transistor with ``ng=``. A second copy that also writes each finger as a device of its own, w=10u and ng=1, matches under kpex's options. The ``m=`` and ``ng=`` forms are read as the deck expects, the width times m, with the fingers left to the combination, and the rppd and cap_cmim lines need no change beyond the X.

.. list-table::
   :header-rows: 1

   * - schematic
     - options
     - result
   * - the xschem netlist as written
     - ``run_lvs.py`` at its defaults, or kpex's
     - no match, no device on the schematic side, 217 layout devices and 9 ports unpaired
   * - the X dropped from every device line
     - ``run_lvs.py`` at its defaults
     - match, 29 devices and 20 nets after the combination
   * - the X dropped from every device line
     - kpex's, with no simplification and no combination of devices
     - no match, 58 devices paired, 157 fingers of the layout and 25 devices of the schematic unpaired
   * - the X dropped and one device for each finger
     - kpex's
     - match, 217 devices and 58 nets

The runs read the same GDS as the extractions above, through the kit's deck for ``run_lvs.py`` and through the copy of it that klayout-pex 0.6.12 ships for its own options. A failed match does not stop kpex, which extracts from the layout's side and names the nets from the layout's labels. A run of kpex CC against the second copy, whose LVS matched, wrote the same counts, port capacitances and cg as the run against the xschem netlist, with its unnamed nets numbered in another order. Whether the match changes the netlist of kpex RC was not tried. The project's views keep the X form that ngspice needs, and a netlist for the kit's KLayout LVS would need the device lines without X and, for kpex, one device for each finger.

Abstract
--------

``layout/lef.py`` writes the LEF abstract of the block, ``build/lef/mixer_sg13g2.lef``, from the drawn layout and the schematic's netlist, and ``make views`` refreshes its committed copy in ``lef/``. The macro is a block the size of the layout's bounding box, 291.705 by 346.885 um in the LEF of commit 2dd766f. Its geometry keeps the layout's own coordinates, and its ORIGIN moves the layout's lower left onto the macro's, as Magic writes it. Each port has one pin, the pin shape that the layout script draws under its label, in the schematic's port order and with the direction of its PININFO. RFP, RFN, LOP and LON lie on Metal5 at the coupling capacitors' plates, IFP, IFN, IBIAS and VDD on Metal4, and VSS on Metal2 at the ring's bus. VDD and VSS are power and ground, and the other pins are analog. All other metal, from Metal1 to TopMetal1, is written as obstruction rectangles, so a router reaches a port only at its pin.

The script refuses a pin that is not wholly on its own metal, a port without a pin, a label that names no port, and metal off the Manhattan grid. signoff's lef check passed the abstract in the signoff run of commit 61d3ce1, with every pin on its own net's metal and no metal outside a pin or an obstruction, and a rebuilt entry holds the committed copy to the one just built.

Test designs
------------

``tests/cases/mixer_sg13g2.hand.json`` is the hand-sized core of the first release, 2 um fingers with no replica, capacitors or IBIAS pin, its source resistors split into two strings each. The layout tests draw it. The 2 um reference of ``doc/ci_budget.rst`` is the same core as the layout script of commit aea8355 drew it.
