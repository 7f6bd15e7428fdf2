Mixer core on SG13G2
====================

The core is the tail-less, double-balanced Gilbert cell of the WCDMA direct-conversion front end in 0.13 um CMOS (section III), with resistors in place of its inductors. It is sized by hand, and it is the block that signoff judges on SG13G2 until the sizer's design (``doc/mixer_sizer.rst``) is drawn. It has no bias replica, coupling capacitors or IBIAS port, so the benches hold its gate biases.

Circuit
-------

The hand-sized design is ``designs/mixer_sg13g2.hand.json``. It has the format that the sizer writes, and its field ``sized_by`` says ``hand``. ``make`` copies it to ``build/sized/mixer_sg13g2.hand.json``, from which the judged views under ``build/views`` and the layout are built. The sizer's SG13G2 design is written to ``build/sized/mixer_sg13g2.json`` and its views to ``build/views/sized``, which nothing signed off reads. All transistors are sg13_lv_nmos with L = 0.13 um and 2 um fingers.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size
     - drain, gate, source or ends
   * - M1, M2
     - input pair
     - 72 fingers, 144 um
     - XP, RFP, SP and XN, RFN, SN
   * - M3, M4
     - switches on the drain of M1
     - 40 fingers, 80 um each
     - IFN, LOP, XP and IFP, LON, XP
   * - M5, M6
     - switches on the drain of M2
     - 40 fingers, 80 um each
     - IFP, LOP, XN and IFN, LON, XN
   * - RS1, RS2
     - source degeneration to VSS
     - rppd, w = 20 um, l = 0.5 um
     - SP to VSS and SN to VSS
   * - RL1, RL2
     - loads from VDD
     - rppd, w = 4 um, l = 3.2 um
     - VDD to IFP and VDD to IFN
   * - MD1 to MD6
     - dummy fingers at the ends of each layout unit
     - 4 fingers, 8 um each
     - gate on VSS, drain and source on the source net of M1 to M6

The dummies are listed as devices because LVS counts a dummy whose gate is on another net than its diffusion. Each resistor's body terminal is VSS. The benches set the RF common mode at 0.61 V and the LO common mode at 0.88 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RFP, RFN
     - in
     - RF input, gates of M1 and M2, biased by the bench
   * - LOP, LON
     - in
     - LO input, gates of the switches, biased by the bench
   * - IFP, IFN
     - out
     - baseband output, DC level set by RL1 and RL2
   * - VDD, VSS
     - supply
     - 1.2 V nominal

Views
-----

``ebes views mixer --kit sg13g2`` writes the schematic, its symbol and the netlist under ``build/views``. The schematic places the kit's xschem symbols, and xschem itself writes the netlist from it. Every build compares that netlist device by device with the sized json. ``make views`` copies the three files into ``xschem/`` and ``netlist/``, and signoff's rebuilt check holds the committed copies to a fresh build.

Layout
------

``layout/mixer.py`` draws the core with klayout.db from the primitives in ``layout/primitives.py``, which draw from the kit's layers and take every rule value from ``ebes/kits/sg13g2.py``.

.. list-table::
   :header-rows: 1

   * - primitive
     - what it draws
   * - mos_array
     - an even number of fingers on one diffusion, a dummy finger at each end with its gate joined on Metal1 below the diffusion, a contacted poly bar above, Metal1 on every diffusion column, and Metal2 straps for source, drain, gate and dummy gates
   * - rppd
     - one or more poly segments in series with the kit's heads, contact bars, salicide block, pSD and EXTBlock
   * - via_stack
     - metal on every level between two metals over a box, with via arrays spaced for their size
   * - guard_ring
     - a closed p+ ring, 0.4 um wide, with one contact every 0.5 um along its centre line and Metal1 over it

Each device of the pair and of the quad is split into two units of equal fingers. The rows run, from the bottom, as follows.

.. list-table::
   :header-rows: 1

   * - row
     - left half
     - right half
   * - 1
     - RS1
     - RS2
   * - 2
     - M1
     - M2
   * - 3
     - M2
     - M1
   * - 4
     - M3, M4
     - M6, M5
   * - 5
     - M4, M3
     - M5, M6
   * - 6
     - RL1
     - RL2

Rows 2 and 3 put the input pair in common centroid. Rows 4 and 5 are the quad's ABBA over BAAB, with M3 and M4 on the left and M5 and M6 on the right. M3 and M4 share one centroid, M5 and M6 share another, and each LO phase has its centroid on the block's axis. Nets are joined by Metal3 stubs, each on a track of its own, that drop onto a Metal4 trunk of their net. The trunks of the source, drain and supply nets are wider, and the source nets take ten stubs on each unit and sixteen on each degeneration resistor, because their wiring adds to a degeneration of about 10 ohm (0.025 squares at 260 ohm and two heads of 1.75 ohm, from the kit's rppd model). The grounded heads of RS1 and RS2 join a bus of Metal1 and Metal2 that runs the width of the block below them and covers the bottom side of the ring, so the degeneration current does not return through the ring. The VSS trunk of the dummy gates joins the ring on both sides. Each port is a pin on its Metal4 trunk, except VSS, whose pin is on the middle of the bus.

``rules/guard_ring.drc`` checks that the ring is closed, contacted at least every 1 um along its centre line, joined to VSS and around every device. ``python3 -m ebes.guard_ring GDS`` runs it and fails on any marker or on any run it cannot decide.

Sign-off
--------

``signoff run signoff/mixer_sg13g2.toml`` judges the block. DRC, LVS, extraction and the rebuilt views pass. The extraction keeps the wiring's resistance as well as its capacitance, because the wiring of the source nets is a fair share of the degeneration. The LEF view, the benches of the specification rows and two planted faults are still open and stand in ``signoff/pending``. The fault ``swap_lo_lvs`` swaps LOP and LON on the switch pair M3, M4 in the layout script, and LVS catches it.
