=================================
erdstimlayout primitive library
=================================

1. Design
=========

The primitives are Python classes in the package ``stimlayout``. Each parameter set is an instance whose cell name encodes every parameter, so ``matched_pair_n_w2_l0p5_f4_abba_d1_ss`` is an NMOS pair of 2/0.5 um fingers, four fingers a side, ABBA, one dummy at each end and a shared source. Python rejects a parameter set that breaks a kit rule before Magic runs. The Magic generator of each primitive (``stimlayout/tcl/NAME.tcl``) has a ``_defaults``, a ``_check`` and a ``_draw`` proc, draws single devices with the kit's own generators and paints its own wiring. ``make`` writes the GDS, the SPICE subcircuit that LVS compares against and the xschem symbol of every instance listed in signoff/primitives.toml into build/.

All devices are the kit's 5 V devices. Every cell carries its own body tie.

2. Matched pair
===============

2.1 Layout
----------

Each letter of the pattern is a unit of two fingers that share a drain, with the sources outside. Every drain diffusion therefore lies between two gates of its own device, and A and B see the same junction area and perimeter. With a shared source the units abut on a common source diffusion. With separate sources a diffusion break is placed between units of different devices. Dummy fingers at both ends continue the poly pitch and are tied to the rail of their type (VSS for NMOS, VDD for PMOS), with their gates and outer diffusions on the rail.

The wiring is mirrored about the row. A's gates are contacted above the row and B's below, on met1 bars. DA leaves upwards on met2 to a track above the row and DB downwards to an equal track below. The sources rise on met3 to tracks above and below. Tap columns at both ends and tap strips under the met1 rail bars tie the body and keep every diffusion within the latch-up distance. A PMOS pair has its own n-well over all of this.

At short gate lengths no via stack fits between the diffusion columns, so a pair may be drawn with lanes (cell name ending in ``_ln``). A's gate and drain bars then run out to the right, and B's to the left, into a lane 3 um wide that starts 0.88 um beyond the centre of the outer source column, and the pins GA, DA, GB and DB stand in these lanes. A dummy passed by a bar keeps only its gate contact on the other side. An ABAB pair with lanes stays point-symmetric in met1 and met2 (tests/test_matched_pair_lanes.py).

2.2 Parameters
--------------

The parameters and their limits are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Rule
   * - device
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - other names are rejected
   * - w, l
     - um, on the 5 nm grid
     - w at least 0.42 um, l at least 0.5 um
   * - fingers
     - fingers of each device
     - even, and a multiple of 4 for ABBA
   * - pattern
     - ABBA, ABAB
     -
   * - dummies
     - dummy fingers at each end
     - 0 to 4
   * - shared source
     - ss (port S) or ds (ports SA and SB)
     -
   * - lanes
     - true or false
     - name ends in ``_ln`` when true

The ports, in subcircuit order, are DA, DB, GA, GB, S (or SA, SB) and the rail.

2.3 Instances and results
-------------------------

The instances below are signed off in DRC, LVS and extraction by ``signoff run signoff/primitives.toml`` (signoff 1.6c, on the build of commit 5a7c59c). The two laned instances, which are the NMOS pair and the precharge switches of the trim read path, were added later and pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml --only drc,lvs,pex`` on the build of commit c48f257, where the other pairs gave the same areas. The area is signoff's figure.

.. list-table::
   :header-rows: 1

   * - Instance
     - Area (um2)
     - Bench
   * - matched_pair_n_w2_l0p5_f4_abba_d1_ss
     - 60.3
     - pair (n1)
   * - matched_pair_p_w4_l2_f4_abba_d1_ss
     - 216.6
     - pair (p1)
   * - matched_pair_n_w1_l1_f4_abab_d2_ds
     - 98.0
     - pair (n2)
   * - matched_pair_p_w2_l0p5_f2_abab_d1_ss
     - 47.9
     - pair (p2)
   * - matched_pair_n_w0p42_l0p5_f2_abab_d0_ss
     - 23.6
     -
   * - matched_pair_p_w5p5_l0p5_f8_abba_d2_ds
     - 211.7
     -
   * - matched_pair_n_w1_l8_f2_abab_d3_ss
     - 421.4
     -
   * - matched_pair_n_w1p5_l0p5_f2_abab_d1_ds_ln
     - 75.0
     -
   * - matched_pair_p_w8_l0p5_f2_abab_d1_ss_ln
     - 167.6
     -

The bench benches/pair.sp holds two copies of each characterised pair. One drives DA and the other DB with 1 V AC at 1 MHz, while the other drain is held at the same DC level, and each capacitance is read from the source current. NMOS pairs have their sources at 0 V and gates at 1.5 V, PMOS pairs their sources at VDD and gates at VDD - 1.5 V, and every drain sits at VDD/2. The imbalance is the difference of the two drain capacitances in percent of their mean, against the specification's limit of 2 %. The figures below are on the extracted netlists from the same run.

.. list-table::
   :header-rows: 1

   * - Pair
     - C(DA) at tt (fF)
     - C(DB) at tt (fF)
     - Imbalance tt (%)
     - Imbalance ss_hot (%)
     - Imbalance ff_cold (%)
   * - n1
     - 6.718
     - 6.710
     - 0.124
     - 0.123
     - 0.126
   * - p1
     - 12.216
     - 12.217
     - 0.008
     - 0.008
     - 0.008
   * - n2
     - 4.938
     - 4.938
     - < 1e-12
     - < 1e-12
     - < 1e-12
   * - p2
     - 3.160
     - 3.160
     - 0
     - 0
     - 0

The ABAB pairs are point-symmetric (a half turn maps A onto B), so their extracted drain capacitances are equal. The ABBA pairs are mirror-symmetric about the row only, and the small imbalance of n1 comes from the wiring near the ends of the row. The schematic netlists carry no junction areas, so the same bench on the schematic gives 0 % for every pair.

3. Guard rings
==============

3.1 Layout
----------

A ring is a closed loop of tap diffusion of the given width around an inner box, with li and met1 loops over it and rows of licon and mcon along its straight sides. The ``ptap_ring`` uses p-tap on its net (VSS by default). The ``nwell_ring`` uses n-tap and an n-well that covers the loop and the whole box inside it, so PMOS devices placed in the box share the well. The box is drawn at exactly the size in the name. A side of an odd number of 5 nm steps cannot be centred on the origin with both edges on the grid, so its extra step is placed right of or above the origin. A ring width under 0.29 um, which is the least tap width that holds a row of 0.17 um contacts, is rejected, as are an inner box that is zero, negative or not a number and an empty or malformed net name.

A guarded cell (``guarded_<inner cell>_r<ring>_s<space>``) places a library cell and its ring as subcells. An NMOS cell gets a p-tap ring on VSS and a PMOS cell an n-well ring on VDD, with the given space between the cell's bounding box and the ring. Two met1 straps join the cell's rail bars to the ring. The top cell's pins stand on the inner cell's own pin metal, so the ring reaches its pin only through the straps.

3.2 Ring check
--------------

Extraction cannot see a ring, and Magic joins every p-tap through the substrate node, so LVS passes a ring that is wired to nothing. ``make check-rings`` runs ``stimlayout.ringcheck`` on each built cell with a ring, against the description that the build writes beside its GDS (``build/gds/NAME.rings.json``). A ring's tap and a guarded cell's diffusion are read from the named cell together with every cell below it, at each of its placements in the top cell. Implants, wells and conductors are read from the top cell and every cell below it, and pin labels from the top cell only. For each ring it proves the following.

.. list-table::
   :header-rows: 1

   * - Property
     - Test
   * - closed
     - the ring's tap merges into one polygon with one hole; the hole size and the least side width are printed, and a least width under 0.29 um fails
   * - tap type
     - a p-tap lies under p+ implant and outside any n-well, an n-tap under n+ implant and inside an n-well
   * - tied
     - a trace from the tap through licon, li, mcon and met1 to met5 (diffusion with its gates cut out, poly, vias) reaches a pin label of the ring's net in the top cell itself. Labels in subcells, the substrate and the wells never count, and a reached label of another net is a short
   * - around its devices
     - the diffusion of every instance of every guarded cell lies inside the hole, and a guarded cell without diffusion fails

The check printed the lines below on the build of commit 5a7c59c.

.. code-block:: text

   PASS ring ptap_ring_w10_h5_r0p5_VSS/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, tied to top-cell pin VSS, no guarded cell
   PASS ring ptap_ring_w2_h1_r0p29_VSS/ring net VSS: closed, hole 2.000 x 1.000 um, width 0.290 um, tied to top-cell pin VSS, no guarded cell
   PASS ring ptap_ring_w40_h20_r1p5_VSS/ring net VSS: closed, hole 40.000 x 20.000 um, width 1.500 um, tied to top-cell pin VSS, no guarded cell
   PASS ring nwell_ring_w10_h5_r0p5_VDD/ring net VDD: closed, hole 10.000 x 5.000 um, width 0.500 um, tied to top-cell pin VDD, no guarded cell
   PASS ring nwell_ring_w2_h1_r0p29_VDD/ring net VDD: closed, hole 2.000 x 1.000 um, width 0.290 um, tied to top-cell pin VDD, no guarded cell
   PASS ring nwell_ring_w40_h20_r1p5_VDD/ring net VDD: closed, hole 40.000 x 20.000 um, width 1.500 um, tied to top-cell pin VDD, no guarded cell
   PASS ring guarded_matched_pair_n_w2_l0p5_f4_abba_d1_ss_r0p5_s0p5/ring net VSS: closed, hole 10.770 x 6.580 um, width 0.500 um, tied to top-cell pin VSS, 1 guarded cell inside
   PASS ring guarded_matched_pair_p_w4_l2_f4_abba_d1_ss_r0p5_s0p5/ring net VDD: closed, hole 26.570 x 9.470 um, width 0.500 um, tied to top-cell pin VDD, 1 guarded cell inside

3.3 Instances
-------------

Three sizes of each bare ring and the two guarded pairs are listed in signoff/primitives.toml, and all pass DRC and extraction. The guarded pairs pass LVS. signoff's LVS refuses a cell whose schematic holds no device, and a bare ring holds none, so the LVS items of the bare rings stand in signoff/pending with a reason that starts with 'tool:'. The ring check stands in for them, and both ring types pass LVS inside the guarded cells.

4. Cascoded mirror
==================

4.1 Layout
----------

The ``cascoded_mirror`` is a wide-swing cascoded current mirror of one device type with a ratio of 1:N. The reference device is diode connected through its cascode, so its gate is tied to IREF, the drain of the reference cascode. Both cascode gates are taken to VCASC, which the user biases. The mirror devices lie in one row and the cascodes in a second row above it. Each row is interdigitated in units of two fingers that share a drain, with the reference units placed symmetrically about the middle of the row (ORRO at 1:1 with four reference fingers, OOROO at 1:4 with two), and one dummy finger at each end. The dummies of the mirror row are tied to the rail, and the inner diffusion of each cascode dummy is the source of the end unit. Tap columns at both ends and tap strips under the rail bars tie the body, and a PMOS mirror has its own n-well over both rows.

4.2 Parameters
--------------

The parameters and their limits are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Rule
   * - device
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - other names are rejected
   * - w, l
     - um, on the 5 nm grid, mirror devices
     - w at least 0.42 um, l at least 0.5 um
   * - cascode_w, cascode_l
     - um, on the 5 nm grid, cascodes
     - as w and l
   * - ratio
     - N of 1:N
     - a whole number of at least 1
   * - fingers
     - fingers of the reference device (the output has N times as many)
     - even, and a multiple of 4 when N is odd

The ports, in subcircuit order, are IREF, IOUT, VCASC and the rail. The cell name reads ``cascoded_mirror_<n|p>_w<w>_l<l>_cw<cascode_w>_cl<cascode_l>_r<N>_f<fingers>``.

4.3 Instances and results
-------------------------

The five instances below are listed in signoff/primitives.toml and pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml`` (signoff 1.6c, on the build of commit a42a763).

.. list-table::
   :header-rows: 1

   * - Tag
     - Instance
     - Ratio
     - Rated Iin (nA)
     - Area (um2)
   * - n1
     - cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4
     - 1:1
     - 400
     - 703.8
   * - p1
     - cascoded_mirror_p_w4_l4_cw4_cl1_r1_f4
     - 1:1
     - 200
     - 735.3
   * - n2
     - cascoded_mirror_n_w2_l2_cw2_cl1_r2_f2
     - 1:2
     - 200
     - 238.6
   * - p2
     - cascoded_mirror_p_w3_l3_cw3_cl1_r4_f2
     - 1:4
     - 100
     - 595.8
   * - n3
     - cascoded_mirror_n_w0p42_l0p5_cw0p42_cl2_r2_f2
     - 1:2
     - 200
     - 185.0

The bench benches/mirror.sp places each mirror twice, one copy at its rated input current and one at a tenth of it. The output is held 1.0 V from the rail by a voltage source, and the copy error is the difference between the output current and N times the input current, in percent of the latter. VCASC comes from a diode-connected kit device of the mirror's own type (0.42/8 um) fed with a copy of the input current, which puts the mirror drains 0.08 to 0.45 V from the rail over the corners and both currents. The larger error of the two copies is the figure mirror.error_pct, which the specification limits to 1 %. The figures below are on the extracted netlists from the same run.

.. list-table::
   :header-rows: 1

   * - Tag
     - tt (%)
     - ss_hot (%)
     - ff_cold (%)
   * - n1
     - 0.032
     - 0.082
     - 0.025
   * - p1
     - 0.012
     - 0.019
     - 0.004
   * - n2
     - 0.094
     - 0.121
     - 0.085
   * - p2
     - 0.020
     - 0.027
     - 0.007
   * - n3
     - 0.190
     - 0.226
     - 0.156

The short-channel mirror n3 (L of 0.5 um) has the largest error, because its output conductance is the highest. The output current of the bench agrees within 0.1 % with a plain .dc run of the same netlist at one point each for n1 and p2 (tests/test_mirror.py).

5. MIM unit array
=================

5.1 Layout
----------

The array holds equal cap_mim_m3_1 units drawn by the kit's own generator, in the given rows and columns. Every group takes whole columns, and the column pattern is a palindrome (``AABAA`` for groups of 8 and 2 units in 2 rows by 5 columns), so each group has its centroid on the centre of the array in both directions. A ring of dummy units one unit wide surrounds the active units. Each dummy has its top plate tied to its bottom plate, and the whole ring is on the port DUMMY.

Within a column the bottom plates are joined in met3 and the top plates in met4. Each active column leaves the array by one lead per plate in the channel on its left: the top plate upwards in met4 and the bottom plate downwards in met3. Every lead runs to the same height, so every column carries the same lead. Above and below the array each group has one bus track, between shield tracks on DUMMY. The length of each bus is in proportion to the unit count of its group, so every group carries the same bus per unit. The bus factor is set by the group whose columns are spread widest, and the shields are widened to cover the longest bus. A met3 shield on DUMMY runs in every channel, so each column sees the same metal on both sides whatever group its neighbours belong to.

5.2 Parameters
--------------

The parameters and their limits are given below. A parameter set that breaks a rule is rejected in Python with the parameter and the rule named, before Magic runs and before any file is written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Rule
   * - w, l
     - unit side in um
     - 2 to 30 um, on a 10 nm grid because the unit is centred on its plate
   * - groups
     - unit count of each group
     - 2 to 6 groups, together filling rows by columns, at most 256 units
   * - rows, cols
     - active units, without the dummy ring
     - each group a whole number of columns, and at most one group with an odd number of columns, which needs an odd column count
   * - quiet
     - letter of the group whose top plate is kept quiet (section 5.4), or empty
     - one of the groups' letters, in capitals. The cell name ends in ``_q`` and the letter in lower case, as in ``_qb``

The ports, in subcircuit order, are TA, BA, TB, BB (and TC, BC, ...) and DUMMY, with the top plate first. A group's capacitance is its unit count times the unit value of the kit (about 249 fF for an 11 um unit at tt) plus its wiring.

5.3 Instances and results
-------------------------

The instances below pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml`` (signoff 1.6c, on the build of commit e6787b0). The area and wiring capacitance are signoff's figures. The quiet instance was added at commit 8bcc06b and passes DRC, LVS and extraction in ``signoff run signoff/primitives.toml --only drc,lvs,pex`` on that build, where the other instances gave the same figures as below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Bench
   * - mim_array_w11_l11_g8x2_r2_c5
     - AABAA
     - 7297
     - 312
     - mim (m1)
   * - mim_array_w8_l8_g16x2_r2_c9
     - AAAABAAAA
     - 7681
     - 357
     - mim (m2)
   * - mim_array_w5_l5_g4x4x4_r2_c6
     - ABCCBA
     - 3682
     - 185
     - mim (m3b, m3c)
   * - mim_array_w11_l11_g16x48_r8_c8
     - BABBBBAB
     - 36538
     - 1443
     - mim (m4)
   * - mim_array_w2_l2_g4x4x4_r2_c6
     - ABCCBA
     - 1887
     - 103
     -
   * - mim_array_w5_l5_g4x4x4_r2_c6_qb
     - ABCCBA, B quiet
     - 3732
     - 214
     -

The first instance has the shape of Cmem and Cc in the driver (about 2.0 pF against 0.5 pF), and the second a Cc near 0.27 pF. The largest array (100 units with the ring) takes 1.4 to 1.7 s to extract with ``signoff extract``, and 2.2 to 2.6 s with wire resistance.

The bench benches/mim.sp places four copies of each array for each pair of groups compared. Each copy drives one plate of one group with 1 V AC at 1 MHz while every other port, DUMMY included, is held at VDD/2. The capacitance is read from the source current. The ratio error is the measured ratio against the drawn ratio, in percent, taken once from the top plates and once from the bottom plates, and the larger of the two is judged against the limit of 0.5 %. The figures below are on the extracted netlists from the same run.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Drawn ratio
     - C first at tt (fF)
     - C second at tt (fF)
     - Error tt (%)
     - Error ss_hot (%)
     - Error ff_cold (%)
   * - m1 (A, B)
     - 8 : 2
     - 2114.8
     - 528.8
     - 0.034
     - 0.030
     - 0.039
   * - m2 (A, B)
     - 16 : 2
     - 2282.7
     - 285.4
     - 0.084
     - 0.074
     - 0.095
   * - m3b (A, B)
     - 4 : 4
     - 239.3
     - 239.2
     - 0.017
     - 0.015
     - 0.019
   * - m3c (A, C)
     - 4 : 4
     - 239.3
     - 239.2
     - 0.065
     - 0.058
     - 0.075
   * - m4 (A, B)
     - 16 : 48
     - 4209.8
     - 12627.7
     - 0.019
     - 0.017
     - 0.022

Any coupling between two groups adds the same capacitance to both, so it does not scale with the unit count. With 2 um units the wiring is more than a quarter of each group, and the ratio misses the limit. Units of 5 um or more are rated for the ratio, and the 2 um instance is signed off in DRC, LVS and extraction only. Its ratio is measured on every run by the bench benches/mim_small.sp, the same measurement as above, under the project's row mim_ratio_2um, which is printed and gates nothing. The same run gave the figures below.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Drawn ratio
     - Error tt (%)
     - Error ss_hot (%)
     - Error ff_cold (%)
   * - s3b (A, B), 2 um units
     - 4 : 4
     - 0.201
     - 0.174
     - 0.233
   * - s3c (A, C), 2 um units
     - 4 : 4
     - 1.135
     - 0.981
     - 1.314

5.4 Quiet group
---------------

In the plain array every top-plate lead runs up to the top of the cell, so it crosses the top buses of the other groups, and the top plate of each unit faces the bottom-plate strip of the unit on its left across the channel. A group that stores a voltage can be drawn quiet, so that its top plate couples to the plates of no other group. Its bus takes the first top track, and its leads end there. The bus is drawn in met2, under a met3 plate on DUMMY that fills the track and the spaces on either side of it, and a met2 shield on DUMMY runs along each side of the bus. The other groups' leads pass over the plate. The quiet group's pin leaves beside its bus at the left-hand edge of the cell, while the other top-plate pins stay at the top. A met4 wall on DUMMY runs in every channel, between the lead and the strip of the unit on its left, from the lower dummy row up through the quiet track. A met4 cap on DUMMY covers each landing of a quiet lead, because the extractor couples the landing's upper edge to any met4 up to 8 um above it, where a route over the cell may run. The bottom plates are drawn as in the plain array.

The quiet group's leads are shorter than the others, and the plate and walls add capacitance to DUMMY, so the quiet group carries less wiring per unit than the other groups. The ratio bench does not measure quiet instances.

The couplings below were read from a flat Magic extraction of each cell alone in signoff's extraction style with every coupling capacitor kept (``ext2spice cthresh 0``), on the build of commit 8bcc06b. The first instance is the capacitor array of the driver, with Cmem as group A. An empty quiet column means that the extraction holds no capacitor between the two plates.

.. list-table::
   :header-rows: 1

   * - Instance
     - Quiet plate
     - Other plate
     - Plain (aF)
     - Quiet (aF)
   * - mim_array_w7p07_l7p07_g20x10x5_r5_c7
     - TA
     - TB
     - 417
     -
   * -
     - TA
     - TC
     - 231
     -
   * -
     - TA
     - BB
     - 1923
     -
   * -
     - TA
     - BC
     - 962
     -
   * - mim_array_w5_l5_g4x4x4_r2_c6
     - TB
     - TA
     - 415
     -
   * -
     - TB
     - TC
     - 482
     -
   * -
     - TB
     - BA, BC
     - 301 each
     -
   * - mim_array_w2_l2_g4x4x4_r2_c6
     - TC
     - TA
     - 347
     -
   * -
     - TC
     - TB
     - 879
     -
   * -
     - TC
     - BB
     - 153
     -

On the plain arrays of 7.07 um units the top-plate couplings come from the crossings of leads over other groups' buses, about 100 aF each. On units under 7 um the met4 links between the rows of neighbouring columns also couple, 33 aF for each pair of neighbouring columns of two rows of 5 um units, because they lie within the extractor's side halo of 8 um. The couplings to the other groups' bottom plates come from the strip beside each top plate. The test of the option (tests/test_mim_array.py) extracts the 5 um array with A and then C quiet and holds every coupling from the quiet top plate to another group's plate under 5 aF.

6. Poly resistor array
======================

6.1 Layout
----------

The array is one row of equal units of one of the kit's poly resistors (res_high_po, res_xhigh_po or res_generic_po), drawn by the kit's generator. The active units follow a palindrome of group letters (``ABAABA`` for groups of 4 and 2), so every group has its centroid on the centre of the row. The given number of dummy units is placed at each end, with both ends on VSS. A p-tap ring on VSS surrounds the row and is the body of every unit.

The units of a group are joined in series from left to right by met2 jumpers, turning at alternate ends. Every unit end rises in met1 to the same height and reaches met2 through one via1, including the ends that carry the group's terminals, whose pins are met2 pads beyond the last jumper track. Each unit has one end above and one below the row, so every group carries the same end, stub and via resistance per unit, and only the met2 jumper lengths differ between groups.

6.2 Parameters
--------------

The parameters and their limits are given below. A parameter set that breaks a rule is rejected in Python with the parameter and the rule named, before Magic runs and before any file is written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Rule
   * - unit
     - res_high_po, res_xhigh_po, res_generic_po
     - other names are rejected
   * - w
     - unit width in um
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um for res_high_po and res_xhigh_po, at least 0.33 um for res_generic_po
   * - l
     - unit length in um, on a 10 nm grid
     - at least 0.5 um (res_high_po, res_xhigh_po) or 1.65 um (res_generic_po)
   * - groups
     - unit count of each group
     - 2 to 6 groups, at most one of odd size, at most 64 units
   * - dummies
     - dummy units at each end
     - 1 to 4

The ports, in subcircuit order, are A1, A2, B1, B2 (and C1, C2, ...) and VSS.

6.3 Instances and results
-------------------------

The instances below pass DRC, LVS and extraction in the run named in 5.3. They are extracted with wire resistance (``parasitics = "rc"``), which Magic completed on all three even though the cells hold no MOS device.

.. list-table::
   :header-rows: 1

   * - Instance
     - Pattern
     - Area (um2)
     - Bench
   * - resistor_array_high_po_w1p41_l2p05_g4x2_d2
     - ABAABA
     - 448
     - resarray (r1)
   * - resistor_array_xhigh_po_w0p69_l4_g2x4_d1
     - BABBAB
     - 299
     - resarray (r2)
   * - resistor_array_generic_po_w1_l8_g3x2_d2
     - ABABA
     - 468
     - resarray (r3)

Group A of the first instance is the reference resistor of the trim read path, near 3 kOhm against a group of half its size.

The bench benches/resarray.sp forces the same DC current from VDD into terminal 1 of both groups of each array, with terminal 2 and VSS at 0 V. Every unit then sees the same voltage whatever its group, which keeps the voltage coefficient of the units out of the ratio. The current is 100 uA for r1, 10 uA for r2 and 200 uA for r3, near 0.1 V a unit. Each group's resistance is the terminal voltage over the current, contacts and wiring included. The ratio error is the measured ratio against the drawn ratio in percent, against the limit of 0.5 %. The figures below are on the extracted netlists from the same run.

.. list-table::
   :header-rows: 1

   * - Array
     - Drawn ratio
     - R first at tt (Ohm)
     - R second at tt (Ohm)
     - Error tt (%)
     - Error ss_hot (%)
     - Error ff_cold (%)
   * - r1
     - 4 : 2
     - 3107.5
     - 1555.2
     - 0.090
     - 0.079
     - 0.106
   * - r2
     - 2 : 4
     - 25317
     - 50627
     - 0.012
     - 0.012
     - 0.012
   * - r3
     - 3 : 2
     - 2375.4
     - 1584.2
     - 0.037
     - 0.033
     - 0.041

The error of r1 comes from the met2 jumpers. Group A spans 5 unit pitches of jumper for its 4 units and group B 3 pitches for its 2 units. On the schematic at tt the same bench gives 3000.1 Ohm for group A of r1. Worked out in tests/test_resistor_array.py from the kit's res_high_po parameters, as sheet resistance (325 Ohm) times the effective squares plus the head resistance of each unit, it is 3003 Ohm. For group A of m1 the schematic gives 1989 fF, and the kit's area capacitance (2 fF/um2) and fringe capacitance (0.19 fF/um) give 2003 fF in tests/test_mim_array.py.

7. Planted faults
=================

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project before it rebuilds the layouts. All three are caught in the run named above.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - trimmed_spacing
     - the diffusion to tap spacing of every matched pair trimmed from 0.38 um to 0.25 um
     - drc
   * - ring_segment
     - the right-hand segment of every ring loop left out
     - the ring check, "not closed"
   * - ring_unstrapped
     - the met1 straps between a guarded cell's rail and its ring left out
     - the ring check, "not tied" (LVS still matches this copy)
