==============================================
erdstimlayout output resistance of the driver
==============================================

1. Design
=========

In the active phase the OTA holds ``vd`` at VIN through M2, so the driver is a regulated cascode. CMOS Current-Copying Neural Stimulator with OTA-Sharing (section IV.A, equation 1) gives its output resistance as Rout = A gm2 ro2 ro1, with A the OTA's gain. The study computes that estimate for the driver schematic and holds it against two simulations of the same netlist, a DC sweep of OUT and an .ac impedance at OUT. It also finds the largest capacitance from OUT to the Cmem net (M1's ``gate``, which the lead resistor joins to Cmem on ``mem``) that still holds the rout row, which is the coupling budget of the layout.

Every figure is taken at 250 uA, at the operating point that the 10 kOhm load from OUT to VDD sets. A transient write of 250 uA (20 us of WR, then EN) gives the stored gate voltage. Each analysis then runs in the active phase with ``gate`` held at that voltage through a 1e15 H inductor, which is a short at DC and open at 1 Hz. The DC sweep therefore sees the gate held, while the .ac sees it floating on Cmem as in the real driver. The decks set gmin to 1e-15 S and reltol to 1e-6. Supplies, the DAC, the load, the IIN line capacitor and the hold are ideal testbench elements.

The three figures and the coupling budget are made as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Method
   * - Estimate
     - An operating point of the driver gives gm, gds and gmbs of M1, M2 and the OTA's output branch. A is the mean gm of the input pair times the OTA's output resistance, which is the parallel of the NMOS side, ro(MCN2) (1 + (gm + gmbs)(MCN2) Rfold) + Rfold, and the PMOS side, ro(MCP2) (1 + (gm + gmbs)(MCP2) ro(MTOP2)) + ro(MTOP2). Rfold is the parallel of ro(MINN) and the four MSINK2 copies.
   * - DC sweep
     - A source in series with the load moves OUT by -50 to +50 mV in 10 mV steps. Rout is the inverse slope of the least-squares line of the current into OUT against OUT.
   * - .ac impedance
     - 1 V of .ac in series with the load at 1 Hz. Rout is the magnitude of v(out) over the current into OUT. This is the rout bench (benches/rout.py), which signoff runs as ``rout.rout_mohm``.
   * - .ac with the gate on a source
     - The .ac impedance with the gate held by the source alone. It is not a figure of the study, but it separates the two causes of the gap between the sweep and the .ac (section 4.2).
   * - Coupling budget
     - The .ac impedance of copies of the netlist with an ideal capacitor Cx from OUT to ``gate``. Cx is doubled from 10 aF until the row fails and then bisected to 0.1 aF. The budget is the largest Cx on that grid that holds 20 MOhm.

The simulations agree when the .ac is within 10 % of the sweep. The estimate agrees when it lies within a factor of 1.5 of both simulations.

2. Bench
========

The rout bench is a command bench. It copies $SIGNOFF_NETLIST with ``gate``, ``vd`` and ``amp`` made ports, runs the write and the .ac at 1 Hz, and prints the figures below. Only ``rout_mohm`` is judged, against the rout row (at least 20 MOhm).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - rout_mohm
     - magnitude of the impedance at OUT at 1 Hz
   * - rout_phase_deg
     - its phase
   * - ota_gain_db
     - OTA gain seen at 1 Hz, v(amp) over v(vd)
   * - gate_v
     - gate voltage left by the write
   * - iout_ua, out_v
     - current into OUT and its voltage at the operating point

A run takes about 2.5 s at each corner. The extracted netlist must keep the net names ``gate``, ``vd`` and ``amp``, as the stability bench also needs.

3. Running
==========

The study runs from the repository root on the netlist that ``make netlists`` writes (build/spice/driver.spice), with its runs under build/rout_study/. The figures of sections 4 and 5 were made with ngspice 45 and the sky130A models of the kit under $PDK_ROOT, on the tree of commit a153f79, by

.. code-block:: sh

   python -m stimlayout.rout_study

which takes about 40 s for the three corners. ``--corner NAME`` runs one corner and ``--no-coupling`` leaves out the budget. The rout bench figures were made by ``signoff sim`` of a configuration that holds the rout bench entry of signoff/driver.toml, at each corner, and equal the study's .ac figures to the last digit printed.

4. Results
==========

4.1 Figures at the three corners
--------------------------------

The factors of the estimate, the three figures and two diagnostic values are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gm of the input pair (uS)
     - 3.706
     - 3.187
     - 4.821
   * - OTA output resistance (GOhm)
     - 18.48
     - 21.78
     - 16.18
   * - A from the operating point
     - 68,510
     - 69,409
     - 78,027
   * - A seen at 1 Hz
     - 63,917
     - 58,564
     - 74,270
   * - gm2 (mS)
     - 3.121
     - 2.519
     - 4.041
   * - ro2 (kOhm)
     - 6.52
     - 5.24
     - 6.43
   * - ro1 (kOhm)
     - 4.40
     - 4.39
     - 4.23
   * - M1 cgg (fF)
     - 39.2
     - 39.4
     - 39.1
   * - MSOFF drain conductance (pS)
     - 1.040
     - 5.694
     - 0.034
   * - Estimate A gm2 ro2 ro1 (MOhm)
     - 6,135
     - 4,030
     - 8,567
   * - DC sweep (MOhm)
     - 5,951
     - 3,527
     - 8,447
   * - .ac at 1 Hz (MOhm)
     - 5,321
     - 3,224
     - 7,362
   * - .ac at 1 Hz, gate on a source (MOhm)
     - 5,775
     - 3,426
     - 8,246
   * - .ac over sweep
     - 0.894
     - 0.914
     - 0.871
   * - Estimate over sweep
     - 1.031
     - 1.142
     - 1.014
   * - Estimate over .ac
     - 1.153
     - 1.250
     - 1.164
   * - Row (at least 20 MOhm)
     - met
     - met
     - met

The rout row is met on the schematic at every corner, with 3,224 MOhm at ss_hot as the least. The estimate is within a factor of 1.25 of both simulations at every corner. The two simulations agree within 10 % at ss_hot (8.6 %) and miss it at tt and ff_cold, where the .ac reads 10.6 % and 12.9 % under the sweep.

4.2 Sweep against the .ac
-------------------------

The gap between the sweep and the .ac has two causes, which the .ac with the gate on a source separates.

The OTA's gain has started to fall at 1 Hz, so the held .ac reads 2.4 to 3.0 % under the sweep. The phase at 1 Hz is -12.7 to -15.9 degrees, which puts the OTA's pole near 4 Hz, lowered by the active capacitor that loads ``amp`` while EN is high. On the tree of commit f91e7a7, before the active capacitor, the same held .ac at 1 mHz was within 0.7 % of the sweep at every corner, which shows that the sweep resolves the small-signal slope.

The larger part comes from the floating gate. At 1 Hz the gate follows ``vd`` through M1's gate-drain capacitance, by 0.89 % of the ``vd`` swing at tt (about 19 fF on the 2.18 pF of the gate net). M1 then conducts gm1 v(gate) as well as v(vd)/ro1, so ro1 is divided by 1 + gm1 ro1 v(gate)/v(vd). The factors are listed below, and each equals the ratio of the held .ac to the .ac within 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - v(gate)/v(vd) at 1 Hz
     - 0.00885
     - 0.00788
     - 0.01006
   * - 1 + gm1 ro1 v(gate)/v(vd)
     - 1.085
     - 1.063
     - 1.120
   * - gm1 (mS)
     - 2.194
     - 1.808
     - 2.828

A DC sweep cannot see this, because at DC the inductor holds the gate. At ff_cold gm1 is largest, so the factor is largest, and together with the OTA's roll-off the two simulations differ by more than 10 % there and, by a small margin, at tt. The estimate follows the sweep, since the paper's equation also takes M1's gate as held. It misses the same factor against the .ac, as ro1 of the estimate is the device's own ro1 rather than ro1 / (1 + gm1 ro1 v(gate)/v(vd)).

4.3 Estimate against the sweep
------------------------------

The estimate reads 1.4 to 14 % over the sweep. The difference is in A, which the estimate takes from the OTA's own output branch. At ss_hot the off switch MSOFF, which ties ``casc`` to VSS in the hold phase, has a drain conductance of 5.7 pS at 85 C. The closed transmission gate puts it on the OTA output beside 46 pS of the output branch, which lowers A by about 11 %. Its conductance is 1.0 pS at tt and 0.03 pS at ff_cold. The study prints it beside the factors.

4.4 Against the paper
---------------------

The paper gives 93 dB of OTA gain and no figure for Rout. A of 68,510 to 78,027 is 96.7 to 97.8 dB. These are compared and are not pass marks.

5. Coupling budget
==================

A capacitance Cx from OUT to the Cmem net moves the gate by Cx / Cgate of the OUT swing, which adds gm1 Cx / Cgate to the output conductance. The budget of each corner is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Largest Cx that holds 20 MOhm (aF)
     - 49.4
     - 68.1
     - 33.5
   * - Least Cx that misses (aF)
     - 49.5
     - 68.2
     - 33.6
   * - Conductance per aF of Cx (nS)
     - 1.007
     - 0.729
     - 1.486
   * - Gate net, gm1 over that conductance (pF)
     - 2.18
     - 2.48
     - 1.90

At ss_hot the budget is 68.1 aF, against the 45 aF of finding R6 of the design review table, which assumed gm1 near 2.3 mS there. The simulated gm1 at ss_hot is 1.80 mS, and the high capacitor corner puts 2.48 pF on the gate. ff_cold binds instead, with gm1 of 2.81 mS and 1.90 pF, so the layout must keep the capacitance from OUT to the Cmem net under 33.5 aF. With the lead resistor, that net is ``gate`` and ``mem`` together, because the resistor is a short at 1 Hz.

The binding corner agrees with a hand calculation. At ff_cold the kit's model gives 90.4 fF for one 7.07 x 7.07 um MIM unit, and M1's cgg adds 39 fF, so the gate net carries 1.85 pF. Cx = Cgate (1/20 MOhm - 1/7,362 MOhm) / gm1 then gives 32.8 aF with gm1 of 2.81 mS, 2.1 % under the simulated budget. The rest is capacitance on the gate net outside cgg and the MIM units, such as the Cmem switch and its dummy.

6. Tests
========

Each kind of figure is held to a hand calculation or a second simulation by the tests listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Second method
     - Test
   * - .ac impedance
     - an ideal stand-in of known resistance, with and without Cx on the floating gate, against 1/(1/R + gm1 Cx/(Cx + Cmem)), within 0.01 %
     - tests/test_rout_bench.py
   * - Row
     - the ideal stand-in at 19.99 and 20.01 MOhm against the limit read from the specification
     - tests/test_rout_bench.py
   * - DC sweep
     - the ideal stand-in, within 1 ppm, and the driver at tt against the .ac at 1 mHz with the gate on a source, within 0.5 %
     - tests/test_rout_study.py
   * - Estimate
     - a made-up operating point against the product written out in the test
     - tests/test_rout_study.py
   * - Floating-gate factor
     - the ratio of the held .ac to the .ac on the driver at tt, within 1 %
     - tests/test_rout_study.py
   * - Coupling budget
     - the ideal stand-in against Cmem d / (gm1 - d) with d = 1/20 MOhm - 1/R (30.0005 aF), found at 30.0 aF and missed at 30.1 aF
     - tests/test_rout_study.py

The tests also pick the least corner in both orders and refuse a missing or garbled result file. The agreement of the two simulations at ff_cold is kept as an expected failure.

7. Open items
=============

Every figure here is at schematic level. The rout bench is judged again on the extracted driver, where the wiring of the Cmem net adds its own Cx. The two simulations differ by 10.6 % at tt and 12.9 % at ff_cold (section 4.2), so the study's agreement is not met at those corners.
