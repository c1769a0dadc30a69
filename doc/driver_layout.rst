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
     - mim_array_w7p07_l7p07_g20x10x5_r5_c7_qa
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

Every pin is taken up a via stack to a met4 riser, and the risers meet one met4 track per net in a band above the cells, as in the OTA. The driver's tracks are 1.2 um apart (0.8 um of space), twice the OTA's pitch, because the long tracks load the active loop's nets. The OTA's ports are met4 tracks at its right-hand edge, and each is continued by a short stub to a riser in the gap beside it. The pins of the MIM array reach the band from above: the bottom plates drop straight into it, the top plates of Cc and the active capacitor run over the array and down beside its right-hand edge, and the dummy units' net runs down its left-hand side. Cmem is the array's quiet group (the primitive library document, section 5.4), so no lead or bus of Cc or the active capacitor runs beside or across Cmem's top plate inside the array.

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

The nets that hold the stored voltage (``gate``, ``mem`` and ``lead_mid``, the middle of the lead resistor) are kept out of that band. Their risers run down to a band of their own below the cells, where each track lies between two VSS tracks, and a quiet riser keeps 2.1 um from every other net's riser wherever the two run side by side for more than 3 um. Mem's top plate leaves the MIM array on its left-hand side, beside its own bus, and runs out to the left and down the far left-hand side to the lower band. That lane keeps 2.1 um from the lane of every other net that runs down beside the array, VSS excepted, and the engine refuses a quiet pin that would leave a cell upwards under another net's run over it. M1 and M2 stand in separate rings, because with both in one ring the gate riser of M1 ran beside the OUT riser of M2 and OUT coupled 176 to 187 aF onto gate, five times the output-resistance study's budget.

4. Checks
=========

``signoff run signoff/driver.toml`` (signoff 1.6c, on the build of commit 5042d7f) passes the driver in the kit's DRC and in LVS with pins and device sizes (169 devices and 8 ports), and extracts it. ``make check-rings`` passes its seven rings, the OTA's three among them. With the quiet MIM array, ``signoff run signoff/driver.toml --only drc,lvs,pex`` passes DRC, LVS and extraction on the build of commit 8bcc06b, where the bounding box is 82584 um2. The rows of section 5 were not run again on that build, except rout at tt (section 6). On the build of commit f5d752d, ``signoff run signoff/driver.toml --only drc,lvs,pex`` passes DRC and LVS again and extracts the driver, and ``make check-rings`` passes. Of the benches of section 5 only coupling and rout at tt were run on that build.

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
- rout, whose bench finds a negative real part of the impedance at OUT on the extracted netlist. In that bench the OTA output ``amp`` moves 48.6 mV per volt at OUT, in the opposite sense, so every capacitance from ``amp`` or ``cact`` onto ``gate`` and ``mem`` makes the current rise as OUT falls. The table below gives the couplings of signoff's extraction and the bench's figures at tt on the build of commit 8bcc06b, once with the MIM array drawn plain (the drawing of commit 5042d7f) and once with Cmem quiet, as the driver now draws it. The quiet array removes every coupling onto ``mem``. The remaining 0.78 fF from ``amp`` and 68 aF from ``cact`` onto ``gate`` lie in the row driver_nsw0, on the source of the Cmem switch (MSMEM). The output-resistance study's budget of 33.4 aF from OUT allows about 0.7 fF from ``amp``. That figure holds for a coupling that moves ``gate`` with OUT, however. A coupling from ``amp`` moves it the other way, and the 0.22 nS of the schematic's 4633 MOhm at tt takes up only about 5 aF of it. The two runs below give 43 pS for each aF from ``amp`` and ``cact`` onto ``gate`` and ``mem``.

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - Plain array
       - Cmem quiet
     * - amp to mem (aF)
       - 435
       - 0
     * - cact to mem (aF)
       - 285
       - 0
     * - vd to mem (aF)
       - 1923
       - 0
     * - amp to gate (aF)
       - 778
       - 778
     * - cact to gate (aF)
       - 68
       - 68
     * - gate per volt at OUT
       - -3.08e-5
       - -1.66e-5
     * - real part at OUT (Ohm)
       - -1.50e7
       - -2.79e7

- model, whose Verilog-A copier is not written yet.

The area is four times the stretch row's.
