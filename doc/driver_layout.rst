==================================
erdstimlayout driver cell layout
==================================

1. Design
=========

The cell ``driver`` is the whole current driver of xschem/driver.sch. It is drawn by the block generator ``stimblocks.driver`` with the engine that also draws the OTA (``stimblocks/tcl/block.tcl``), and it is read from the schematic netlist that ``make netlists`` writes, so every transistor, capacitor unit and resistor unit of the schematic is drawn exactly once. The OTA is placed as its own finished cell. The other transistors are single devices in rows (``stimblocks.device_row``), each row in a ring of the library. Cmem, Cc and the active-phase capacitor are one common-centroid MIM array of the library (20, 10 and 5 units of 7.07 um), and the lead resistor is one resistor array of the library, two halves of four xhigh_po units in series.

The ports are those of the driver's symbol: VDD, VSS, IIN, VIN, IBIAS, WR, EN and OUT, each labelled on met4 at the right-hand end of its track.

2. Floorplan
============

The groups are placed in columns from the left, as listed below, and every column stands up to the same height under the band, so that its risers stay short. The cell measures 356.9 um by 230.9 um (commit f5d752d).

.. list-table::
   :header-rows: 1

   * - Column
     - Group
     - Cell
     - Devices
   * - 0
     - OTA
     - ota_i3p28l4f4_m0p72l8c1p31l8_u0p5l4_n1p59l8_s0p42l16_r0p5 (the current OTA cell layout document)
     - the OTA
   * - 0, above the band
     - capacitors
     - mim_array_w7p07_l7p07_g20x10x5_r5_c7
     - Cmem, Cc, Cact
   * - 1
     - NMOS switches and logic
     - driver_nsw0 in a p-tap ring
     - every NMOS but M1 and M2
   * - 2
     - PMOS switches and logic
     - driver_psw0 in an n-well ring
     - every PMOS
   * - 3, 5
     - M1, M2
     - driver_power0, driver_power1, each in a p-tap ring of its own
     - M1 (8 fingers), M2 (10 fingers)
   * - 4
     - lead resistor
     - resistor_array_xhigh_po_w0p35_l10_g4x4_d1
     - the eight lead units

3. Wiring
=========

Every pin is taken up a via stack to a met4 riser, and the risers meet one met4 track per net in a band above the cells, as in the OTA. The driver's tracks are 1.2 um apart (0.8 um of space), twice the OTA's pitch, because the long tracks load the active loop's nets. The OTA's ports are met4 tracks at its right-hand edge, and each is continued by a short stub to a riser in the gap beside it. The pins of the MIM array reach the band from above: the bottom plates drop straight into it, the top plates of Cc and the active capacitor run over the array and down beside its right-hand edge, and the dummy units' net runs down its left-hand side.

In each row a device has its gate, drain and source on met1, met2 and met3 bars above its diffusion. The Cmem switch (MSMEM) and its charge-injection dummy (MSDUM) stand first in the NMOS row as one pair, in which the dummy's drain column is the switch's source. The two therefore share the diffusion on the ``gate`` side, and the switch's drain (``amp``) is the far end of the pair. The narrower dummy is aligned to the top edge of the row's diffusion, and the switch stands 0.075 um further off than a second finger would, because the dummy's poly end lies beside the switch's diffusion under the shared column (the kit's poly to diffusion space). The pair's ``gate`` bars run left to a lane of their own, from which their risers run down, and the switch's drain bar runs right from its own column, so no bar or column of ``amp`` crosses a ``gate`` bar. The other devices on ``amp`` (MSCA, MSACN and MSHOLD) stand at the far end of the row. The generator finds the pair by its nets: the dummy is the transistor with drain and source on a quiet net, and the switch is the one other transistor with a drain or a source there.

The table below gives the capacitance from ``amp`` onto ``gate`` before the pair (commit f4408b3) and with it (commit f5d752d). The row figures come from a flat Magic extraction of driver_nsw0 and the driver figures from one of the whole driver, both in signoff's extraction style with every coupling capacitor kept. Signoff's own extraction of commit f5d752d gives the same 195 aF.

.. list-table::
   :header-rows: 1

   * - Path
     - f4408b3 (aF)
     - f5d752d (aF)
   * - Cmem switch, drain to its source (with the shared column)
     - 331
     - 150
   * - Cmem switch drain to the dummy's terminals, the shared column apart
     - 60
     - 34
   * - MSCA drain to the Cmem switch source
     - 48
     - 0
   * - ``amp`` to ``gate`` in driver_nsw0
     - 439
     - 184
   * - ``amp`` to ``gate`` in the extracted driver
     - 778
     - 195
   * - ``cact`` to ``gate`` in the extracted driver
     - 68
     - 0

In the extracted driver of commit f5d752d no ``amp`` metal overlaps ``gate`` metal on any layer, and the ``amp`` riser stack of the switch stands 2.2 um from the nearest ``gate`` metal. The remaining 150 aF lies across the switch's own channel, of which 82 aF comes from the source and drain contact strips of the kit's finger alone (a flat extraction of the same row with the project's via columns cut away). The coupling bench on the same extraction gives 749 aF from the WR nets onto the Cmem net and 0 aF from the EN nets.

The nets that hold the stored voltage (``gate``, ``mem`` and ``lead_mid``, the middle of the lead resistor) are kept out of the upper band. Their risers run down to a band of their own below the cells, where each track lies between two VSS tracks, and a quiet riser keeps 2.1 um from every other net's riser wherever the two run side by side for more than 3 um. Mem's top plate runs over the MIM array and down the far left-hand side to the lower band. M1 and M2 stand in separate rings, because with both in one ring the gate riser of M1 ran beside the OUT riser of M2 and OUT coupled 176 to 187 aF onto gate, five times the output-resistance study's budget.

4. Checks
=========

``signoff run signoff/driver.toml`` (signoff 1.6c, on the build of commit 5042d7f) passes the driver in the kit's DRC and in LVS with pins and device sizes (169 devices and 8 ports), and extracts it. ``make check-rings`` passes its seven rings, the OTA's three among them. On the build of commit f5d752d, ``signoff run signoff/driver.toml --only drc,lvs,pex`` passes DRC and LVS again and extracts the driver, and ``make check-rings`` passes. Of the benches of section 5 only coupling and rout at tt were run on that build.

5. Figures after extraction
===========================

The table gives every binding row of the driver at the three corners, on the schematic (the current driver schematic document, section 6.1) and after extraction (the run of section 4). Where a row is read at 10 uA and at 250 uA, the worse of the two is given. INL figures below about 0.3 uA are at the resolution of the transfer bench (the same document, section 6.1).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
     - ff_cold, schematic
     - ff_cold, extracted
   * - inl (uA)
     - at most 2.5
     - 0.039
     - 0.287
     - 0.067
     - 0.171
     - 0.072
     - 0.430
   * - compliance (%)
     - at most 1
     - 0.088
     - 0.061
     - 0.106
     - 0.089
     - 0.130
     - 0.100
   * - gain (dB)
     - at least 80
     - 90.81
     - 90.68
     - 89.78
     - 89.64
     - 90.37
     - 90.24
   * - iq (uA)
     - at most 2
     - 1.576
     - 1.584
     - 1.588
     - 1.595
     - 1.559
     - 1.568
   * - drift (%)
     - at most 1
     - 0.002
     - 0.021
     - 0.189
     - 0.779
     - 0.031
     - 0.027
   * - hold_drift (%)
     - at most 1
     - 0.003
     - 0.105
     - 0.189
     - 0.835
     - 0.032
     - 0.036
   * - pm_setup (deg)
     - at least 45
     - 80.1
     - 74.0
     - 81.4
     - 75.8
     - 78.7
     - 72.0
   * - pm_active (deg)
     - at least 45
     - 78.5
     - 75.7
     - 80.5
     - 77.5
     - 76.0
     - 73.9
   * - pattern (channels)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rout (MOhm)
     - at least 20
     - 4633
     - no value
     - 3039
     - no value
     - 4798
     - no value

With the DAC stopping 10 ns early, the extracted driver gives an INL of 1.40 uA at worst (inl_dac_skew, met) and a gain error of -10.66, -8.14 and -13.78 % at tt, ss_hot and ff_cold (gain_error_dac_skew, missed as on the schematic). In 30 mismatch samples at tt the largest INL is 0.32 uA (inl_mismatch, met). The coupling figures are 0 aF from OUT to gate and mem (out_coupling, at most 33.4 aF), 1.2 fF from the WR nets and 47 aF from the EN nets. The bounding box is 82605 um2 against the stretch row's 20000 um2.

The layout was mended twice against these rows. With gate and mem in the shared band, OUT coupled 176 aF onto them and compliance (2.43 %), inl_dac_skew (2.75 uA) and out_coupling missed. With the quiet band, drift and hold_drift still missed at ss_hot (2.74 and 2.57 %), because the active loop had not settled 5 us after EN: the band put 305 fF on ``amp``, 235 fF on ``vd``, 166 fF on ``cact`` and 101 fF on ``casc``. The extracted hold deck with those capacitances scaled to a tenth gave 0.19 % (a second run by ngspice). Top-aligned columns, the shorter runs from the MIM array and the wider track pitch bring them to 195, 192, 94 and 50 fF and the rows within their limits.

6. Open items
=============

The rows below miss after extraction and stand on signoff/pending with their figures.

- gain_error_dac_skew, out of reach on the schematic already (the current driver schematic document, sections 6.4 and 6.5).
- rout. On the extraction of commit f5d752d the operating point of the bench's impedance deck does not converge at tt (ngspice reaches its iteration limits), so the bench gives no value. On the build of commit 5042d7f it found a real part of -1.50e7 Ohm. In the active phase ``amp``, and ``cact`` joined to it through MSCA, move against OUT (48.6 mV per volt at OUT on the build of commit 5042d7f), so any capacitance from them onto the Cmem net makes the current rise as OUT falls. The driver's own output conductance (4599 MOhm at tt with those capacitances removed, table below) outweighs only 3 to 5 aF of it. The budget of 33.4 aF holds for OUT alone, which moves the gate the other way (30 aF from OUT to ``gate`` in the same study gives 37.4 MOhm). The extracted driver of commit f5d752d holds 195 aF from ``amp`` to ``gate``, 435 aF from ``amp`` to ``mem`` and 285 aF from ``cact`` to ``mem``, the last two in the MIM array. The Cmem switch's own contact strips give 82 aF of the first, so the row cannot be met by wiring alone while the switch's drain is ``amp``.

  The table gives study runs of the rout bench's own function (``stimlayout.rout_study.bench``) at tt on copies of signoff's netlist of that extraction, with the three capacitances set as shown.

  .. list-table::
     :header-rows: 1

     * - ``amp`` to ``gate`` (aF)
       - ``amp`` to ``mem`` (aF)
       - ``cact`` to ``mem`` (aF)
       - Result
     * - 195
       - 435
       - 285
       - operating point not found
     * - 0
       - 435
       - 285
       - real part -3.23e7 Ohm
     * - 195
       - 0
       - 0
       - real part -1.22e8 Ohm
     * - 5
       - 0
       - 0
       - real part -1.86e9 Ohm
     * - 3
       - 0
       - 0
       - 10350 MOhm
     * - 0
       - 0
       - 0
       - 4599 MOhm

- model, whose Verilog-A copier is not written yet.

The area is four times the stretch row's.
