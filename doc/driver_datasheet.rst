==================================
erdstimlayout current driver
==================================

1. Description
==============

The driver is a current copier for one channel of a stimulation array, after the OTA-sharing current-copying stimulator of Shulyzki, Abdelhalim and Genov ("CMOS Current-Copying Neural Stimulator with OTA-Sharing"). It is drawn in SKY130 from 5 V devices only (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po_0p35) and runs from 3.3 V. In the setup phase (WR high) the DAC current on IIN is stored as the gate voltage of M1 on Cmem, while the OTA holds M1's drain at VIN. In the active phase (EN high) the same OTA regulates M2 as a cascode, and M1 sinks the stored current from OUT. With WR and EN both low the value is held and the output is off. The circuit, its phases and its switch order are described in the current driver schematic document.

The cell ``driver`` holds the whole driver, with the OTA cell ``ota_i3p28l4f4_m0p72l8c1p31l8_u0p5l4_n1p59l8_s0p42l16_r0p5`` placed in it. It is drawn by ``stimblocks.driver`` from the schematic netlist, and its floorplan and wiring are given in the driver cell layout document.

2. Pins
=======

The pins, in subcircuit order, are listed below. Every pin is labelled on met4 at the right-hand edge of the cell.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - ground and substrate
   * - IIN
     - input
     - DAC current, 10 to 250 uA into the pin during the setup phase
   * - VIN
     - input
     - 300 mV reference of the OTA
   * - IBIAS
     - input
     - 100 nA into the OTA's bias diode
   * - WR
     - input
     - setup phase, active high
   * - EN
     - input
     - active phase, active high
   * - OUT
     - output
     - current sink to the electrode, 10 kOhm to VDD in every testbench

3. Operating conditions
=======================

Every figure of this datasheet is simulated at the three corners below, with the kit's models and the resistor and capacitor corners given. Mismatch is simulated in 30 samples of fixed seed at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 3.135
     - 85
     - high
     - high
   * - ff_cold
     - ff
     - 3.465
     - -40
     - low
     - low

4. Timing
=========

A value is written in a setup phase of 20 us and read 5 us into the active phase. On the schematic netlist the Cmem switch opens within 0.7 ns of the start of WR's fall (7.8 ns with a fall of 20 ns), and the DAC switch opens 5 to 18 ns later (the current driver schematic document, section 3). On the extracted cell both switches open later, the DAC switch more than 18 ns after WR starts to fall at every corner. The DAC current must keep flowing until WR starts to fall. With the DAC stopping 10 ns after that point the gain error stays within 0.8 %, and with it stopping 10 ns before, the stored current is 3.5 to 7.2 % low after extraction (row gain_error_dac_skew in section 6).

5. Layout
=========

The cell measures 429.7 um by 232.8 um (100023 um2, commit 77fc326), of which the OTA cell takes 8617 um2. Its floorplan is given below, from left to right. Every pin is taken up a via stack to a met4 riser, and the risers meet one met4 track per net in a band above the cells. The nets of the stored voltage (``gate``, ``mem`` and the middle of the lead resistor) run in a band of their own below the cells, between VSS tracks. The driver cell layout document gives the wiring and the couplings in full.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Place
     - Cells
     - Contents
   * - left, below the band
     - the OTA cell
     - PMOS-input folded-cascode OTA in its own rings
   * - left, above the band
     - two MIM arrays
     - Cmem, Cc and the active capacitor in one common-centroid array with Cmem as its quiet group, and the tie capacitor of the Cmem T-switch
   * - middle
     - driver_nsw0 in a p-tap ring, driver_psw0 in an n-well ring
     - the NMOS and PMOS switches and control logic, the Cmem switch first in its row beside its dummy
   * - right
     - driver_power0, driver_power1, each in a p-tap ring, and the lead resistor array
     - M1, M2 and the eight units of the lead resistor

6. Characteristics
==================

The table below gives the worst figure of every row of signoff/driver.toml at each corner, on the schematic netlist and on the netlist that Magic extracts from the layout with its coupling capacitances. A mismatch row gives the worst of its 30 samples at tt (or their sigma, where the row says so). A row with skews (inl_dac_skew, gain_error_dac_skew) gives the worst of its four skew and fall-time points. The limits are those of the specification, and the last column judges the extracted figures. The table is written by ``make datasheet-figures`` and is not edited by hand.

.. include:: driver_figures.rst

The benches are the decks and commands in benches/ that signoff/driver.toml names, and the current driver schematic document (section 4) describes each of them. The rows ota_gain to ota_offset_mismatch are those of the OTA cell alone, with its output held at 1.2 V. The coupling rows read the extracted netlist, so their schematic figure is 0, the schematic holding no wiring. The area stands at every corner, from the one layout.

The coupling figures of the extracted driver are given below (coupling bench of the same signoff run). The output-resistance row is met only while the capacitance from OUT onto the Cmem net stays within 33.4 aF (the budget of the output-resistance study at ff_cold), and while ``amp`` and ``cact``, which swing against OUT, couple no more than about 4 aF onto it. The T-switch and the quiet MIM array leave none.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Path onto ``gate``, ``mem`` and the lead's joints
     - Extracted (aF)
     - Bound (aF)
   * - OUT
     - 0
     - at most 33.4
   * - ``amp`` and ``cact``
     - 0
     - about 4, from the output-resistance study runs
   * - ``mem_tie``, across MSMEM
     - 195
     - none; held at VIN outside a write
   * - WR and its nets
     - 749
     - printed
   * - EN and its nets
     - 0
     - printed

7. Comparison with the paper
============================

The figures of the paper are compared below, and none of them is used as a pass mark. The paper's circuit was built in a 0.35 um process, so only the kind of figure is compared.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Paper
     - This driver (extracted, tt, commit 77fc326)
   * - OTA gain
     - 93 dB
     - 94.7 dB (OTA cell alone, row ota_gain); the driver's active loop, 90.7 dB (row gain)
   * - OTA bias current
     - 0.88 uA
     - 1.19 uA quiescent current of the OTA cell (row ota_iq) from an IBIAS of 100 nA; the whole driver draws 1.58 uA at most
   * - Voltage compliance
     - 2.6 V at 3.3 V
     - not simulated to 0.7 V; the compliance bench lowers OUT to 1.0 V only (2.3 V of compliance), where Iout moves by 0.095 % at most

8. Open items
=============

The items below are not met and stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - gain_error_dac_skew
     - Missed with the DAC stopping 10 ns before WR falls: -4.88, -3.48 and -7.20 % after extraction at tt, ss_hot and ff_cold, and -4.79 % at ff_cold on the schematic already (the current driver schematic document, sections 6.4 and 6.5)
   * - model
     - The Verilog-A copier model and its bench are not built yet
   * - area (stretch)
     - 100023 um2 against 20000 um2
   * - cmem_quarter fault
     - Not caught by the drift row: the quarter-Cmem copy drifts 0.77 % at ss_hot, inside the 1 % limit
   * - LEF view
     - Not written yet
