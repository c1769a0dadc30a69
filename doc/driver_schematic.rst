=======================================
erdstimlayout current driver schematic
=======================================

1. Design
=========

The driver is a current copier that shares one OTA between two loops. In the setup phase (WR high) the DAC current on IIN flows into the drain of M1 (net ``vd``), and the OTA drives M1's gate (net ``gate``) through the Cmem switch until ``vd`` equals VIN. The gate voltage is then held on Cmem. In the active phase (EN high) the OTA drives the gate of M2 (net ``casc``), so that M2 holds ``vd`` at VIN as a regulated cascode while M1 sinks the stored current from OUT. With WR and EN both low the value is held and M2 is off.

M1 inverts from gate to ``vd`` while M2 follows, so the OTA inputs are swapped between the phases. While the Cmem switch is closed (net ``wr_mem`` high), ``vd`` drives the non-inverting input (``inp``) and VIN the inverting one (``inn``). Otherwise the two are exchanged, so the OTA has its active polarity in the hold phase too. The swap follows ``wr_mem`` and its inverse ``wr_act``, so the OTA inputs are never left open.

In the hold phase M1 pulls ``vd`` to VSS, and the OTA pulls ``amp`` up. A hold clamp (the diode MCLAMP behind the switch MSHOLD) catches ``amp`` at 0.67 V at ss_hot to 0.74 V at ff_cold, which keeps the NMOS Cmem switch reverse-biased from M1's gate and leaves ``amp`` near the subthreshold edge of M2 for the next EN, where it shares its charge with ``casc``. The clamp is closed by a NOR of ``wr_mem`` and EN, so it closes only after the Cmem switch has opened and opens as EN rises. Without it the OTA kept its setup polarity through the hold, ``amp`` sat at VSS, and the Cmem switch leaked from the gate in subthreshold (6.4 % lost in 1 ms at ss_hot and 10 uA). A clamp to VIN kept the value but left the OTA slewing ``amp`` up for more than 5 us at 250 uA, and a narrow clamp device (0.42/4 um) left ``amp`` high enough for M2 to pass a spike of 45 to 77 uA for about 5 ns at EN with 10 uA stored (section 6.7). MSHOLD is 2 um long, because with the clamp device on ``amp`` itself, or behind a switch of 0.5 um, its leakage at 85 C loaded the OTA output and lowered the DC output resistance at ss_hot to 2,470 and 3,091 MOhm, against 3,547 MOhm as drawn (output-resistance study of the driver, DC sweep on the tree of commit aa1a22e).

Cc is a Miller capacitor from ``vd`` to the OTA output (net ``amp``), placed ahead of the phase switches. In setup it splits the poles of M1's gate and ``vd``. In the active phase it lies across M2's gate and source. Cmem sits on its own net ``mem``, which a lead resistor of 588 kOhm joins to M1's gate. The resistor adds a zero to the setup loop, and it keeps Cmem from following a fall of ``vd`` that Cc couples onto ``amp`` and ``gate`` in the last nanoseconds of a write, when the DAC may already have stopped (section 6.4). A capacitor of 0.5 pF is switched onto ``amp`` in the active phase only, which holds the active loop's margin. The choice among the variants that were tried is given in section 6.5.

The schematic is xschem/driver.sch with the symbol xschem/driver.sym. It contains only kit devices and the OTA of xschem/ota.sch. M1, M2, Cmem and Cc are taken from sizing/sizes.toml, and tests/test_driver_schematic.py holds the netlist to that file. The lead resistor and the active capacitor are set by the generator's defaults (``Lead`` in stimlayout/driver_schematic.py). Cmem, Cc and the active capacitor are built from equal cap_mim_m3_1 units of 7.07 x 7.07 um (0.1 pF each), so that they can share one common-centroid array.

The devices outside the OTA are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 48

   * - Instance
     - Device
     - W/L (um)
     - Function
   * - M1
     - nfet_g5v0d10v5
     - 44/0.5, 8 fingers
     - stores and sinks the current
   * - M2
     - nfet_g5v0d10v5
     - 80/0.5, 10 fingers
     - regulated cascode in the active phase
   * - CMEM1 to CMEM20
     - cap_mim_m3_1
     - 7.07 x 7.07 each
     - Cmem, 2.0 pF from ``mem`` to VSS
   * - RLEAD1 to RLEAD8
     - res_xhigh_po_0p35
     - L 10 each
     - lead resistor, 588 kOhm at tt from ``gate`` to ``mem``
   * - CC1 to CC10
     - cap_mim_m3_1
     - 7.07 x 7.07 each
     - Cc, 1.0 pF from ``amp`` (top plate) to ``vd``
   * - MSAMP
     - nfet_g5v0d10v5
     - 0.42/0.5
     - Cmem switch, amp side, ``amp`` to ``mem_tie``
   * - MSMEM
     - nfet_g5v0d10v5
     - 0.84/0.5
     - Cmem switch, gate side, ``mem_tie`` to ``gate``
   * - MSTIE
     - nfet_g5v0d10v5
     - 0.42/0.5
     - holds ``mem_tie`` at VIN while ``wr_dum`` is high
   * - CTIE1 to CTIE3
     - cap_mim_m3_1
     - 7.07 x 7.07 each
     - tie capacitor, 0.3 pF from ``mem_tie`` to VSS
   * - MSDUM
     - nfet_g5v0d10v5
     - 0.42/0.5
     - dummy on ``gate``, drain and source shorted
   * - MSIIN
     - nfet_g5v0d10v5
     - 4/0.5
     - DAC switch, IIN to ``vd``
   * - MSSP, MSSN
     - nfet_g5v0d10v5
     - 0.84/0.5
     - input swap while ``wr_mem`` is high: ``vd`` to ``inp``, VIN to ``inn``
   * - MSAP, MSAN
     - nfet_g5v0d10v5
     - 0.84/0.5
     - input swap while ``wr_mem`` is low: VIN to ``inp``, ``vd`` to ``inn``
   * - MS1P, MS1N
     - pfet and nfet_g5v0d10v5
     - 0.84/0.5, 0.42/0.5
     - inverter from ``wr_mem`` to ``wr_act``
   * - MHP1, MHP2, MHN1, MHN2
     - pfet and nfet_g5v0d10v5
     - 1.68/0.5, 0.42/0.5
     - NOR of ``wr_mem`` and EN, net ``hold``
   * - MSHOLD
     - nfet_g5v0d10v5
     - 0.84/2
     - closes the clamp in the hold phase, ``amp`` to ``clamp``
   * - MCLAMP
     - nfet_g5v0d10v5
     - 4/0.5
     - hold clamp, a diode from ``clamp`` to VSS
   * - MCLW, MCLE
     - nfet_g5v0d10v5
     - 0.42/0.5
     - hold ``clamp`` at VSS while ``wr_mem`` or EN is high
   * - MSACN, MSACP
     - nfet and pfet_g5v0d10v5
     - 0.84/0.5, 1.68/0.5
     - transmission gate from ``amp`` to ``casc``
   * - MSOFF
     - nfet_g5v0d10v5
     - 0.42/0.5
     - holds ``casc`` at VSS while EN is low
   * - CACT1 to CACT5
     - cap_mim_m3_1
     - 7.07 x 7.07 each
     - active capacitor, 0.5 pF from ``cact`` to VSS
   * - MSCA, MSCAP
     - nfet and pfet_g5v0d10v5
     - 0.84/0.5, 1.68/0.5
     - transmission gate from ``amp`` to ``cact``
   * - MSCW
     - nfet_g5v0d10v5
     - 0.42/0.5
     - precharge of ``cact`` from ``amp`` while ``wr_mem`` is high
   * - MW1 to MW3, MD1 to MD3, MDC1, MDC2
     - nfet and pfet_g5v0d10v5
     - see the schematic
     - WR controls (section 3)
   * - ME1, ME2
     - nfet and pfet_g5v0d10v5
     - 0.84/0.5, 1.68/0.5
     - EN controls, ``en_b`` and ``en_a``

Every switch that touches M1's gate is NMOS, so the hold leakage has one sign. The resistor body lies on field oxide, so it adds no junction to the stored node. The dummy shares the Cmem-side diffusion of the switch in layout.

The Cmem switch is a T of two series switches (MSAMP and MSMEM, both on ``wr_mem``) with a tie (MSTIE, on ``wr_dum``) from their middle node ``mem_tie`` to VIN. In the active phase ``amp`` moves against OUT, and any capacitance from ``amp`` onto the floating gate turns into a conductance at OUT. A single switch cannot be drawn with its two diffusions apart, and its own contacts gave 195 aF from ``amp`` to ``gate`` in the extraction, where the output-resistance row allows about 4 aF (section 6 of the driver layout document). With the T, ``amp`` reaches only ``mem_tie``, which the tie holds at VIN outside a write. The tie also keeps MSMEM at a gate-source voltage of -0.3 V in the hold, where a tie to VSS would leave it at 0 V. The tie capacitor holds ``mem_tie`` while the series switches open, so that their charge does not turn MSMEM back on.

The active capacitor follows ``amp`` during a write through MSCW, which opens with the Cmem switch, so it holds M1's gate voltage until the active phase. Left at VSS, it pulled ``amp`` from the hold clamp's 0.70 V to 0.43 V as EN rose, and the OTA then slewed ``amp``, ``cact`` and ``casc`` up to 1.31 V for about 5 us at ss_hot and 250 uA. On the extracted driver of commit 2caa16b that read 1.15 % low 5 us after EN (row drift). The same extracted deck with MSCW added was within 0.05 % of its final current 5 us after EN (a second run by ngspice).

2. Pins
=======

The pins, in subcircuit order, are listed below.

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
     - DAC current line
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
     - current sink to the electrode

3. Phases and switch order
==========================

The state of each switch in the three phases is given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Switch
     - Setup
     - Active
     - Hold
   * - Cmem switch (MSAMP, MSMEM)
     - closed
     - open
     - open
   * - tie of ``mem_tie`` to VIN (MSTIE)
     - open
     - closed
     - closed
   * - DAC switch (MSIIN)
     - closed
     - open
     - open
   * - ``vd`` to ``inp``, VIN to ``inn``
     - closed
     - open
     - open
   * - VIN to ``inp``, ``vd`` to ``inn``
     - open
     - closed
     - closed
   * - hold clamp (MSHOLD)
     - open
     - open
     - closed
   * - ``amp`` to ``casc``
     - open
     - closed
     - open
   * - ``casc`` to VSS
     - closed
     - open
     - closed
   * - ``amp`` to ``cact``
     - closed (MSCW)
     - closed (MSCA, MSCAP)
     - open

At the end of a write the Cmem switch opens first, the dummy turns on after it, and the DAC switch opens after a delay, so that the DAC current keeps flowing into ``vd`` until Cmem is isolated. WR is sensed by an inverter with a high threshold (MW1, PMOS 8/0.5 against NMOS 0.42/2), followed by a strong pull-down (MW2) on the Cmem switch gate, so the Cmem switch opens while WR is still high in its fall. The DAC switch gate follows through two long-channel inverters (MD1, MD2, L of 4 um) loaded by the MOS capacitors MDC1 and MDC2.

The order is given below, in ns after WR starts to fall, for WR falling in 1 ns and in 20 ns. It was printed by ``python -m pytest -s tests/test_driver_schematic.py -k opens_before`` on the tree of commit 77fc326, which asserts the order at each corner. The table is of the schematic netlist; the extracted cell opens the switches later (driver datasheet, section 4). The series switches of the T open together, as do the dummy and the tie.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - WR fall
     - Series switches off
     - Dummy and tie on
     - DAC switch off
   * - tt
     - 1 ns
     - 0.62
     - 0.67
     - 7.66
   * - ss_hot
     - 1 ns
     - 0.66
     - 0.73
     - 10.85
   * - ff_cold
     - 1 ns
     - 0.58
     - 0.62
     - 5.18
   * - tt
     - 20 ns
     - 7.60
     - 7.69
     - 15.13
   * - ss_hot
     - 20 ns
     - 7.75
     - 7.86
     - 18.43
   * - ff_cold
     - 20 ns
     - 7.54
     - 7.62
     - 12.61

Each switch is taken to switch where its gate crosses VDD/2.

4. Testbenches
==============

Each testbench feeds the DAC from a testbench current source that is gated by WR and puts 0.5 pF on IIN, the line capacitance of a 16-channel bus. Supplies, references, the DAC and the 10 kOhm load from VDD to OUT are ideal testbench elements. The IBIAS source hangs from the driver's own supply branch. The testbenches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Testbench
     - Figures
     - Method
   * - transfer
     - inl_ua, gain_error_pct
     - benches/transfer.sp writes 10, 50, 90, 130, 170, 210 and 250 uA in turn, each for 20 us, and reads Iout 5 us into the active phase that follows. benches/transfer_fit.py reads both currents from the waveform and fits the least-squares line. The DAC stops ``dac_skew_ns`` after WR starts to fall (default 0), and WR falls in ``wr_fall_ns`` (default 2).
   * - stability
     - pm_setup_deg, pm_active_deg
     - benches/stability.py copies the netlist, breaks ``amp`` at the OTA's output terminal with a Middlebrook double-injection probe, and runs a voltage and a current injection from 1 Hz to 1 GHz at 10 and 250 uA. The setup run holds nothing and carries the IIN line. The active run holds ``gate`` at the value that a 20 us write left on it, through a 1e15 H inductor. gmin is 1e-15 S. The lower margin of the two currents is printed for each loop.
   * - quiescent
     - iq_ua
     - benches/quiescent.sp runs setup, active and hold (20 us each) after a write of 10 uA and after one of 250 uA, and averages the current of VDD and IBIAS over each phase from 2 us after its edge.
   * - rout
     - rout_mohm
     - benches/rout.py writes 250 uA, holds ``gate`` at the written value through a 1e15 H inductor and reads the impedance at OUT at 1 Hz, with the 10 kOhm load from VDD in place. The study behind it is the output-resistance study of the driver.
   * - loopgain
     - gain_db
     - benches/loopgain.py breaks ``amp`` with the probe of the stability bench, writes 10 uA and then 250 uA, holds ``gate`` at each written value through a 1e15 H inductor and reads the active loop's gain at 1 Hz from a voltage and a current injection, with VIN at 300 mV and gmin at 1e-15 S. gain_db is printed once for each current, so the row judges the lower.
   * - hold
     - drift_pct, hold_drift_pct
     - benches/hold.sp writes 10 and 250 uA into two drivers each. One enters the active phase 200 ns after WR falls and is read 5 us after EN and again 1 ms later (drift). The other is held for 1 ms before its EN and is read 5 us after EN against the first (hold drift). gmin is 1e-15 S and reltol 1e-5, and each figure is printed for both currents as a magnitude. A first read under half the written current stops the run with an error.
   * - compliance
     - error_pct
     - benches/compliance.sp writes 10 and 250 uA into two drivers, holds each with OUT on a source at VDD 20 us into the active phase, and then lowers OUT at 10 V/ms to 1.0 V and at 1 V/ms to 0.2 V. error_pct is the largest change of Iout from the held value down to 1.0 V, and out_min_v the lowest OUT at which Iout is still within 1 %. gmin is 1e-15 S and reltol 1e-5.
   * - pattern
     - errors
     - benches/pattern.sp writes 250, 10, 130 and 60 uA in turn into four drivers on one IIN line of 0.5 pF, 20 us each with 100 ns from one WR falling to the next rising, and drives all four together. Each is read 5 us after EN against a twin written alone on its own line, and errors counts the channels more than 1 % off.
   * - coupling
     - out_gate_mem_af, wr_gate_mem_af, en_gate_mem_af
     - benches/coupling.py reads the capacitors of the extracted netlist and sums those from OUT, from the WR clocks and from the EN clocks to the Cmem net, in aF. The Cmem net is ``gate``, ``mem`` and the joints ``lead1`` to ``lead7`` of the lead resistor. The WR clocks are WR, ``wr_b``, ``wr_mem``, ``wr_act``, ``wr_dum``, ``wr_iin``, ``wr_d1``, ``wr_d2``, ``hold_p`` and ``hold``, and the EN clocks are EN, ``en_a``, ``en_b`` and ``hold``, because ``hold`` moves at both edges. A piece of a net (``gate__1``) counts as the net. The schematic reads 0, and out_coupling holds OUT to the 33.4 aF budget of the output-resistance study of the driver (section 5).

The stability bench also reads the loop gain at 1 Hz in a run of its own, with the two sides of ``amp`` joined by a 1e18 H inductor in place of the probe, so that the operating point is kept and the loop is open at 1 Hz. With 1 A injected into the load side, the OTA side's open-circuit voltage return Toc and its short-circuit current return Tsc (shorted through 1e6 F) give the loop gain T as 1/T = 1/Toc + 1/Tsc, and its difference from the probe's loop gain at 1 Hz is printed as probe_check_setup_db and probe_check_active_db (section 6.3).

5. Running
==========

The netlist is written by xschem from xschem/driver.sch into build/spice/driver.spice (``make netlists``, part of ``make``). xschem/driver.sch itself is generated from sizing/sizes.toml by ``python -m stimlayout.driver_schematic``. The figures of sections 6.1 to 6.3 and 6.6, and the compliance and pattern figures of section 6.7, were made on the tree of commit 0fd27c3, whose OTA is drawn as one device per finger (erdstimlayout sizing of the OTA and M1/M2, section 3.4), with signoff 1.6c by

.. code-block:: sh

   signoff run signoff/driver.toml

which judges every row on the schematic netlist while the driver has no layout, and prints each bench's figures into build/signoff/driver/. The run took 2 min 7 s and ended in SIGNOFF OPEN. The mismatch rows run 30 samples of the transfer bench at tt. Sections 6.4, 6.5 and the start-up figures of section 6.7 name the runs of their own figures.

6. Results
==========

6.1 Figures at the three corners
--------------------------------

The schematic figures of the rows are given below. Every row is met at every corner, the stretch rows gain_error and gain_error_mismatch included.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - inl_ua
     - at most 2.5
     - 0.039
     - 0.067
     - 0.072
     - met
   * - gain_error_pct
     - -3 to 3
     - -0.58
     - -0.39
     - -0.98
     - met
   * - pm_setup_deg
     - at least 45
     - 80.1
     - 81.4
     - 78.7
     - met
   * - pm_active_deg
     - at least 45
     - 78.5
     - 80.5
     - 76.0
     - met
   * - iq_ua
     - at most 2
     - 1.576
     - 1.588
     - 1.559
     - met
   * - rout_mohm
     - at least 20
     - 4633
     - 3039
     - 4798
     - met

On the tree of commit 1ac5512, with the OTA of one device per role, the same run gave an INL of 0.038, 0.179 and 0.154 uA, margins of 81.0, 82.4 and 77.5 degrees (setup) and 79.3, 81.3 and 74.9 degrees (active), 1.564, 1.573 and 1.539 uA and 5280, 3241 and 7331 MOhm at tt, ss_hot and ff_cold. The output resistance falls with the OTA's gain (erdstimlayout output resistance of the driver, section 4).

In 30 mismatch samples at tt the largest INL is 0.250 uA, so inl_mismatch is met. The gain error of the samples lies between -2.64 % and 1.49 %, so every sample meets the stretch row gain_error_mismatch. On the tree of commit 1ac5512 it lay between -3.59 % and 1.58 %, and 1 of the 30 samples missed. The spread follows the OTA offset, which enters the copy twice because the inputs swap.

INL figures below about 0.3 uA are at the resolution of the transfer bench. On the tree of commit a153f79 the tt deck, run again by ngspice with ``.tran 2n {t_stop} 0 5n`` in place of ``.tran 20n {t_stop}``, gave an INL of 0.077 uA in place of 0.168 uA, and single points moved by up to 0.3 uA.

The largest quiescent current is drawn in the hold phase (1.56 to 1.59 uA), because the OTA sources its full output current into the hold clamp. The setup phase draws 1.17 to 1.23 uA and the active phase 1.17 to 1.20 uA. Before the hold clamp the hold phase drew 0.82 to 0.86 uA.

6.2 Loops
---------

The margin and unity-gain frequency of each loop at each current are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - tt
     - ss_hot
     - ff_cold
   * - setup, 10 uA
     - 80.1 deg, 0.53 MHz
     - 81.4 deg, 0.41 MHz
     - 78.7 deg, 0.71 MHz
   * - setup, 250 uA
     - 83.2 deg, 0.51 MHz
     - 85.1 deg, 0.38 MHz
     - 81.2 deg, 0.70 MHz
   * - active, 10 uA
     - 78.5 deg, 0.54 MHz
     - 80.5 deg, 0.41 MHz
     - 76.2 deg, 0.74 MHz
   * - active, 250 uA
     - 78.8 deg, 0.42 MHz
     - 81.4 deg, 0.29 MHz
     - 76.0 deg, 0.59 MHz

6.3 Probe against the opened loop
---------------------------------

The probe's loop gain at 1 Hz is checked against the loop opened at ``amp`` (section 4). The loop gains read by the probe and by the opened loop are given below, with the larger difference of the two currents, from the stability bench of the run of section 5. The bench alone can be run by

.. code-block:: sh

   signoff sim signoff/driver.toml stability --corner C --out build/signoff/sim_stability_C

for C of tt, ss_hot and ff_cold, which takes 15 s at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - tt
     - ss_hot
     - ff_cold
   * - setup, 10 uA
     - 110.288 / 110.288 dB
     - 107.381 / 107.381 dB
     - 112.124 / 112.124 dB
   * - setup, 250 uA
     - 109.599 / 109.599 dB
     - 107.125 / 107.125 dB
     - 111.373 / 111.373 dB
   * - setup, difference
     - 3.5e-7 dB
     - 2.5e-7 dB
     - 8.4e-8 dB
   * - active, 10 uA
     - 90.815 / 90.815 dB
     - 89.778 / 89.778 dB
     - 90.365 / 90.365 dB
   * - active, 250 uA
     - 91.809 / 91.809 dB
     - 90.990 / 90.990 dB
     - 90.854 / 90.854 dB
   * - active, difference
     - 3.1e-7 dB
     - 1.5e-6 dB
     - 2.9e-7 dB

Both rows, probe_check_setup and probe_check_active, are met at every corner.

Either return alone would miss the check, because the two sides of ``amp`` are of similar impedance at 1 Hz. On the tree of commit 8b46a9e, with the OTA of one device per role, the OTA side was 6 to 22 GOhm. In the setup loop the load side was 7 to 12 GOhm and capacitive, with Cc multiplied by the gain of about 11 from ``amp`` to ``vd``, and in the active loop it was 108 to 219 GOhm. Toc is the loop gain over the OTA side's share of the admittance at ``amp``, and Tsc the loop gain over the load side's share. The excess of Toc, the reading of a single injection with the OTA side open, is given below from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - tt
     - ss_hot
     - ff_cold
   * - setup, 10 uA
     - 2.69 dB
     - 2.55 dB
     - 2.06 dB
   * - setup, 250 uA
     - 2.92 dB
     - 3.85 dB
     - 1.95 dB
   * - active, 10 uA
     - 0.13 dB
     - 0.64 dB
     - 0.01 dB
   * - active, 250 uA
     - 0.17 dB
     - 0.94 dB
     - 0.02 dB

The inductor of 1e18 H is 6e18 Ohm at 1 Hz, so the path that it leaves across the break is about 1e-9 of the admittance at ``amp``. On the ideal two-pole loop of the tests, whose sides are 1 kOhm and 3 kOhm, the two methods agree with the closed form within 0.001 dB at 60 dB and at 110 dB. An inductor of 460 H (2.9 kOhm at 1 Hz) in place of 1e18 H leaves the opened loop 1.04 dB under the probe, and one of 1 H or a short leaves it more than 47 dB under.

The check was first made against a closed-loop .ac from VIN to ``vd``, read as A/(1 - A), and missed at ff_cold (8.69 dB in the setup loop, 1.31 dB in the active loop). That reading holds only when the OTA's two inputs have equal gain, because VIN reaches it through one input and ``vd`` through the other. With input gains Ap and An and a gain g from the OTA output to ``vd``, it gives g An / (1 + g (Ap - An)) in place of g Ap. The OTA alone at the setup operating point gave Ap - An = 0.165 against Ap = 42,503 at ff_cold, and with g = 11.7 this predicts 9.3 dB. At tt (Ap - An = 0.0050) it predicts 0.48 dB against the 0.34 dB read.

6.4 DAC stopping early or late
------------------------------

The project's rows inl_dac_skew and gain_error_dac_skew run the transfer bench with the DAC stopping 10 ns before and 10 ns after WR starts to fall, and with WR falling in 1 ns and in 20 ns. Their figures are given below as INL and gain error, from ``signoff run`` of a copy of signoff/driver.toml on the netlist of the drawn generator at commit a50539d (signoff 1.6c, the run named drawn in section 6.5).

.. list-table::
   :header-rows: 1
   :widths: 20 16 21 21 22

   * - dac_skew_ns
     - wr_fall_ns
     - tt
     - ss_hot
     - ff_cold
   * - -10
     - 1
     - 0.575 uA, -5.82 %
     - 0.559 uA, -4.36 %
     - 0.595 uA, -7.74 %
   * - -10
     - 20
     - 1.216 uA, -7.04 %
     - 0.913 uA, -5.21 %
     - 1.024 uA, -9.44 %
   * - 10
     - 1
     - 0.001 uA, -0.01 %
     - 0.008 uA, -0.01 %
     - 0.006 uA, 0.05 %
   * - 10
     - 20
     - 0.002 uA, 0.00 %
     - 0.005 uA, 0.00 %
     - 0.011 uA, 0.00 %

A DAC that stops 10 ns after WR starts to fall leaves the copy nearly exact, because the Cmem switch is then already open. A DAC that stops 10 ns before WR lets M1 pull ``vd`` towards VSS while the Cmem switch is still closed. Cc couples that fall onto ``amp`` and through the closed switch onto M1's gate. Cmem follows the gate only through the lead resistor (1.2 us with Cmem), so little of the kick reaches it directly, and inl_dac_skew is met at every corner. The charge that the kick leaves on the gate net is shared with Cmem after the switch opens, however, and the stored current falls by 4 to 9 %. The row gain_error_dac_skew is therefore missed at -10 ns. It stands in signoff/pending as out of reach on the schematic, because none of the attempts of section 6.5 meets it without costing another row.

With the defaults (0 ns of skew and a WR fall of 2 ns) the DAC current stops about 1 ns before the Cmem switch opens, and the same mechanism gives the gain error of section 6.1.

The charge error is worked out in closed form in four steps, with quantities taken from an operating point of the setup phase at each written current.

1. While the switch is closed, ``amp`` and ``gate`` form one net of capacitance Cn (1.12 pF, nearly all Cc), which follows ``vd`` by k = Cnd / Cn (0.94 to 0.96), Cnd being its coupling to ``vd``. ``vd`` then sees C = Cd - k Cdn (0.62 to 0.65 pF, mostly the line), where Cd is its own capacitance and Cdn its coupling to the net.
2. M1 sinks its current I from C once the DAC stops, and turns itself off as its gate follows ``vd`` down. With M1's current taken as a square law around its gm/Id, and with its gds, ``vd`` falls in a time t by x / (a (1 + x/2)), where a = k gm/Id + gds/Id and x = a I t / C. The fall approaches 2/a, the swing that turns M1 off, within a few nanoseconds (x is 5 at 10 uA and 59 at 250 uA for t of 16.6 ns), and it stops at VSS.
3. Cmem follows through the lead resistor R, by the net's mean fall times t / (R Cmem).
4. Once the switch opens, ``vd`` and ``amp`` return to their values, so only the charge that ``gate`` holds against fixed nets stays. It shares with Cmem, and the stored voltage moves by (Cmem dVmem + Cgn dVn - Cgd dVd) / (Cmem + Cg), where Cg is the capacitance of ``gate``, Cgn its charge per volt of the whole net and Cgd its coupling to ``vd``. gm/Id turns this into the error of each current, and the best-fit line through the seven currents of the bench gives the gain error.

Because M1 turns itself off, the gate falls by a little less than 2 Id/gm whatever the current. The error of each current therefore approaches twice the gate's capacitance to fixed nets (about 50 fF, mostly M1's Cgs) over Cmem, with Cmem's share through the resistor added, and it changes little with current. That is why the gain falls by 4 to 9 % while the INL stays near 1 uA. The steps at tt, for the DAC stopping 10 ns before a WR fall of 20 ns, are given below with the error of each current in the transfer bench.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 12 12 12 12

   * - Iin (uA)
     - gm/Id (1/V)
     - k
     - x
     - ``vd`` (mV)
     - ``gate`` (mV)
     - Cmem (mV)
     - Error (%)
     - Bench (%)
   * - 10
     - 18.74
     - 0.949
     - 5.0
     - -75.5
     - -71.7
     - -0.66
     - -4.38
     - -4.87
   * - 130
     - 12.04
     - 0.950
     - 42.0
     - -154.6
     - -146.9
     - -1.73
     - -6.18
     - -8.26
   * - 250
     - 8.79
     - 0.951
     - 59.3
     - -208.7
     - -198.4
     - -2.40
     - -6.07
     - -6.78

The gain errors of the closed form and of the bench are compared below. t is the time from the middle of the DAC's 1 ns ramp to the Cmem switch gate crossing VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Corner
     - WR fall (ns)
     - t (ns)
     - Closed form (%)
     - Bench (%)
   * - tt
     - 20
     - 16.6
     - -6.16
     - -7.04
   * - ss_hot
     - 20
     - 17.3
     - -5.01
     - -5.21
   * - ff_cold
     - 20
     - 16.6
     - -7.83
     - -9.44
   * - tt
     - 1
     - 10.1
     - -5.22
     - -5.82

The closed form reads 4 to 17 % low. It leaves out the OTA, which sinks its full output current from the net while ``vd`` is low, and the square law turns M1 off faster than the transistor does in moderate inversion. The figures were printed by ``python -m stimlayout.dac_skew --corner CORNER`` (``--fall-ns 1`` for the last line) on the tree of commit 20199ea. That command runs a write of each current with the DAC kept on, reads the nets at its end and the switch delay as WR falls, and then holds ``amp``, ``gate``, ``vd`` and ``mem`` at their values and reads the capacitances from the imaginary currents of an .ac at 100 MHz, and M1's gm, gds and Id from the operating point. tests/test_dac_skew.py makes the same comparison at tt on every test run and requires the two within a factor of 2. The bench there is run by ngspice without signoff's start-up file and reads -7.27 %. With the T-switch and the precharge of the active capacitor, ``mem_tie`` and ``cact`` belong to the node while the switches are closed, and the closed form holds them with ``amp`` and ``gate``. On the tree of commit 6e63c6b the test prints -2.93 % simulated against -4.07 % in closed form (WR falling in 20 ns).

A channel therefore needs the DAC current on until the Cmem switch is open, and off before the DAC switch opens, because a DAC that runs on after that charges the IIN line. The IIN timing is given below in ns after WR starts to fall, from the switch order of section 3, which ``python -m pytest -s tests/test_driver_schematic.py -k opens_before`` printed unchanged on the tree of commit a50539d. These are the times of the schematic netlist; the extracted cell opens both switches later (driver datasheet, section 4).

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - WR fall (ns)
     - IIN held at least to
     - IIN stopped by
     - Window
   * - tt
     - 1
     - 0.61
     - 7.66
     - 7.05
   * - ss_hot
     - 1
     - 0.66
     - 10.85
     - 10.19
   * - ff_cold
     - 1
     - 0.57
     - 5.18
     - 4.61
   * - tt
     - 20
     - 7.59
     - 15.13
     - 7.54
   * - ss_hot
     - 20
     - 7.74
     - 18.43
     - 10.69
   * - ff_cold
     - 20
     - 7.53
     - 12.61
     - 5.08

The DAC current must stop between the two times, which leave a window of at least 4.6 ns. A DAC that stops as WR starts to fall is early by the Cmem switch delay, and with the bench's default WR fall of 2 ns that gives the gain error of section 6.1.

6.5 Compensation variants
-------------------------

The chosen variant keeps Cc and places a resistor between M1's gate and Cmem. The resistor is a chain of eight res_xhigh_po_0p35 units of L = 10 um (RLEAD1 to RLEAD8, 229 squares, 588 kOhm at tt) from ``gate`` to a new net ``mem``, which carries CMEM1 to CMEM20. The Cmem switch, its dummy and M1's gate stay on ``gate``. A 0.5 pF capacitor (CACT1 to CACT5) is switched onto ``amp`` by a transmission gate (MSCA 0.84/0.5 and MSCAP 1.68/0.5) that is closed only while EN is high. It is the generator's default, written by

.. code-block:: sh

   python -m stimlayout.driver_schematic

and tests/test_driver_schematic.py holds its netlist to this description. The same test compares the resistance of the chain in ngspice with the kit's sheet resistance of 2 kOhm per square on the effective width, plus the heads, and both give 588.4 kOhm.

While the Cmem switch is closed, a fall of ``vd`` still reaches ``amp`` and ``gate`` through Cc, but Cmem takes it only through the resistor, whose time constant with Cmem (1.2 us) is long against the 10 ns for which the DAC can stop early. The resistor body lies on field oxide, so no junction is added to the stored net. In the setup loop the resistor and Cmem add a zero at 135 kHz, below the crossover of 0.36 to 0.74 MHz, and the setup margin rises by about 3 degrees. Without the switched capacitor the active margin falls from 60.9 to 52.0 degrees at ff_cold, probably because M1's gate is then held by Cmem only through the resistor.

The figures of the variants were made on the tree of commit 417d634, whose generator holds the options below and whose default was still the Miller variant, by signoff 1.6c. Each variant was written with the options given, netlisted by the xschem command of ``make netlists``, and run by

.. code-block:: sh

   signoff sim CONFIG transfer quiescent stability --samples 0 -j 2
   signoff sim CONFIG transfer --corner tt --samples 30 -j 2

where CONFIG includes signoff/driver.limits.toml, holds the benches and the inl_dac_skew row of signoff/driver.toml, and points the driver cell at the variant's netlist. The second command gives the mismatch figures.

The remaining gain error at the default skew does not depend on the resistor. It is -0.58 to -0.59 % at tt for every resistor from 147 kOhm to 1.18 MOhm, and it is taken to be the kick that ``gate`` itself receives through Cc in the nanosecond between the DAC stopping and the switch opening. A capacitor of 1 pF from ``vd`` to VSS slows the fall of ``vd`` and about halves this error, but without the switched capacitor it lowers the active margin to 46.6 degrees at ff_cold.

The variants tried are listed below with their worst figures over tt, ss_hot and ff_cold. Every variant has Cmem of 2 pF. The options are those of ``python -m stimlayout.driver_schematic``, with ``--compensation lead`` left out for brevity, and R is the resistance at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 12 8 8

   * - Options
     - Parts besides Cmem
     - pm_setup
     - pm_active
     - inl
     - gain_error
     - iq
     - inl_dac_skew
   * - ``--compensation miller`` (the schematic of commit 89c7fc7)
     - Cc 1 pF
     - 74.8
     - 60.9
     - 0.728
     - -4.72 to -1.04
     - 1.292
     - 7.50
   * - ``--miller-units 0 --active-units 10 --length-um 2 --segments 1``
     - R 14.5 kOhm, active C 1 pF
     - 16.8
     - 81.1
     - 0.027
     - -0.01 to 0.02
     - 1.253
     - 0.27
   * - ``--miller-units 0 --active-units 10 --length-um 5 --segments 1``
     - R 36.7 kOhm, active C 1 pF
     - 24.3
     - 81.0
     - 0.036
     - 0.00 to 0.02
     - 1.254
     - 0.42
   * - ``--miller-units 0 --active-units 10 --length-um 5 --segments 2``
     - R 73.3 kOhm, active C 1 pF
     - 9.6
     - 80.9
     - 0.051
     - 0.01 to 0.02
     - 1.254
     - 0.16
   * - ``--miller-units 0 --active-units 10 --length-um 5 --segments 4``
     - R 147 kOhm, active C 1 pF
     - -11.9
     - 80.8
     - 1.712
     - -0.36 to 0.17
     - 1.255
     - 3.44
   * - ``--miller-units 0 --active-units 10 --active-node casc --length-um 5 --segments 1``
     - R 36.7 kOhm, 1 pF on ``casc``
     - 24.4
     - 80.5
     - 1.302
     - -2.19 to -0.03
     - 1.254
     - 1.37
   * - ``--miller-units 0 --active-units 10 --drain-units 20 --length-um 5 --segments 2``
     - R 73.3 kOhm, active C 1 pF, 2 pF on ``vd``
     - 22.2
     - 79.6
     - 0.029
     - 0.01 to 0.02
     - 1.253
     - 0.79
   * - ``--miller-units 0 --active-units 10 --setup-units 60 --segments 0``
     - active C 1 pF, setup C 6 pF
     - 48.1
     - 81.1
     - 0.025
     - -0.01 to 0.01
     - 1.653
     - 0.93
   * - ``--miller-units 0 --active-units 10 --setup-units 50 --length-um 5 --segments 1``
     - R 36.7 kOhm, active C 1 pF, setup C 5 pF
     - 49.6
     - 81.0
     - 0.072
     - 0.11 to 0.46
     - 1.588
     - 1.35
   * - ``--active-units 0 --length-um 5 --segments 4``
     - Cc 1 pF, R 147 kOhm
     - 78.6
     - 57.4
     - 0.062
     - -1.01 to -0.35
     - 1.292
     - 2.30
   * - ``--active-units 0 --length-um 5 --segments 8``
     - Cc 1 pF, R 293 kOhm
     - 78.4
     - 54.7
     - 0.170
     - -1.00 to -0.43
     - 1.292
     - 1.61
   * - ``--active-units 0``
     - Cc 1 pF, R 588 kOhm
     - 77.5
     - 52.0
     - 0.197
     - -0.99 to -0.44
     - 1.292
     - 1.20
   * - ``--active-units 0 --segments 16``
     - Cc 1 pF, R 1.18 MOhm
     - 76.8
     - 52.0
     - 0.205
     - -0.99 to -0.37
     - 1.291
     - 0.97
   * - ``--active-units 0 --miller-units 5``
     - Cc 0.5 pF, R 588 kOhm
     - 66.4
     - 38.7
     - 0.071
     - -0.96 to -0.33
     - 1.274
     - 0.97
   * - ``--active-units 0 --drain-units 10``
     - Cc 1 pF, R 588 kOhm, 1 pF on ``vd``
     - 76.5
     - 46.6
     - 0.069
     - -0.52 to -0.11
     - 1.292
     - 0.58
   * - (none, the lead variant)
     - Cc 1 pF, R 588 kOhm, active C 0.5 pF
     - 77.5
     - 74.9
     - 0.168
     - -0.99 to -0.33
     - 1.292
     - 1.20

A resistor alone, in place of Cc, removes the kick. With resistors up to 73.3 kOhm the INL with the DAC stopping 10 ns early is at most 0.43 uA, and the gain error at the default skew is within 0.03 %. No resistor gives a setup margin of 45 degrees, however. With 36.7 kOhm the setup loop at 10 uA crosses over at 3.2 to 4.9 MHz, close to the pole of ``vd`` (near 3 MHz at tt, read as v(vd)/v(gate) from an .ac of the stability bench's setup deck at 10 uA). Above the zero the OTA sees the resistor in place of Cmem, so the loop gain there grows with R, and a resistor that puts the zero well below the pole of ``vd`` moves the crossover up with it. A capacitor on ``vd`` lowers that pole but does not help either.

A capacitor on ``amp`` that is switched in while EN is low lowers the crossover instead, and 5 pF with a 36.7 kOhm resistor meets every row listed above. It is not recommended. It needs 45 more MIM units than the lead variant, its setup margin at ff_cold is 49.6 degrees, and its supply current in the setup phase rises by 0.3 uA, probably because the OTA charges the capacitor. With the DAC stopping early its gain error turns positive (up to +4.1 %). This is explained by M1's Cgd, which couples the fall of ``vd`` into Cmem and the setup capacitor together while the switch is closed, and the return of ``vd`` into Cmem alone after it opens. In 30 mismatch samples its gain error lies between -2.79 % and 2.41 %.

The parts that each variant adds are compared below as the bounding boxes of arrays from the library's generators (``python -m stimlayout build``), which are not checked by DRC.

.. list-table::
   :header-rows: 1
   :widths: 44 30 26

   * - Array
     - Holds
     - Area (um2)
   * - mim_array_w7p07_l7p07_g20x10_r5_c6
     - Cmem and Cc (Miller)
     - 7542
   * - mim_array_w7p07_l7p07_g20x10x5_r5_c7
     - Cmem, Cc and active C (lead variant)
     - 9359
   * - resistor_array_xhigh_po_w0p35_l10_g4x4_d1
     - the 588 kOhm resistor, one dummy at each end
     - 393
   * - mim_array_w7p07_l7p07_g20x50x10_r5_c16
     - Cmem, setup C and active C (5 pF setup variant)
     - 36611

The lead variant adds about 2200 um2 and two switches to the driver. The output resistance of the chosen variant is given in section 6.1. The compliance and pattern rows have no bench yet, and the hold bench was not run on the variants, so the effect of the resistor on those rows has not been measured.

Four circuits were tried against gain_error_dac_skew, each as an option of the generator, so that ``python -m stimlayout.driver_schematic OPTIONS`` writes it again. They are listed below with the drawn circuit.

.. list-table::
   :header-rows: 1
   :widths: 8 26 66

   * - Run
     - Options
     - Circuit
   * - drawn
     - (none)
     - the drawn default
   * - A1
     - ``--drain-clamp 1``
     - a clamp from VDD into ``vd`` while WR is high: MVCL (4/0.5) under a PMOS enable on ``wr_b``, biased by a replica diode MVCB (4/0.5) that carries 100 nA from an IBIAS mirror into VIN
   * - A2
     - ``--miller-switch``
     - Cc reaches ``amp`` through a switch on ``wr_cc``, which an inverter of its own (MW4) pulls down ahead of ``wr_mem``, and through a second switch on ``wr_act`` after the write
   * - A3
     - ``--miller-node gate``
     - Cc from ``gate`` to ``ccb``, which MSCV joins to ``vd`` while ``wr_mem`` is high and MSCR to VIN while ``wr_act`` is high, and the hold clamp closing on ``wr_iin`` in place of ``wr_mem``
   * - A4
     - ``--miller-units 5 --segments 16``
     - Cc of 0.5 pF and a lead resistor of 1.18 MOhm

A1 follows the first step of section 6.4, and keeps ``vd`` up while the DAC is off. A clamp that passes no more than a small fraction of the least current with ``vd`` at VIN is in weak inversion there, however, and gains only a decade of current for every 100 mV or so that ``vd`` falls. The clamp of A1 passes 0.33 uA with ``vd`` at VIN at tt (0.29 uA at ss_hot, 0.43 uA at ff_cold), 3.0 uA 100 mV below it and 53 uA with ``vd`` at VSS, read by a DC sweep of ``vd`` held by a source with WR high. It therefore catches the fall only at the largest currents, and it adds its own current at VIN to every write, an offset of 0.35 to 0.57 uA in the best-fit line. A2 opens the path from ``vd`` to ``gate`` only 0.04 ns (1 ns fall) to 0.14 ns (20 ns fall) before the Cmem switch opens, as ``python -m pytest -s tests/test_driver_schematic.py -k leaves_amp_before`` prints, and the DAC stopping 10 ns before WR has done its harm by then. A4 lowers k by about 0.05 and Cmem's share through the resistor, and the closed form of section 6.4 puts it at -4.80 % at tt (the command of section 6.4 with ``--netlist`` on its netlist).

A3 follows the fourth step. With Cc on ``gate``, the charge that the fall of ``vd`` puts on the gate net sits mostly across Cc, and it is given back when MSCR moves the plate from ``vd`` to VIN after the switch has opened. Only ``amp``'s own capacitance, a few femtofarads, keeps its share of the kick. ``amp`` is then small enough that the hold clamp node, at VSS until the hold, pulled it to 0.2 V while the Cmem switch was still closing at ff_cold, and the gate with it. With the hold clamp still closing on ``wr_mem``, a run read the write of 170 uA at ff_cold 7.8 % low for that reason, an INL of 12.0 uA. The hold clamp of A3 therefore waits for the DAC switch gate. The plate step also turns the OTA offset into a stored error, since ``vd`` was VIN plus the offset while Cc was on it, and a third of any move of VIN reaches M1's gate for the same reason.

Each run was written by ``python -m stimlayout.driver_schematic --out build/attempts/RUN/driver.sch OPTIONS`` on the tree of commit a50539d, netlisted by xschem with the kit's xschemrc as ``make netlists`` does, and judged by

.. code-block:: sh

   signoff run build/attempts/RUN/driver.toml -j 3 --out build/signoff/attempt_RUN

where driver.toml is signoff/driver.toml named driver, so that signoff/pending applies, with the driver cell pointed at the run's netlist. signoff was 1.6c. The gain error of gain_error_dac_skew at each corner is given below as the worst of its four conditions, which is the DAC stopping 10 ns early in every case that misses the row.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - drawn
     - A1
     - A2
     - A3
     - A4
   * - tt
     - -7.04
     - -5.38
     - -7.23
     - 0.71
     - -5.79
   * - ss_hot
     - -5.21
     - -4.31
     - -5.23
     - 0.64
     - -4.17
   * - ff_cold
     - -9.44
     - -6.37
     - -9.55
     - 0.76
     - -7.75

The other rows of the same runs are given below as the worst figure over the three corners, or the range of the 30 samples for the mismatch rows. Rows marked stretch gate nothing, and the probe checks stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 12

   * - Row
     - Limit
     - drawn
     - A1
     - A2
     - A3
     - A4
   * - inl (uA)
     - at most 2.5
     - 0.179
     - 0.074
     - 0.155
     - 0.018
     - 0.090
   * - inl_mismatch (uA)
     - at most 2.5
     - 0.248
     - 0.144
     - 0.189
     - 1.204
     - 0.105
   * - inl_dac_skew (uA)
     - at most 2.5
     - 1.216
     - 0.749
     - 1.264
     - 0.388
     - 0.827
   * - gain_error (%), stretch
     - -3 to 3
     - -0.95
     - -0.98
     - -0.91
     - 0.09
     - -0.97
   * - gain_error_mismatch (%), stretch
     - -3 to 3
     - -3.59 to 1.58
     - -3.68 to 1.56
     - -3.88 to 1.24
     - -6.91 to 5.15
     - -3.56 to 1.61
   * - pm_setup (deg)
     - at least 45
     - 77.5
     - 79.5
     - 78.1
     - 78.1
     - 65.5
   * - pm_active (deg)
     - at least 45
     - 74.9
     - 74.9
     - 75.2
     - 73.1
     - 69.4
   * - iq (uA)
     - at most 2
     - 1.573
     - 1.800
     - 1.573
     - 1.573
     - 1.573
   * - rout (MOhm)
     - at least 20
     - 3241
     - 3234
     - 3245
     - 3359
     - 3760
   * - compliance (%)
     - at most 1
     - 0.137
     - 0.129
     - 0.130
     - 0.113
     - 0.134
   * - gain (dB)
     - at least 80
     - 90.03
     - 90.06
     - 90.03
     - 90.06
     - 90.02
   * - drift (%)
     - at most 1
     - 0.188
     - 0.188
     - 0.187
     - 0.136
     - 0.190
   * - hold_drift (%)
     - at most 1
     - 0.190
     - 0.188
     - 0.189
     - 0.127
     - 0.190
   * - pattern (channels)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - probe_check_setup (dB)
     - at most 1
     - 8.69
     - 6.94
     - 8.69
     - 8.69
     - 10.39
   * - probe_check_active (dB)
     - at most 1
     - 1.31
     - 1.31
     - 1.31
     - 3.17
     - 1.31

Only A3 meets gain_error_dac_skew, and it is not taken. It misses the stretch row gain_error_mismatch in 10 of the 30 samples in place of 1, because the plate step adds a third of the OTA offset to the stored voltage, and its inl_mismatch rises from 0.25 to 1.20 uA. Its probe_check_active misses at every corner (2.24 to 3.17 dB), probably because the closed-loop .ac drives VIN, which Cc now couples onto M1's gate. A1 raises probe_check_setup at tt and ss_hot from 0.33 and 0.86 dB to 2.48 and 3.60 dB, probably because its bias follows VIN in the same way, and it draws 0.5 to 0.6 uA more in the setup phase, its own clamp current included. A4 lowers the margins by 5 to 12 degrees, and probe_check_setup at ss_hot rises from 0.86 to 1.23 dB. A2 costs nothing and gains nothing. The probe_check figures of the attempts come from the closed-loop method that the opened loop of section 6.3 has since replaced, and the attempts were not run again with it. A3 is not taken for its mismatch figures alone. gain_error_dac_skew therefore stands in signoff/pending as out of reach on the schematic. A DAC that meets the IIN timing of section 6.4 leaves the drawn circuit within 0.05 %.

6.6 Loop gain and drift
-----------------------

The loop gain of the active loop and the drift of the stored current are given below for each current, from the run of section 5. Drift is the change of Iout, a negative value being a fall.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Loop gain at 10 uA (dB)
     - 90.81
     - 89.78
     - 90.37
   * - Loop gain at 250 uA (dB)
     - 91.81
     - 90.99
     - 90.85
   * - Drift at 10 uA (%)
     - -0.002
     - -0.189
     - -0.031
   * - Drift at 250 uA (%)
     - -0.000
     - 0.015
     - -0.018
   * - Hold drift at 10 uA (%)
     - -0.002
     - -0.189
     - -0.032
   * - Hold drift at 250 uA (%)
     - -0.003
     - -0.106
     - -0.019

The gain row (at least 80 dB), the drift row and the project's hold_drift row (each at most 1 %) are met at every corner. At 250 uA and ss_hot the current is within 1 % of its final value from 3.63 us after EN (section 6.7), so the drift figures there may still carry some settling. The paper's OTA gives 93 dB (CMOS Current-Copying Neural Stimulator with OTA-Sharing, section IV.A), against 89.8 to 91.8 dB here. On the tree of commit 1ac5512 the loop gain was 90.0 to 94.6 dB.

The loop gain was compared with a second figure on the tree of commit e3ca74c, whose hold clamp was a 0.42/4 um device on ``amp`` itself. The loop gain at tt and 10 uA (91.6 dB) agreed within 0.2 dB with the OTA's own gain times M2's gain as a source follower into ``vd``. The OTA alone of benches/ota.sp, with its output held at the 1.042 V of ``amp``, gave 94.1 dB, and the operating point gave gm2 / (gm2 + gmbs2 + gds2 + gds1 (1 + gds2 RL)) = 0.763 (-2.4 dB). At ss_hot and 10 uA the held net drew 0.30 pA with ``gate`` on a source at its written value. Over 1 ms that current moves Cmem and M1's gate (2.42 pF at the high capacitor corner) by 126 uV, and gm/Id of M1 (15.7 /V) turns this into -0.197 %, against -0.188 % from the bench. tests/test_loopgain_bench.py and tests/test_hold_bench.py make both comparisons on every test run, within 1 dB and within a factor of 2.

6.7 Start of the active phase, compliance and pattern
-----------------------------------------------------

After a hold ``amp`` rests on the clamp, and EN must bring M2 on without a spike and settle before the rows read Iout 5 us after EN. tests/test_driver_schematic.py writes 10 and 250 uA, holds for 50 us and raises EN. The figures below were printed by ``python -m pytest -s tests/test_driver_schematic.py -k starts_cleanly`` (36 s) on the tree of commit 0fd27c3. The test requires less than 5 % overshoot and less than 5 us to stay within 1 % of the final current.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Overshoot at 10 uA (%)
     - 1.23
     - 0.01
     - 4.09
   * - Within 1 % from, 10 uA (us after EN)
     - 1.90
     - 1.92
     - 2.16
   * - Overshoot at 250 uA (%)
     - 0.00
     - 0.00
     - 1.00
   * - Within 1 % from, 250 uA (us after EN)
     - 3.25
     - 3.63
     - 3.13

The overshoot at ff_cold comes from the active loop itself, and the schematic before the hold clamp showed 3.7 % at 10 uA. On the tree of commit 85a68ce, with the OTA of one device per role, the same test printed 3.68 % at ff_cold and 0.00 % at tt at 10 uA, and settled within 2.03 to 3.82 us. With the narrow clamp device of commit 131551b, ``amp`` sat high enough at EN for M2 to pass 45 to 77 uA for 4 to 8 ns with 10 uA stored. With a clamp to VIN, Iout at 250 uA and ss_hot was still 1.7 % under its final value 5 us after EN.

The compliance and pattern rows are given below, from the run of section 5. The compliance bench holds the current with OUT at VDD, then lowers OUT at 10 V/ms to 1.0 V and at 1 V/ms below it. The lowest OUT at which Iout stays within 1 % is printed as well.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Compliance error at 10 uA (%)
     - 0.088
     - 0.106
     - 0.130
   * - Compliance error at 250 uA (%)
     - 0.063
     - 0.065
     - 0.104
   * - Lowest OUT within 1 %, 10 uA (V)
     - 0.297
     - 0.299
     - 0.298
   * - Lowest OUT within 1 %, 250 uA (V)
     - 0.308
     - 0.316
     - 0.305
   * - Pattern, largest channel error (%)
     - 0.004
     - 0.003
     - 0.004
   * - Pattern errors (channels)
     - 0
     - 0
     - 0

The compliance row (at most 1 %) and the pattern row (no channel off by more than 1 %) are met at every corner. The paper gives 0.7 V at the electrode, a compliance of 2.6 V from 3.3 V (CMOS Current-Copying Neural Stimulator with OTA-Sharing, section V). Here Iout holds within 1 % down to about 0.3 V, because M1 stays saturated until ``vd`` falls under VIN and M2 is wide. That figure rests on the schematic and must be confirmed on the extracted driver.

The paper's OTA draws a bias of 0.88 uA (section IV.A). The driver here draws at most 1.59 uA from VDD and IBIAS (section 6.1), the OTA included.

7. Open items
=============

The items below are not met on the schematic.

- gain_error_dac_skew at a skew of -10 ns, with a gain error of up to -9.38 % (the run of section 5), a row of the project's own. It is out of reach on the schematic without costing another row (sections 6.4 and 6.5), and a DAC that meets the IIN timing of section 6.4 avoids it.

Every row is judged again on the extracted netlist once the layout exists. The stability bench breaks an extracted netlist at every device that joins ``amp`` to a net of the OTA (``x1_*``), which has been tried on a small netlist of that shape only.
