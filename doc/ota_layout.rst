==================================
erdstimlayout OTA cell layout
==================================

1. Design
=========

The folded-cascode OTA of xschem/ota.sch is laid out as a cell of its own, so that the driver's top level places a finished OTA. The cell is drawn by the block generator ``stimblocks.ota`` (Python) and ``stimblocks/tcl/ota.tcl`` (Magic), which stand apart from the primitive library and draw nothing but placement and wiring themselves. Every transistor comes from a cell of the library: matched pairs, one cascoded mirror, one guarded matched pair, a p-tap ring and an n-well ring. No kit macro is used.

The cell is named by its parameters. The signed-off instance is ``ota_i3p28l4f4_m0p72l8c1p31l8_u0p5l4_n1p59l8_s0p42l16_r0p5``: input fingers of 3.28/4 um, four a side; mirror fingers of 0.72/8 um with cascodes of 1.31/8 um; bias units of 0.5/4 um; NMOS cascodes of 1.59/8 um; bias-stack fingers of 0.42/16 um; rings 0.5 um wide. The schematic holds the same devices, one nf=1 device per finger (the current sizing study document, section 3.4), and ``make layouts`` writes the cell's LVS netlist from xschem/ota.sch under the cell's name.

The ports are given below. Each is labelled on met4 at the right-hand end of its own track, so that the driver's routing reaches every port from the right-hand side.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V, the n-well rings and every PMOS body
   * - VSS
     - supply
     - ground, the p-tap ring and every NMOS body
   * - INP
     - input
     - non-inverting input
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - output of the folded cascode
   * - IBIAS
     - input
     - 100 nA into the pin, mirrored 1:4 into the tail and the sinks

2. Floorplan
============

The cell holds three regions, stacked from the bottom up: the NMOS groups in one p-tap ring on VSS, the input pair in its own n-well ring on VDD, and the other PMOS groups in one n-well ring on VDD, whose well covers the whole ring. Inside a ring the groups stand in rows, 1.5 um apart and 0.5 um from the ring. The groups are listed below, from the top of each region.

.. list-table::
   :header-rows: 1

   * - Region
     - Row
     - Group
     - Library cell
     - Devices
   * - PMOS ring
     - 0
     - load
     - cascoded_mirror_p_w0p72_l8_cw1p31_cl8_r1_f4
     - MTOP1, MTOP2, MCP1, MCP2, MDCP
   * - PMOS ring
     - 1
     - tail, p bias
     - matched_pair_p_w0p5_l4_f4_abba_d1_ss, matched_pair_p_w0p5_l4_f2_abab_d1_ss
     - MTAIL; MBP, MBPN
   * - PMOS ring
     - 2, 3
     - vcp stack
     - two matched_pair_p_w0p42_l16_f2_abab_d0_ds
     - MVCP1 to MVCP4
   * - own ring
     - 0
     - input pair
     - guarded_matched_pair_p_w3p28_l4_f4_abba_d1_ss_r0p5_s0p5
     - MINP, MINN, MDIN
   * - NMOS ring
     - 0
     - cascodes, vcp sink
     - matched_pair_n_w1p59_l8_f2_abab_d0_ds, matched_pair_n_w0p5_l8_f2_abab_d0_ss
     - MCN1, MCN2; MBNC
   * - NMOS ring
     - 1
     - sinks
     - matched_pair_n_w0p5_l4_f8_abba_d1_ss
     - MSINK1, MSINK2
   * - NMOS ring
     - 2, 3
     - vcn stack
     - two matched_pair_n_w0p42_l16_f2_abab_d0_ds
     - MVCN1 to MVCN4
   * - NMOS ring
     - 4
     - n bias
     - matched_pair_n_w0p5_l4_f2_abab_d1_ss
     - MBN, MBNP

The cell measures 90.9 um by 94.8 um, 8617 um2 by signoff's figure, of which the wiring band above the PMOS ring takes 16.5 um of height.

3. Matching
===========

The devices whose mismatch reaches the driver's output are placed as follows.

- The input pair is one ABBA row of four 3.28/4 um fingers a side, with a dummy finger at each end, in an n-well ring of its own. The body of both devices is the well, on VDD. The schematic's earlier tie of the body to ``tail`` cannot be drawn inside a ring on VDD.
- The two sinks, which set the current into each side of the fold, are one ABBA row of eight 0.5/4 um fingers a side with end dummies. MBN, the diode that they mirror, has the same finger in a pair of its own, so every IBIAS ratio but that of MBNC, drawn at L 8 um, is a count of equal fingers.
- The PMOS load is the cascoded mirror at ratio 1, its reference and output units centred as ORRO in both rows, with end dummies in each row.
- The NMOS cascodes share one ABAB row.

Every dummy that the library ties to its rail alone is shorted and left out of the schematic. The end dummies of the input pair and of the load's cascode row have an inner diffusion on a signal net (``tail`` and ``mirs2``), so they are in the schematic as MDIN and MDCP.

The kit's pfet_g5v0d10v5 model gives several finger widths at L 2 to 4 um a drain-to-body current of 0.1 to 9 % of the drain current at a source-drain voltage near 2 V. A PMOS cascode of four 0.655/4 um fingers carries that current from OUT to VDD, which took the OTA's gain to 52 dB at tt. The cascodes are drawn at L 8 um with the study's W/L, where the same current stays under 1e-4 of the drain current at every corner.

4. Wiring
=========

Every pin of every group is taken up a via stack to met4 at a point of its bar where the stack clears the cell's own met1, met2 and met3. A met4 riser runs from each stack to the band above the PMOS ring, where it drops to met3 and meets a met4 track of its net. Risers stand 0.7 um apart, and stacks with a widened met3 landing keep 1.06 um where they lie within 0.62 um in height. Pins of one net share a riser where their stacks are 0.7 um or more apart in height. The library cells use no met4, so a riser crosses every cell without a via. The rails of every group and the three rings reach VDD and VSS by the same risers, so each ring is tied through drawn metal to the port of its net.

5. Checks
=========

``signoff run signoff/driver.toml`` (signoff 1.6c, on the build of commit 49f602d) passes the cell in the kit's DRC (KLayout and Magic's full rules), in LVS with pins and device sizes, and in extraction. ``make check-rings`` proves each of the three rings closed, 0.5 um wide, tied to its port and around the cells that it guards.

The planted fault shorted_cascode joins ``fold2`` to OUT in the generator and in the schematic alike, which shorts MCN2 from drain to source. The copy still passes LVS, and the OTA cell's gain fell to 47.1 to 49.5 dB over the three corners (``signoff run``, commit 49f602d). The fault is now entered against the driver's gain row, the DC loop gain of the active-phase loop, which falls to 42.2 to 47.2 dB on the faulted copy (``signoff run``, commit 29aff3e), so the fault is caught there.

6. Figures after extraction
===========================

The OTA alone is simulated by benches/ota_cell.sp with 100 nA into IBIAS, INP at 300 mV and OUT held at 1.2 V at DC through a 1e12 H inductor, with 1 pF on OUT for the unity-gain frequency. The table compares the extracted cell (``signoff run signoff/driver.toml``, commit 49f602d) with the schematic (``signoff sim signoff/driver.toml ota_cell --schematic`` on commit 9c3e401, whose schematic is unchanged since). The limits of ota_gain and ota_iq are the project's rows.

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
   * - DC gain (dB)
     - at least 80
     - 94.69
     - 94.68
     - 95.06
     - 95.06
     - 93.35
     - 93.34
   * - Current from VDD and IBIAS (uA)
     - at most 2
     - 1.186
     - 1.186
     - 1.197
     - 1.197
     - 1.172
     - 1.172
   * - Unity-gain frequency, 1 pF (kHz)
     - none
     - 606
     - 565
     - 534
     - 498
     - 709
     - 660
   * - Input offset (mV)
     - none
     - -0.015
     - -0.015
     - -0.012
     - -0.012
     - -0.020
     - -0.020

Extraction lowers the unity-gain frequency by 7 % at each corner, because the wiring adds capacitance at the fold and at OUT. Gain, current and systematic offset are unchanged within the printed digits.

The offset in 30 fixed-seed mismatch samples at tt is given below (``signoff sim signoff/driver.toml ota_cell --samples 30`` on commit 9c3e401, and the extracted sigma again by ``signoff run`` on commit 49f602d). The gain stays above 89 dB in every sample.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Offset sigma (mV)
     - Offset range (mV)
     - Gain range (dB)
   * - schematic
     - 5.61
     - -10.75 to 10.89
     - 88.7 to 98.5
   * - extracted
     - 5.71
     - -13.73 to 9.92
     - 89.5 to 98.4
