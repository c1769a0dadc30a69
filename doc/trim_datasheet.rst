======================================
erdstimlayout trim read path datasheet
======================================

1. Design
=========

Each channel reads a 4-bit trim word from fuses at power-up. The cell ``trim`` holds four sense latches, one per bit. Each latch compares the current through its fuse, which lies between pin Fk and VSS, with the current through a reference resistor inside the cell, and latches Qk high for a blown fuse. One pulse on RD makes the read, once VDD is up. After the read no static current flows through the fuses or the references.

A latch is a cross-coupled pair of CMOS inverters whose NMOS sources are not grounded. The source of the fuse side (node ``ak``) is the pin Fk, and the source of the reference side (node ``bk``) is the reference resistor. While RD is high, two PMOS switches hold both nodes near VDD, so both NMOS devices conduct and each path carries its read current, VDD less the latch's drop, over its resistor. An intact fuse draws more current than the reference and a blown one less. The switches also drop slightly more on the side that carries more current, which leaves the nodes apart in the direction of the coming decision. When RD falls the switches open, both nodes discharge through their paths, and the side with the larger current falls faster and is pulled low while the cross-coupled PMOS devices pull the other side to VDD. Qk is the inverse of the reference-side node, so it is high for a blown fuse. An inverter of the same size on the fuse-side node balances the load of the two nodes.

Once the latch has regenerated, the low side's PMOS and the high side's NMOS are off, so neither resistor path carries current and the cell draws only leakage. The paths need no switch of their own to be cut, which would add its drop to the read and a delay element to time it. The precharge while RD is high sets both nodes the same way whatever state the latch took as VDD came up, so the read does not depend on the power-up state (section 9.3).

The threshold mismatch of the precharge switches sets which node starts to fall first when RD falls, and without more capacitance on the nodes it dominated the offset of the latch. A MOS capacitor of 10/4 um on each node slows the discharge, so the switches are off before the nodes have moved far. With the capacitors the switches' share of the offset is about half that of the NMOS pair (section 8.2).

The schematic is xschem/trim.sch with the symbol xschem/trim.sym, both written by ``python -m stimblocks.trim`` from sizing/trim_sizes.toml. The sizes come from the sizing study ``python -m stimlayout.trim_sizing``, which reads the device tables of sizing/devices.csv and curves of its own in sizing/trim_curves.csv (section 5). ``make trim-sizes`` runs the study and writes the schematic again. The cell contains only the kit's nfet_g5v0d10v5, pfet_g5v0d10v5 and res_high_po_1p41. ``make netlists`` writes its netlist, build/spice/trim.spice, which is the schematic that LVS holds the layout to. The layout is drawn from that netlist by ``python -m stimblocks build signoff/trim.toml`` (``make blocks``), as section 6 describes.

2. Pins
=======

The pins are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - ground, also the body of every NMOS device and resistor
   * - RD
     - input
     - read strobe, pulsed once after VDD is up; the read is made as RD falls
   * - F0 to F3
     - analog
     - fuse terminals, each fuse from Fk to VSS
   * - Q0 to Q3
     - output
     - latched trim word, high for a blown fuse

3. Operating conditions
=======================

The cell is specified over the range below, at the three corners of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - ss_hot
     - ss
     - 3.135
     - 85
     - high
   * - ff_cold
     - ff
     - 3.465
     - -40
     - low

The read was simulated with VDD ramping from 0 in 10 us, RD rising 2 us later, high for 1 us with edges of 10 ns, and every Q read 5 us after RD had fallen, with 20 fF on each Q. Other timing was not simulated. While RD is high the cell draws its read currents (section 7).

4. Fuses and reference
======================

In the testbench each fuse is a kit res_high_po_1p41 unit of the length that gives 1 kOhm (intact) or 10 kOhm (blown) at tt. The reference of each latch is two units of 5.66 um in series, one group of the poly resistor array resistor_array_high_po_w1p41_l5p66_g2x2x2x2_d1, which interdigitates the four references of the cell about a common centre. It lies at the geometric mean of the two fuse values, so the resistance margin is a factor of 3.16 each way. Fuses and references are the same resistor, so both follow the resistor corner and keep their ratio. Their resistances, read from the study's curves, are given below.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Length (um)
     - tt (Ohm)
     - ss_hot (Ohm)
     - ff_cold (Ohm)
   * - Intact fuse
     - 3.14
     - 1001
     - 1158
     - 846
   * - Reference (two units)
     - 2 x 5.66
     - 3163
     - 3671
     - 2660
   * - Blown fuse
     - 42.21
     - 9999
     - 11663
     - 8355

5. Sizing
=========

The study works from three sources. The device tables of sizing/devices.csv give gm/Id of the NMOS pair at its bias near the trip point. Curves of its own, characterised at each corner by ``python -m stimlayout.trim_sizing curves``, give the pair's current with gate and drain near VDD and its source swept (which carries the body effect of a source above VSS), the precharge switch's drop, the resistor units and the gate and junction capacitances. The kit's mismatch coefficients come from its model parameters.

The read current of each path is VDD less the latch's drop over its resistor, I = (VDD - Vpre(I) - Vgs(I, Vsb = I R)) / R, solved for both sides of a latch at once, because the gate of each side's NMOS device is the other side's node. The study takes the narrowest pair and then the narrowest precharge switch from the candidates that meet the budgets below at every corner.

.. list-table::
   :header-rows: 1

   * - Budget
     - Bound
     - Reason
   * - Read current ratio, each way
     - at least 1.78
     - half the resistance margin of 3.16 on a log scale
   * - Read current of an intact fuse
     - at most 1 mA
     - the strobe current of the cell, four bits at once
   * - Precharge drop at the intact current
     - under 10 % of VDD
     - keeps the pair's gates near VDD
   * - Six sigmas of the pair's and the reference's offset
     - under a quarter of the log of the least ratio
     - the offset against the margin
   * - Regeneration from 1 mV
     - at most 50 ns
     - a hundredth of the 5 us read

The devices of one latch and the shared RD inverter are given below, as the study chose them (sizing/trim_sizes.toml).

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 44

   * - Instance (bit k)
     - Device
     - W/L (um)
     - Function
   * - MNAk, MNBk
     - nfet_g5v0d10v5
     - 3/0.5
     - cross-coupled pair, sources on Fk and on the reference
   * - MPAk, MPBk
     - pfet_g5v0d10v5
     - 1/0.5
     - cross-coupled PMOS, hold the word
   * - MPCAk, MPCBk
     - pfet_g5v0d10v5
     - 16/0.5, 2 fingers
     - precharge switches, on while RD is high
   * - MCAk, MCBk
     - nfet_g5v0d10v5
     - 10/4, 2 fingers
     - MOS capacitors, gate on ``ak`` and ``bk``
   * - MQPk, MQNk
     - pfet and nfet_g5v0d10v5
     - 0.84/0.5, 0.42/0.5
     - inverter from ``bk`` to Qk
   * - MDPk, MDNk
     - pfet and nfet_g5v0d10v5
     - 0.84/0.5, 0.42/0.5
     - inverter on ``ak``, balances the node loads
   * - RREFk_0, RREFk_1
     - res_high_po_1p41
     - L 5.66 each
     - reference, 3163 Ohm at tt
   * - MRP, MRN
     - pfet and nfet_g5v0d10v5
     - 16/0.5, 8/0.5
     - RD inverter for the eight precharge switches
   * - MDUMAk, MDUMBk
     - nfet_g5v0d10v5
     - 1.5/0.5
     - end dummies of the NMOS pair's row, gate and source on VSS, drains on Fk and sk

A pair of 2 um missed the ratio (1.61 at ff_cold), so 3 um was taken. Precharge switches of 4 and 8 um dropped more than 10 % of VDD. The study's figures of the chosen latch are given below.

.. list-table::
   :header-rows: 1

   * - Figure of the study
     - tt
     - ss_hot
     - ff_cold
   * - Read current, intact fuse (uA)
     - 608
     - 472
     - 784
   * - Read current, reference beside an intact fuse (uA)
     - 323
     - 248
     - 427
   * - Read current, blown fuse (uA)
     - 149
     - 116
     - 197
   * - Current ratio, intact over reference
     - 1.89
     - 1.90
     - 1.84
   * - Current ratio, reference over blown
     - 2.42
     - 2.42
     - 2.39
   * - Precharge drop at the intact current (V)
     - 0.290
     - 0.285
     - 0.279
   * - Cell current while RD is high, word 0000 (mA)
     - 3.72
     - 2.88
     - 4.84
   * - Offset sigma of the pair and the reference (% of the read current)
     - 0.67
     - 0.68
     - 0.65
   * - Node capacitance (fF)
     - 79
     - 79
     - 78
   * - Regeneration from 1 mV (ns)
     - 3.5
     - 4.3
     - 2.9

The least ratio binds at ff_cold (1.84), the intact read current at ff_cold (784 uA) and the regeneration at ss_hot (4.3 ns, against 5 us). The ratios are nearly the same at every corner, because the latch's drop and the resistors move together.

6. Layout
=========

6.1 Floorplan
-------------

The cell ``trim`` is drawn by the block generator ``stimblocks.trim_layout`` from the schematic netlist, with the engine that also draws the driver (the current driver cell layout document, section 3). The generator draws every transistor of the schematic exactly once and refuses a netlist in which one would be left out or drawn twice. Each pair of equal transistors of a latch is one matched pair of the primitive library, ABAB with two fingers a side, one dummy finger at each end and lanes for its gate and drain bars (the primitive library document, section 2.1). The end dummies of the NMOS pair share its outer source diffusions, so their drains are Fk and sk, and they stand in the schematic as MDUMAk and MDUMBk. Every other dummy has gate, drain and source on its rail, and LVS drops it. The NMOS inverters of each bit and the two devices of the RD inverter are single devices in rows. The four references are one poly resistor array of four groups of two units about a common centre, with its own p-tap ring. The fuses stay outside the cell, each between its pin Fk and VSS.

The groups are placed as listed below, each row from the left. The cell measures 257.1 um by 58.4 um, an area of 15015 um2 (signoff's area figure, commit c48f257).

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Row
     - Ring (inner size)
     - Groups
   * - PMOS, top
     - n-well on VDD (189.0 x 14.9 um)
     - MRP, then for each bit the precharge switches (MPCBk, MPCAk), the cross-coupled PMOS (MPAk, MPBk) and the inverter PMOS (MDPk, MQPk), each a matched pair
   * - NMOS, bottom
     - p-tap on VSS (225.9 x 13.9 um)
     - MRN, then for each bit the NMOS pair (MNAk, MNBk) and the MOS capacitors (MCAk, MCBk) as matched pairs, and the NMOS inverters (MDNk, MQNk) as a row
   * - References, right
     - the array's own p-tap ring
     - resistor_array_high_po_w1p41_l5p66_g2x2x2x2_d1, group A to D for bits 0 to 3

6.2 Wiring
----------

Every pin is taken up a via stack to a met4 riser, and the risers meet one met4 track per net in a band above the rings. The ports run to the right-hand edge of the cell and are labelled there on met4. From the bottom up, the band holds RD, VDD, Q0 to Q3, VSS, F0 to F3, s0 to s3, the two nodes of each latch side by side (a0, b0 to a3, b3), d0 to d3 and rdb.

Against the schematic, the layout offsets each latch through two paths: unequal wiring capacitance on its two nodes, and unequal coupling from rdb, whose rising edge starts the decision. The first layout (commit 8e4d329) needed a current ratio of 1.083 at tt (section 8.1) against 1.0009 on the schematic, and every bit read an intact fuse down to 3 to 8 % less fuse current than reference current. Three changes in the generator brought the figure to 1.015 (commit c48f257):

* Each bit's groups stand together, with its own NMOS inverter row, so the tracks of a latch's nodes span that bit only. Before, every node's track ran to one shared inverter row at the right-hand end, and the tracks of neighbouring bits coupled 7 to 15 fF.
* The precharge pair has its reference-side switch as A. A matched pair's B pins leave the cell downwards, so their risers pass the cell. Before, the reference node had four pins of that kind and the fuse node two, and the reference node carried 8 to 11 um2 more met4.
* The band order keeps rdb, RD and the Q tracks away from the fuse, reference and latch-node tracks. Before, the rdb track lay beside the s0 track.

The wiring capacitance of each node and its coupling from rdb are given below, summed per net from the capacitors of signoff's extraction, without the devices' own capacitance (about 79 fF a node, section 5). The trip point is the ratio of fuse to reference current at which the bit changes from intact to blown, from the margin runs at tt.

.. list-table::
   :header-rows: 1

   * - Bit
     - a, 8e4d329 (fF)
     - b, 8e4d329 (fF)
     - Trip, 8e4d329
     - a, c48f257 (fF)
     - b, c48f257 (fF)
     - rdb to a, c48f257 (fF)
     - rdb to b, c48f257 (fF)
     - Trip, c48f257
   * - 0
     - 78.9
     - 84.3
     - 0.923 to 0.926
     - 62.9
     - 67.8
     - 2.77
     - 5.77
     - 0.986 to 0.989
   * - 1
     - 81.5
     - 86.1
     - 0.964 to 0.968
     - 70.4
     - 70.8
     - 4.22
     - 3.38
     - 1.011 to 1.015
   * - 2
     - 74.6
     - 86.0
     - 0.928 to 0.954
     - 73.6
     - 74.5
     - 2.96
     - 1.74
     - 0.989 to 0.992
   * - 3
     - 68.5
     - 79.7
     - 0.928 to 0.954
     - 76.4
     - 75.1
     - 2.08
     - 1.20
     - 0.992 to 1.011

More capacitance or more rdb coupling on the reference node b lets the fuse node fall first, so the bit reads intact below a ratio of 1. Bit 0 keeps the largest offset, with about twice as much rdb coupling on b0 as on a0. Its reference-side lanes stand next to the RD inverter, which is the likely path, but the coupling was not traced to its shapes.

6.3 Physical checks
-------------------

``signoff run signoff/trim.toml`` (signoff 1.6c) on the build of commit c48f257 passes the cell in the kit's DRC, in LVS with pins and device sizes (66 devices and 11 ports) and in extraction, with 1356 fF of wiring capacitance. ``make check-rings`` printed the lines below on the same build.

.. code-block:: text

   PASS ring trim/nmos net VSS: closed, hole 225.850 x 13.860 um, width 0.500 um, tied to top-cell pin VSS, 7 guarded cells inside
   PASS ring trim/pmos net VDD: closed, hole 188.970 x 14.870 um, width 0.500 um, tied to top-cell pin VDD, 4 guarded cells inside

The cells stand 1.2 um inside their rings rather than the engine's 0.5 um. At 0.5 um the thick-oxide markers of the NMOS ring and of the last inverter row closed up, and a 0.03 um step in the row's marker left a notch that failed the kit's rule hvi.2a.

7. Read
=======

7.1 Bench
---------

The read bench (benches/read.sp) holds four cells, which read the words 0000, 1111, 0101 and 1010, written Q3 first. A 1 is a blown fuse and must read high. Each cell has its own supply, so that its current is its own. Each fuse is a kit res_high_po_1p41 of the length of section 4 behind a 0 V ammeter. The stimulus is that of section 3. The deck prints every Q, every fuse current and each cell's supply current 100 ns before RD falls, and each cell's supply current averaged over the microsecond before the read. benches/read_bits.py counts the wrong bits and prints the figures. A Q counts as right only above 2/3 of VDD for a 1 and below 1/3 of VDD for a 0, so a Q in between is a wrong bit. A missing, repeated or garbled line fails the run. The deck integrates with the Gear method, because trapezoidal steps across the regeneration read a blown bit wrong in an early version of the cell, and at reltol 1e-5, because at the default of 1e-3 the trip point moved by up to 28 % of the fuse value with the time step limit in that version. At 1e-5 the trip point stayed within one bisection step for reltol 1e-6 and for a step limit of 2 ns. gmin is 1e-15, so that it adds nothing to the hold current.

One run at tt takes 2.0 s on one core (ngspice 45, ``ngspice -b`` on the deck that signoff wrote, three runs of 2.04 to 2.10 s). The whole of signoff/trim.toml, the read and margin benches at the three corners and in 30 samples each, took 152 s on two cores (``signoff run`` on a clean clone of commit 295697d). On the extracted netlist of commit c48f257 the whole run took 364 s on three cores shared with other jobs, of which the benches took 292 s and the planted fault of section 9.4 took 71 s.

7.2 Figures
-----------

The extracted figures below were made by ``signoff run signoff/trim.toml`` (signoff 1.6c) on the build of commit c48f257, which judges the rows on the extracted netlist of the layout of section 6. The schematic figures were made by ``signoff sim --schematic signoff/trim.toml read margin`` on the same commit. They agree with those of the schematic of commit fd9bdf3, before the end dummies of section 5 joined it, within one unit of the last digit given, except the hold current of the samples (0.000043 to 0.000056 uA then). The reference current is the cell's supply current less its four fuse currents, over four.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
     - ff_cold, schematic
     - ff_cold, extracted
     - 30 samples at tt, schematic
     - 30 samples at tt, extracted
   * - Bits read wrong (rows read and read_mismatch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 in every sample
     - 0 in every sample
   * - Hold current, worst word (row iq_hold, uA)
     - 0.1
     - 0.000045
     - 0.000058
     - 0.00039
     - 0.00047
     - 0.0000010
     - 0.0000013
     - 0.000045 to 0.000057
     - 0.000057 to 0.000067
   * - Read current, intact fuse (uA)
     -
     - 598
     - 606
     - 461
     - 463
     - 776
     - 794
     - 594 to 602
     - 603 to 609
   * - Read current, blown fuse (uA)
     -
     - 148
     - 149
     - 115
     - 114
     - 196
     - 197
     - 148 to 149
     - 148 to 149
   * - Reference current beside intact fuses (uA)
     -
     - 320
     - 323
     - 245
     - 246
     - 424
     - 431
     - 318 to 322
     - 321 to 324
   * - Current ratio, intact over reference
     -
     - 1.87
     - 1.88
     - 1.88
     - 1.88
     - 1.83
     - 1.84
     - 1.84 to 1.87
     - 1.85 to 1.89
   * - Current ratio, reference over blown
     -
     - 2.41
     - 2.41
     - 2.40
     - 2.40
     - 2.39
     - 2.40
     - 2.38 to 2.43
     - 2.38 to 2.43
   * - Cell current while RD is high, worst word (mA)
     -
     - 3.67
     - 3.72
     - 2.83
     - 2.84
     - 4.80
     - 4.90
     - 3.66 to 3.69
     - 3.70 to 3.73

Every bit reads right after extraction at the three corners and in all 30 samples, and the worst word draws 0.47 nA after the read, at ss_hot, against 0.39 nA on the schematic. The rows read, read_mismatch and iq_hold are met. The read currents after extraction are up to 2.3 % higher than on the schematic. The cause was not traced.

8. Read margin
==============

8.1 Margin figure
-----------------

The margin bench (benches/read_margin.sp) is a copy of the read bench with one cell, whose four fuses take one length in each run. After a run at the intact and one at the blown length, one bisection of nine steps finds the longest fuse at which all four bits still read low, and a second the shortest at which all four read high. Each run keeps the mismatch sample of its deck. benches/read_margin.py forms the ratio of fuse to reference current of every run and gives the least ratio, either way, at and past which every bit reads right. That figure is the current ratio that the cell needs. A Q between 1/3 and 2/3 of VDD reads right on neither side. One run at tt takes 7.9 s on one core.

The figures below come from the same runs as section 7.2 (commit c48f257). They are printed as the stretch rows margin and margin_mismatch, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - 30 samples at tt
   * - Current ratio needed to read right, schematic (margin figure)
     - 1.0009
     - 1.0017
     - 1.0026
     - 1.0067 to 1.0298
   * - Current ratio needed to read right, extracted (margin figure)
     - 1.0152
     - 1.0157
     - 1.0138
     - 1.0114 to 1.0463
   * - Current ratio available after extraction, least of the two ways (section 7.2)
     - 1.88
     - 1.88
     - 1.84
     - 1.85
   * - Resistance margin, each way
     - 3.16
     - 3.16
     - 3.16
     - 3.16

After extraction the cell needs at most a 4.6 % current difference in any of the 30 samples, against 1.84 to 1.88 available from fuses of 1 and 10 kOhm. The layout adds 1.1 to 1.4 % to the schematic's figure at the corners (section 6.2). On the schematic of commit fd9bdf3 the samples gave 1.0074 to 1.0336. The first layout (commit 8e4d329) needed 1.0736 to 1.0934 at the corners and 1.0712 to 1.1018 in the samples. The resistance margin of 3.16 each way appears as a current margin of 1.84 to 2.41, because the latch's drop grows with its current.

8.2 Offset by device
--------------------

``python -m stimlayout.trim_sizing sensitivity`` (``make trim-sensitivity``, 34 s) runs the margin bench at tt with 20 mV in series with the gate of each device of one pair of bit 0 in turn, and takes the shift of the bit's trip point in the resistance of its fuse. Each shift per millivolt times the pair's threshold sigma from the kit's mismatch coefficient gives that pair's share of the offset. The run on the netlist of commit fd9bdf3 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Shift (% per mV)
     - Threshold sigma of the pair (mV)
     - Offset sigma (% of the fuse resistance)
   * - NMOS pair, 3/0.5 um
     - 0.117
     - 9.47
     - 1.11
   * - Precharge switches, 16/0.5 um
     - 0.093
     - 6.00
     - 0.56
   * - Cross-coupled PMOS, 1/0.5 um
     - 0.012
     - 24.0
     - 0.29
   * - Reference resistor, two units
     -
     -
     - 0.78
   * - All, in quadrature
     -
     -
     - 1.50

The trip point lies at a fuse of 12.52 um, 3161 Ohm, against a reference of 3163 Ohm. The bench fuse's own mismatch, which the samples draw too, adds about 0.6 %. Without the node capacitors the precharge switches moved the trip point by about 0.4 % per mV and were the largest share, and the samples spread the trip point with a sigma of about 3 % of the fuse resistance (runs made while the capacitors were chosen, not kept). The study's estimate of section 5 counts the pair and the reference only.

9. Checks of the measurements
=============================

The tests named below run in CI with pytest.

9.1 Wrong-bit count and margin figure
-------------------------------------

tests/test_read_bits.py holds the count to a word read right, one bit wrong in each of the 16 positions, eight wrong bits at once, a Q at mid-supply (counted wrong), Q just past and just short of 1/3 and 2/3 of VDD, the thresholds following the supply, and missing, repeated and garbled lines, all of which fail. The worst hold current is picked in both orders. tests/test_read_margin.py holds the margin figure to hand-made logs, with the binding side on the intact and on the blown side, a bit that disagrees, a Q at mid-supply, reads out of order, and missing or garbled logs that fail.

9.2 Second calculations
-----------------------

tests/test_read_bench.py runs the read bench at tt on the netlist of the make rule and compares the read current of an intact and of a blown fuse with the study's closed form within 20 %. On commit fd9bdf3 the closed form gives 608.5 and 149.2 uA against 598.0 and 148.2 uA from the bench. The hold current of the bench is compared with a DC operating point of the same cells held in their words by .nodeset, with RD low, within 20 % (44.68 pA against 44.65 pA). The margin bench at tt must trip within 3 % of the reference's resistance and give a figure under 1.03. tests/test_trim_sizing.py holds the closed form to a linear device, whose solution the test writes out with and without the precharge drop, and each budget of the study to a case just met and one just past.

9.3 Power-up state
------------------

The same test file runs the read bench with VDD up from the start and every latch set to the wrong word by .ic. Before RD the Q of a blown bit reads low, and after RD every bit reads right.

9.4 Layout generator and planted fault
--------------------------------------

tests/test_trim_layout.py checks the generator against the netlist of the make rule: every transistor drawn once, the nets on every pair's pins, the end dummies on Fk and sk, the references as one array, the regions, rings and band order, and a built cell whose rings pass the ring check and whose ports are labelled once each on met4 in the top cell. A netlist fails that has a dummy missing or on another net, a dummy or pair device of another size, a transistor body off its rail, a transistor more than the cell draws, a reference chain that is broken, does not end on VSS or has a unit more than the others, reference units of two sizes, a reference body off VSS, or a bit without a reference. tests/test_matched_pair_lanes.py checks the matched pair's lanes.

The fault swapped_reference (tests/faults/swapped_reference.patch) swaps the NMOS sources of latch 2 in the schematic generator and in the schematic, so the reference lies under the fuse-side node and Fk under the reference side. The layout follows the schematic, so LVS still matches. In ``signoff run`` of commit c48f257 the copy, built by ``make blocks``, read 4 bits wrong at each corner (bit 2 of every word), and the read row caught the fault.

10. Open items
==============

The cell has no LEF view, and the read has not been run at the crossings of the operating range. Both stand on signoff/pending. After extraction the cell needs a current ratio of 1.015 at tt, against 1.001 on the schematic, and bit 0 carries the largest share of that offset (section 6.2).
