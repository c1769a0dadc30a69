===================================
erdstimlayout design review results
===================================

1. Basis
========

The driver, the trim read path and the primitive library are built to a plan that was checked against the requirements before any design work. Concrete cases were worked through it at the worst corner (headroom, range, stability, mode changes and budgets), and only faults that could be shown with a failing case were kept. The plan and the locked specification were corrected as each fix below says, and no requirement was eased.

A finding is closed when the test or signoff run that covers it passes. Until then the signoff/pending rows given with it stand, and they are printed by every ``make test``.

2. Findings on the plan
=======================

The ten findings of the design review of the plan are listed below, worst first. The last column names the run that covers each, or will cover it, and the pending rows that stand until it passes on the extracted driver.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M1 inverts from gate to VD (gain near -200 at 10 uA) while M2 follows (near +0.75). With fixed OTA inputs one of the two loops has positive feedback and VD runs to a rail.
     - blocker
     - Four input switches, driven from WR and EN, swap the OTA inputs between setup and active. Their charge is counted in the injection budget.
     - Schematic: the stability bench reads a positive DC loop gain in both phases at 10 and 250 uA (106.8 to 113.9 dB in setup, 90.0 to 94.6 dB active) and the transfer bench copies within 0.17 uA INL at tt, ss_hot and ff_cold (erdstimlayout current driver schematic, section 6). ``test_input_swap`` of tests/test_driver_schematic.py holds the four switches and their controls. Pending ``driver:spec:inl``, ``driver:spec:pm_setup``, ``driver:spec:pm_active`` until the extracted driver is run.
   * - R2
     - The setup loop at 10 uA and ss_hot, with Cc to ground on VD, has an OTA gm of 4 uS on 1 pF, gm1 of 0.2 mS, a VD pole near 0.4 MHz and a crossover near 6 MHz. The phase margin is 6 to 15 degrees (33 to 46 degrees at 250 uA), and more capacitance on VD makes it worse.
     - blocker
     - Cc is a Miller capacitor from VD to the OTA output net, ahead of the phase switches. A series resistor between Cmem and M1's gate is the alternative. Both loops are shown stable at 10 and 250 uA on the schematic before layout.
     - Schematic: Cc of 1 pF as a Miller capacitor from VD to the OTA output, with a lead resistor of 588 kOhm between M1's gate and Cmem and 0.5 pF switched onto the OTA output in the active phase, gives at least 77.5 degrees in setup and 74.9 degrees active, at 10 and 250 uA and at the three corners. Cc alone gave 74.8 and 60.9 degrees, and Cc of 0.3 pF alone 37.0 degrees active at ff_cold. The resistor was added for case 1 of section 3, and a resistor alone in place of Cc never reached 45 degrees in setup (erdstimlayout current driver schematic, sections 6.2 and 6.5). Pending ``driver:spec:pm_setup``, ``driver:spec:pm_active`` until the extracted driver is run.
   * - R3
     - The stability bench held the stored gate node in both runs. In setup that node is the OTA's own output, so the return ratio is zero and pm_setup has no unity crossing.
     - major
     - The gate is held only in the active-phase run. The setup run holds nothing and carries the IIN line capacitance.
     - Schematic: the setup run of the stability bench holds nothing and carries 0.5 pF on IIN, and finds its unity crossing at 0.36 to 0.74 MHz. Only the active run holds the gate, through a 1e15 H inductor. The bench's tests (tests/test_stability_bench.py) check the probe against a two-pole loop in closed form and on a stand-in driver. Pending ``driver:spec:pm_setup`` until the extracted driver is run.
   * - R4
     - A half-size dummy of a 0.42/0.5 um switch would be 0.21 um wide, under the kit minimum. The smallest legal pair puts about four minimum diffusions (0.64 pA at 85 C) and about 80 fF of M1's gate on Cmem. With Cmem at 1 pF the drift is near 1.3 % and fails, and a quarter Cmem gives only 0.88 % when one diffusion is counted, so the planted case would be missed.
     - major
     - Cmem is raised to about 2 pF, the switch is NMOS only (0.84/0.5 um with a 0.42/0.5 um dummy), and the leakage budget is taken from the extracted AD and PD. The drift is then near 0.55 % nominal and near 2 % with a quarter Cmem.
     - hold bench at ss_hot, cmem_quarter fault (run once with ``signoff sim`` before it is entered). Pending ``driver:spec:drift``, ``faults:driver:cmem_quarter``.
   * - R5
     - Outside WR the IIN line has no current path. An ideal source charges it to junction breakdown (12.6 V), or into VDD through a PMOS, and the next write dumps that charge into VD. The pattern bench cannot hand off between channels.
     - major
     - Every bench gates the DAC source with WR and puts 0.5 pF on IIN, and the pattern bench leaves 100 ns between writes. A real DAC parks its current in a dump path between writes.
     - The transfer, stability and quiescent benches gate the DAC source with WR and put 0.5 pF on IIN, which their tests check. The driver opens the Cmem switch before the DAC switch (5 to 11 ns apart, tests/test_driver_schematic.py). The pattern bench is not built yet. Pending ``driver:spec:pattern``.
   * - R6
     - The rout bench held M1's gate with a source and could not see coupling from OUT onto the floating gate. At 250 uA a coupling of 0.09 fF from OUT to the Cmem net gives about 5 MOhm, while the held .ac still reports gigaohms.
     - major
     - The gate is held through a very large inductor, which is open at 1 Hz. The Cmem net is shielded and Cx is kept under about 45 aF. The budget is stated in the output-resistance study.
     - Schematic: the rout bench (benches/rout.py) holds ``gate`` at its written value through a 1e15 H inductor, so its .ac at 1 Hz sees the gate float on Cmem. It reads at least 3,039 MOhm (ss_hot) against the 20 MOhm row, and tests/test_rout_bench.py checks on an ideal stand-in that 100 aF from OUT to the floating gate is seen to within 0.01 %, while a gate held by a source hides it. The output-resistance study (erdstimlayout output resistance of the driver, section 5) sets the budget of the capacitance from OUT to the Cmem net at 33.4 aF, bound at ff_cold (49.3 aF at tt, 68.1 aF at ss_hot), which is tighter than the 45 aF estimated in this finding. The study compares its estimates and simulations like for like, and every comparison holds at tt, ss_hot and ff_cold (section 4.2 of the study). The row out_coupling holds the extracted capacitance from OUT to the Cmem net to that budget (benches/coupling.py). Pending ``driver:spec:rout`` and ``driver:spec:out_coupling`` until the extracted driver is run.
   * - R7
     - A spec row with samples is judged at tt only. The inl and read rows had samples and no twin, so INL and the trim read were never judged at ss_hot or ff_cold.
     - major
     - Every such row has a twin without samples (inl and inl_mismatch, read and read_mismatch, gain_error and gain_error_mismatch).
     - spec items of signoff driver and trim at every corner. Pending ``driver:spec:inl``, ``driver:spec:inl_mismatch``, ``trim:spec:read``, ``trim:spec:read_mismatch``.
   * - R8
     - A spec fault reruns every point of its row. The swapped_reference case repeats 30 read samples, and with two driver rebuilds and the primitive DRC the planted faults take about 15 minutes, which leaves no slack in 60.
     - major
     - The read bench is one 30 us deck with four instances and takes at most 6 s a run at tt. The CI shares are measured on the first whole run and corrected.
     - CI time of each landing. Pending ``trim:spec:read`` (the CI time is measured on the first whole run).
   * - R9
     - Shorting a cascode on the diode side of the OTA's mirror leaves the gain near 100 dB, so the shorted_cascode case would be missed. A patch that edits only the schematic is not seen either, because signoff simulates the extracted netlist.
     - minor
     - The patch shorts the output-side cascode in layout and schematic, and every fault entry has a build step that remakes what its patch touches.
     - faults check of signoff driver: shorted_cascode is caught against the driver's gain row.
   * - R10
     - The plan said that the OTA offset cancels apart from an output-voltage term. With the input swap it enters as -Vos while writing and +Vos while driving, a copy error of gds1 times 2 Vos that is largest at 250 uA (about 0.75 uA for 5 mV).
     - minor
     - The offset enters as a copy error of gds1 times 2 Vos in the driver's mismatch analysis, and the mismatch samples keep 250 uA among their points.
     - inl_mismatch and gain_error_mismatch rows. Pending ``driver:spec:inl_mismatch``.

3. Second review of the plan
============================

The two cases below were found by reading the plan and the specification. The first concerns the driver and is shown on its schematic. The second was shown on the built guard rings and is fixed in the ring check.

3.1 DAC current stopping before the Cmem switch opens
------------------------------------------------------

This case concerns the write at the end of the setup phase and the transfer bench that measures it. The NMOS Cmem switch conducts until WR falls to about 2.1 V, because M1's gate sits near 1.1 V. If the DAC parks its current a few ns before that point at 250 uA, M1 keeps sinking 250 uA from about 1 pF at VD, and VD falls at about 0.25 V/ns. Cc (about 0.5 pF) couples that fall onto Cmem through the switch that is still closed, with a ratio near 0.19. A fall of 0.1 V at VD then moves the stored gate by up to 19 mV, which is about 40 uA at a gm1 of 2.3 mS. A bench with ideal, aligned edges cannot show the error.

The driver must open the Cmem switch first and the IIN switch after a delay, so the DAC current flows until the Cmem switch is open. The transfer bench must run at both limits of DAC skew and of the WR edge time. The row inl_dac_skew of the driver configuration sets them: the DAC current stops 10 ns before or 10 ns after WR starts to fall, and WR falls in 1 ns or in 20 ns.

3.2 Guard ring not wired to its supply
--------------------------------------

This case concerns the ring check. The ring cell carries its own VSS label on its own met1. A ring that is placed in the driver without its strap to the VSS pin therefore still reaches a label reading VSS. Magic's extraction joins every p-tap through the ideal substrate node, so LVS passes as well. A ring whose contacts between metal and tap are removed also passes, because the check looks only at the metal and the label.

The ring check must trace from the tap diffusion through licon, li, mcon and metal to the pin label of the net in the top cell itself. Labels in subcells and conduction through the substrate or a well must not count. Test cases with an omitted supply strap and with omitted contacts must fail the check.

The case holds for the built cells. The planted patch ring_unstrapped removes both met1 straps between a guarded matched pair's rail and its ring. On that copy, ``signoff run signoff/primitives.toml --only lvs`` still matched both guarded cells, one in a p-tap ring on VSS and one in an n-well ring on VDD, because the taps meet through the substrate node or the shared well. The ring check (``stimlayout.ringcheck``) follows the rule above. It traces diffusion with the gate areas cut out, poly, licon, li, mcon, met1 to met5 and their vias, reads labels from the top cell only, and never counts the substrate or a well. Its tests draw a ring whose only label is in its own subcell, a ring without licon, a label of another net, a short between two pins and a path through a transistor channel, and each fails. In signoff/primitives.toml the planted faults ring_unstrapped and ring_segment are entered with the ring check as their command, and both are caught.

3.3 Status
----------

The state of both cases is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 48

   * - Case
     - Part
     - Status
     - Pending rows or cover
   * - 1
     - current driver and transfer bench
     - still open, and listed
     - The driver opens the Cmem switch before the DAC switch, the transfer bench takes dac_skew_ns and wr_fall_ns, and a lead resistor between M1's gate and Cmem keeps the kick that Cc couples from VD off Cmem while the switch is still closed. ``driver:spec:inl_dac_skew`` is now met on the schematic (at most 1.20 uA, against 7.50 uA with Cc alone). The stored current still falls by up to 9.44 % with the DAC stopping 10 ns early, because the charge kicked onto the gate node is shared with Cmem once the switch opens, so the project's row ``driver:spec:gain_error_dac_skew`` (at most 3 %) stands in signoff/pending (erdstimlayout current driver schematic, section 6.4).
   * - 2
     - ring check
     - fixed
     - none. The planted fault ring_unstrapped of signoff/primitives.toml covers it.

4. Review of the lead-resistor schematic
========================================

The move from Miller-only compensation to a lead resistor between M1's gate and a separate Cmem net, with a capacitor switched onto the OTA output in the active phase, changed the architecture, so concrete cases were worked once more through the schematic and its benches. The figures of the cases are those of that second round, made on the schematic before the hold clamp at ss_hot with reltol 1e-5 and one thread. S1 was run again here on the netlist of commit a1cf097 with a deck of its own (gmin 1e-15, reltol 1e-5, steps of at most 2 us), which lost 7.4 % in place of 6.4 %. S2 and S4 were not run again. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In the hold phase (WR and EN low) M1 pulls ``vd`` to VSS, and the OTA, still in its setup polarity, drives ``amp`` to VSS. The NMOS Cmem switch then has 0 V on its gate and on its ``amp`` side and M1's gate (about 0.74 V at 10 uA) on the other, so it leaks in subthreshold. With 10 uA written at ss_hot, 1 ms of hold before EN left 9.355 uA 5 us after EN against 10.000 uA after 200 ns, a loss of 6.4 %. The drift row watches the active phase only, so nothing caught it.
     - major
     - The OTA inputs follow ``wr_mem``, so the OTA has its active polarity outside a write and pulls ``amp`` up, and a hold clamp (the diode MCLAMP, 4/0.5 um, behind the switch MSHOLD, closed while WR and EN are low) catches ``amp`` at 0.67 to 0.74 V. The Cmem switch stays off with its gate 0.67 V or more under both of its terminals. A clamp to VIN kept the value too, but the OTA then needed more than 5 us to slew ``amp`` up at 250 uA, and a narrow clamp device let M2 pass a 45 to 77 uA spike at EN.
     - The project's row hold_drift (at most 1 %), met on the schematic at every corner, and ``test_active_phase_starts_cleanly_after_a_hold`` of tests/test_driver_schematic.py for the EN edge. Pending ``driver:spec:hold_drift`` until the extracted driver is run.
   * - S2
     - The active-phase drift at ss_hot and 10 uA read -1.55 % over 1 ms in a deck that left ngspice's gmin at 1e-12 S. That gmin puts about 0.74 pA across every junction at 0.74 V, which is what the deck measured. With gmin at 1e-15 the same deck gave -0.18 %.
     - measurement
     - None in the circuit. The hold bench (benches/hold.sp) sets gmin to 1e-15 and reltol to 1e-5, and its stored nets start from 0 V.
     - tests/test_hold_bench.py holds the deck to its options. Pending ``driver:spec:drift`` until the extracted driver is run.
   * - S3
     - With the DAC stopping 10 ns before WR starts to fall, the stored current falls by 4 to 9 %, because Cc kicks M1's gate while the Cmem switch is still closed and the lead resistor shares that charge with Cmem once the switch opens (-7.04 % at tt with a 20 ns WR fall).
     - major
     - None yet. The row is kept as it is, and the IIN timing that a channel needs (the DAC current on until the Cmem switch is open) is stated in the driver's datasheet. The analysis and the attempts at the circuit are still to be made.
     - The project's row gain_error_dac_skew, pending as ``driver:spec:gain_error_dac_skew/schematic``.
   * - S4
     - The planted quarter-Cmem case. With 5 of the 20 Cmem units at ss_hot, 1 ms of active phase gave -0.69 % at 10 uA and +0.08 % at 250 uA on the schematic, inside the 1 % drift row, because the leakage on the stored net (about 0.3 pA) is half the budget that the first review assumed.
     - fault coverage
     - None in the circuit, because a design is never made weaker so that a fault gets caught. The case is run once on the extracted driver before it is entered, and listed as not caught if the row still holds there.
     - Pending ``faults:driver:cmem_quarter``.

