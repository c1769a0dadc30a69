=======================================
erdstimlayout current driver schematic
=======================================

1. Design
=========

The driver is a current copier that shares one OTA between two loops. In the setup phase (WR high) the DAC current on IIN flows into the drain of M1 (net ``vd``), and the OTA drives M1's gate (net ``gate``) through the Cmem switch until ``vd`` equals VIN. The gate voltage is then held on Cmem. In the active phase (EN high) the OTA drives the gate of M2 (net ``casc``), so that M2 holds ``vd`` at VIN as a regulated cascode while M1 sinks the stored current from OUT. With WR and EN both low the value is held and M2 is off.

M1 inverts from gate to ``vd`` while M2 follows, so the OTA inputs are swapped between the phases. While EN is low, ``vd`` drives the non-inverting input (``inp``) and VIN the inverting one (``inn``). While EN is high the two are exchanged. The swap is driven from EN alone, so the OTA inputs are never left open in the hold phase.

Cc is a Miller capacitor from ``vd`` to the OTA output (net ``amp``), placed ahead of the phase switches. In setup it splits the poles of M1's gate and ``vd``. In the active phase it lies across M2's gate and source. No lead resistor is fitted, because the Miller capacitor alone holds both loops above 45 degrees (section 6.2).

The schematic is xschem/driver.sch with the symbol xschem/driver.sym. It contains only kit devices and the OTA of xschem/ota.sch. M1, M2, Cmem and Cc are taken from sizing/sizes.toml, and tests/test_driver_schematic.py holds the netlist to that file. Cmem and Cc are built from equal cap_mim_m3_1 units of 7.07 x 7.07 um (0.1 pF each), so that both can share one common-centroid array.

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
     - Cmem, 2.0 pF from ``gate`` to VSS
   * - CC1 to CC10
     - cap_mim_m3_1
     - 7.07 x 7.07 each
     - Cc, 1.0 pF from ``amp`` (top plate) to ``vd``
   * - MSMEM
     - nfet_g5v0d10v5
     - 0.84/0.5
     - Cmem switch, ``amp`` to ``gate``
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
     - input swap while EN is low: ``vd`` to ``inp``, VIN to ``inn``
   * - MSAP, MSAN
     - nfet_g5v0d10v5
     - 0.84/0.5
     - input swap while EN is high: VIN to ``inp``, ``vd`` to ``inn``
   * - MSACN, MSACP
     - nfet and pfet_g5v0d10v5
     - 0.84/0.5, 1.68/0.5
     - transmission gate from ``amp`` to ``casc``
   * - MSOFF
     - nfet_g5v0d10v5
     - 0.42/0.5
     - holds ``casc`` at VSS while EN is low
   * - MW1 to MW3, MD1 to MD3, MDC1, MDC2
     - nfet and pfet_g5v0d10v5
     - see the schematic
     - WR controls (section 3)
   * - ME1, ME2
     - nfet and pfet_g5v0d10v5
     - 0.84/0.5, 1.68/0.5
     - EN controls, ``en_b`` and ``en_a``

Every switch that touches the Cmem net is NMOS, so the hold leakage has one sign. The dummy shares the Cmem-side diffusion of the switch in layout.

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
   * - Cmem switch (MSMEM)
     - closed
     - open
     - open
   * - DAC switch (MSIIN)
     - closed
     - open
     - open
   * - ``vd`` to ``inp``, VIN to ``inn``
     - closed
     - open
     - closed
   * - VIN to ``inp``, ``vd`` to ``inn``
     - open
     - closed
     - open
   * - ``amp`` to ``casc``
     - open
     - closed
     - open
   * - ``casc`` to VSS
     - closed
     - open
     - closed

At the end of a write the Cmem switch opens first, the dummy turns on after it, and the DAC switch opens after a delay, so that the DAC current keeps flowing into ``vd`` until Cmem is isolated. WR is sensed by an inverter with a high threshold (MW1, PMOS 8/0.5 against NMOS 0.42/2), followed by a strong pull-down (MW2) on the Cmem switch gate, so the Cmem switch opens while WR is still high in its fall. The DAC switch gate follows through two long-channel inverters (MD1, MD2, L of 4 um) loaded by the MOS capacitors MDC1 and MDC2.

The order measured by tests/test_driver_schematic.py is given below, in ns after WR starts to fall, for WR falling in 1 ns and in 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - WR fall
     - Cmem switch off
     - Dummy on
     - DAC switch off
   * - tt
     - 1 ns
     - 0.59
     - 0.63
     - 7.58
   * - ss_hot
     - 1 ns
     - 0.63
     - 0.68
     - 10.74
   * - ff_cold
     - 1 ns
     - 0.55
     - 0.59
     - 5.12
   * - tt
     - 20 ns
     - 7.52
     - 7.59
     - 15.05
   * - ss_hot
     - 20 ns
     - 7.66
     - 7.75
     - 18.32
   * - ff_cold
     - 20 ns
     - 7.47
     - 7.53
     - 12.55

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
     - benches/stability.py copies the netlist, breaks ``amp`` at the OTA's output terminal with a Tian probe, and runs a voltage and a current injection from 1 Hz to 1 GHz at 10 and 250 uA. The setup run holds nothing and carries the IIN line. The active run holds ``gate`` at the value that a 20 us write left on it, through a 1e15 H inductor. gmin is 1e-15 S. The lower margin of the two currents is printed for each loop.
   * - quiescent
     - iq_ua
     - benches/quiescent.sp runs setup, active and hold (20 us each) after a write of 10 uA and after one of 250 uA, and averages the current of VDD and IBIAS over each phase from 2 us after its edge.
   * - rout
     - rout_mohm
     - benches/rout.py writes 250 uA, holds ``gate`` at the written value through a 1e15 H inductor and reads the impedance at OUT at 1 Hz, with the 10 kOhm load from VDD in place. The study behind it is the output-resistance study of the driver.

The stability bench also reads the loop gain a second way, from a closed-loop .ac from VIN to ``vd`` as A/(1 - A), and prints the difference from the probe's loop gain at 1 Hz as probe_check_setup_db and probe_check_active_db (section 6.3).

5. Running
==========

The netlist is written by xschem from xschem/driver.sch into build/spice/driver.spice (``make netlists``, part of ``make``). xschem/driver.sch itself is generated from sizing/sizes.toml by ``python -m stimlayout.driver_schematic``. The figures below were made on the tree of commit b08241e with signoff 1.6c by

.. code-block:: sh

   signoff run signoff/driver.toml

which judges every row on the schematic netlist while the driver has no layout, and prints each bench's figures into build/signoff/driver/. The mismatch rows run 30 samples of the transfer bench at tt.

6. Results
==========

6.1 Figures at the three corners
--------------------------------

The schematic figures of the rows are given below. The rows inl, iq, pm_setup and pm_active are met at every corner, and gain_error (a stretch row) is missed at ff_cold.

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
     - 0.307
     - 0.102
     - 0.728
     - met
   * - gain_error_pct
     - -3 to 3
     - -2.24
     - -1.04
     - -4.72
     - missed at ff_cold
   * - pm_setup_deg
     - at least 45
     - 78.0
     - 79.4
     - 74.8
     - met
   * - pm_active_deg
     - at least 45
     - 68.6
     - 72.5
     - 60.9
     - met
   * - iq_ua
     - at most 2
     - 1.273
     - 1.292
     - 1.256
     - met

In 30 mismatch samples at tt the largest INL is 0.591 uA, so inl_mismatch is met. The gain error of the samples lies between -5.18 % and -0.09 %, and 7 of the 30 samples miss the stretch row gain_error_mismatch. The spread follows the OTA offset, which enters the copy twice because the inputs swap.

The largest quiescent current is drawn in the setup phase at 10 uA. The hold phase draws 0.82 to 0.86 uA and the active phase 1.18 to 1.19 uA.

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
     - 78.0 deg, 0.46 MHz
     - 79.4 deg, 0.35 MHz
     - 74.8 deg, 0.68 MHz
   * - setup, 250 uA
     - 82.3 deg, 0.41 MHz
     - 83.8 deg, 0.30 MHz
     - 79.3 deg, 0.64 MHz
   * - active, 10 uA
     - 68.6 deg, 1.32 MHz
     - 72.5 deg, 0.99 MHz
     - 60.9 deg, 1.96 MHz
   * - active, 250 uA
     - 74.6 deg, 0.87 MHz
     - 78.8 deg, 0.57 MHz
     - 68.5 deg, 1.36 MHz

The same schematic with Cc of 0.3 pF (three units), the paper's value, was run on the same OTA for comparison. Its setup margin falls to 51.4 degrees and its active margin to 37.0 degrees at ff_cold and 10 uA, so 1 pF is needed. The lead resistor between Cmem and M1's gate was not tried, because the Miller capacitor of 1 pF holds both loops.

6.3 Probe against the closed loop
---------------------------------

The probe's loop gain at 1 Hz and the loop gain read from the closed loop are compared below, as the larger difference of the two currents.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - tt
     - ss_hot
     - ff_cold
   * - setup, probe at 10 uA
     - 110.2 dB
     - 106.8 dB
     - 113.9 dB
   * - setup, difference
     - 0.34 dB
     - 0.85 dB
     - 8.69 dB
   * - active, probe at 10 uA
     - 91.7 dB
     - 90.1 dB
     - 93.9 dB
   * - active, difference
     - 0.04 dB
     - 0.09 dB
     - 1.32 dB

The two agree within 1 dB at tt and ss_hot, and miss it at ff_cold. The cause lies in the closed-loop method rather than in the probe. VIN reaches the OTA through one input and ``vd`` through the other, so A/(1 - A) equals the loop gain only when both inputs have equal gain. With input gains Ap and An and a gain g from the OTA output to ``vd``, the closed-loop reading is g An / (1 + g (Ap - An)) while the probe reads g Ap. The OTA alone, biased at the setup operating point at 10 uA, gives the values below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 12 32

   * - Corner
     - Gain Ap
     - Ap - An
     - g
     - 20 log(1 + g (Ap - An))
   * - tt
     - 28,445
     - 0.0050
     - 11.3
     - 0.48 dB
   * - ff_cold
     - 42,503
     - 0.165
     - 11.7
     - 9.3 dB

These predict the differences seen in the setup loop (0.34 dB and 8.69 dB). In the active loop g is M2's follower gain, near 0.85, and the same term gives about 1.3 dB at ff_cold. On the stand-in driver of tests/cases/driver_standin.spice, whose OTA has equal input gains, both loops agree within 0.001 dB.

6.4 DAC stopping early or late
------------------------------

The project's row inl_dac_skew was run on the schematic for information. Its figures are given below.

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
     - 6.82 uA, -64.5 %
     - 7.06 uA, -50.2 %
     - 5.47 uA, -78.1 %
   * - -10
     - 20
     - 7.24 uA, -66.2 %
     - 7.50 uA, -56.2 %
     - 6.31 uA, -77.9 %
   * - 10
     - 1
     - 0.002 uA, 0.01 %
     - 0.001 uA, 0.01 %
     - 0.036 uA, -0.02 %
   * - 10
     - 20
     - 0.008 uA, 0.00 %
     - 0.002 uA, 0.00 %
     - 0.005 uA, 0.00 %

A DAC that stops 10 ns after WR starts to fall leaves the copy nearly exact, because the Cmem switch is then already open. A DAC that stops 10 ns before WR lets M1 pull ``vd`` to VSS while the Cmem switch is closed. Cc couples that fall onto ``amp`` and through the closed switch onto Cmem, and the stored current drops by half or more. The schematic misses inl_dac_skew at -10 ns. With the defaults (0 ns of skew and a WR fall of 2 ns) the DAC current stops about 1 ns before the Cmem switch opens, and this is the main part of the gain error in section 6.1, since the same writes with the DAC stopping 10 ns late copy within 0.02 %.

7. Open items
=============

The items below are not met on the schematic.

- inl_dac_skew at a skew of -10 ns, with an INL of up to 7.5 uA (section 6.4).
- gain_error at ff_cold (-4.72 %) and gain_error_mismatch in 7 of 30 samples, both stretch rows.
- The closed-loop check of the probe at ff_cold (section 6.3), which signoff/driver.toml holds as the project's rows probe_check_setup and probe_check_active, at most 1 dB.

Every row is judged again on the extracted netlist once the layout exists. The stability bench breaks an extracted netlist at every device that joins ``amp`` to a net of the OTA (``x1_*``), which has been tried on a small netlist of that shape only.
