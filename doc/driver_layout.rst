==================================
erdstimlayout driver cell layout
==================================

1. Design
=========

The cell ``driver`` is the whole current driver of xschem/driver.sch. It is drawn by the block generator ``stimblocks.driver`` with the engine that also draws the OTA (``stimblocks/tcl/block.tcl``), and it is read from the schematic netlist that ``make netlists`` writes, so every transistor, capacitor unit and resistor unit of the schematic is drawn exactly once. The OTA is placed as its own finished cell. The other transistors are single devices in rows (``stimblocks.device_row``), each row in a ring of the library. Cmem, Cc and the active-phase capacitor are one common-centroid MIM array of the library (20, 10 and 5 units of 7.07 um), the tie capacitor of the Cmem T-switch is a second MIM array of three units beside it, and the lead resistor is one resistor array of the library, two halves of four xhigh_po units in series.

The ports are those of the driver's symbol: VDD, VSS, IIN, VIN, IBIAS, WR, EN and OUT, each labelled on met4 at the right-hand end of its track.

2. Floorplan
============

The groups are placed in columns from the left, as listed below, and every column stands up to the same height under the band, so that its risers stay short. The cell measures 429.7 um by 232.8 um (commit 77fc326).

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
   * - 0, above the band
     - tie capacitor
     - mim_array_w7p07_l7p07_g2x1_r1_c3
     - CTIE1 to CTIE3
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

In each row a device has its gate, drain and source on met1, met2 and met3 bars above its diffusion. The gate-side switch of the Cmem T-switch (MSMEM) and its charge-injection dummy (MSDUM) stand first in the NMOS row as one pair, in which the dummy's drain column is the switch's source. The two therefore share the diffusion on the ``gate`` side, and the switch's drain (``mem_tie``) is the far end of the pair. The narrower dummy is aligned to the top edge of the row's diffusion, and the switch stands 0.075 um further off than a second finger would, because the dummy's poly end lies beside the switch's diffusion under the shared column (the kit's poly to diffusion space). The pair's ``gate`` bars run left to a lane of their own, from which their risers run down. The other devices on ``mem_tie`` (MSAMP and MSTIE) and every device on a net that swings against OUT in the active phase (``amp``, ``cact`` and OUT) stand at the far end of the row. The generator finds the pair by its nets: the dummy is the transistor with drain and source on a quiet net, and the switch is the one other transistor with a drain or a source there.

The table below gives the capacitance onto ``gate`` before the pair (commit f4408b3), with it (commit f5d752d) and with the T-switch (commit 77fc326). The row figures come from a flat Magic extraction of driver_nsw0 and the driver figures from one of the whole driver, both in signoff's extraction style with every coupling capacitor kept, except in the last column, which sums signoff's own extraction.

.. list-table::
   :header-rows: 1

   * - Path
     - f4408b3 (aF)
     - f5d752d (aF)
     - 77fc326 (aF)
   * - Cmem switch, drain to its source (with the shared column)
     - 331
     - 150
     - not extracted alone
   * - Cmem switch drain to the dummy's terminals, the shared column apart
     - 60
     - 34
     - not extracted alone
   * - MSCA drain to the Cmem switch source
     - 48
     - 0
     - not extracted alone
   * - ``amp`` to ``gate`` in driver_nsw0
     - 439
     - 184
     - not extracted alone
   * - ``amp`` to ``gate`` in the extracted driver
     - 778
     - 195
     - 0
   * - ``cact`` to ``gate`` in the extracted driver
     - 68
     - 0
     - 0
   * - ``mem_tie`` to ``gate`` in the extracted driver
     - no such net
     - no such net
     - 195

In the extracted driver of commit f5d752d the remaining 150 aF from ``amp`` lay across the switch's own channel, of which 82 aF came from the source and drain contact strips of the kit's finger alone (a flat extraction of the same row with the project's via columns cut away), so no wiring could mend it. With the T-switch that capacitance joins ``gate`` to ``mem_tie``, which MSTIE holds at VIN outside a write. Signoff's extraction of commit 77fc326 holds no capacitance from ``amp``, ``cact`` or OUT onto ``gate``, ``mem`` or the joints of the lead resistor. The coupling bench on the same extraction gives 749 aF from the WR nets onto the Cmem net and 0 aF from the EN nets.

The tie capacitor stands beside the main MIM array, above the band, and its plates drop straight into the band. In the quarter-Cmem copy, whose array is narrower, one of its VSS drops fell on the riser of the OTA's IBIAS stub and shorted the two, which DRC cannot see. A riser beside a cell's edge now steps past the drop of a pin from a cell above the band.

The nets that hold the stored voltage (``gate``, ``mem`` and ``lead_mid``, the middle of the lead resistor) are kept out of that band. Their risers run down to a band of their own below the cells, where each track lies between two VSS tracks, and a quiet riser keeps 2.1 um from every other net's riser wherever the two run side by side for more than 3 um. Mem's top plate leaves the MIM array on its left-hand side, beside its own bus, and runs out to the left and down the far left-hand side to the lower band. That lane keeps 2.1 um from the lane of every other net that runs down beside the array, VSS excepted, and the engine refuses a quiet pin that would leave a cell upwards under another net's run over it. M1 and M2 stand in separate rings, because with both in one ring the gate riser of M1 ran beside the OUT riser of M2 and OUT coupled 176 to 187 aF onto gate, five times the output-resistance study's budget.

4. Checks
=========

``signoff run signoff/driver.toml`` (signoff 1.6c, on the build of commit 77fc326) passes the driver in the kit's DRC and in LVS with pins and device sizes, and extracts it. ``make check-rings`` passes its seven rings on the same build, the OTA's three among them.

5. Figures after extraction
===========================

Every row of the driver at the three corners, on the schematic and after extraction, is given in section 6 of the current driver datasheet, from the signoff run of section 4 and ``signoff sim --schematic`` of each bench on the same commit. Every binding row is met after extraction except gain_error_dac_skew, which misses on the schematic too. INL figures below about 0.3 uA are at the resolution of the transfer bench (the current driver schematic document, section 6.1). The bounding box is 100023 um2, against the stretch row's 20000 um2.

The layout was mended twice against these rows. With gate and mem in the shared band, OUT coupled 176 aF onto them and compliance (2.43 %), inl_dac_skew (2.75 uA) and out_coupling missed. With the quiet band, drift and hold_drift still missed at ss_hot (2.74 and 2.57 %), because the active loop had not settled 5 us after EN: the band put 305 fF on ``amp``, 235 fF on ``vd``, 166 fF on ``cact`` and 101 fF on ``casc``. The extracted hold deck with those capacitances scaled to a tenth gave 0.19 % (a second run by ngspice). Top-aligned columns, the shorter runs from the MIM array and the wider track pitch bring them to 195, 192, 94 and 50 fF and the rows within their limits. Those mends left drift at 0.78 % at ss_hot (commit f5d752d). With the T-switch and its tie capacitor the cell grew by 57 um in width and the same row read 1.15 % (commit 2caa16b), because the first active phase found the active capacitor at VSS, pulled ``amp`` down to 0.43 V and waited about 5 us on the OTA's slew. The precharge of the active capacitor during a write (the current driver schematic document, section 1) removed that wait, and drift reads 0.24 % at ss_hot (commit 77fc326). The rout bench gave no value on the extraction at ff_cold on the same build, because its operating point found no solution from zero. It now starts from the end of the write's active phase and gives 4642 MOhm.

6. Open items
=============

The items below stand on signoff/pending with their figures.

- gain_error_dac_skew, out of reach on the schematic already (the current driver schematic document, sections 6.4 and 6.5). After extraction it reads -4.88, -3.48 and -7.20 % at tt, ss_hot and ff_cold with the DAC stopping 10 ns early.
- model, whose Verilog-A copier is not written yet.
- The quarter-Cmem fault, which the drift row no longer catches. The quarter copy drifts 0.77 % at ss_hot against 0.24 % as drawn, inside the row's 1 %.

The area is five times the stretch row's. The floorplan leaves the space below the band right of the OTA empty, because the engine stacks no second region in a column without its risers crossing the upper region's pins. Placing the tie capacitor there, or above the band over the switch rows, failed for want of a free riser track, and the other places tried (beside the OTA, above the band over M1) failed DRC.
