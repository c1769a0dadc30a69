* ----------------------------------------------------------------------------
* driver_standin.spice    stand-in driver with a behavioural OTA
* ----------------------------------------------------------------------------

* Test input only. The OTA, the switches and the capacitors are ideal, so
* the OTA's two inputs have exactly equal gain. M1 and M2 are kit devices.

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
x1     VDD VSS inp inn amp IBIAS  ota
xm1    vd   gate VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44 l=0.5 nf=8
xm2    OUT  casc vd  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=80 l=0.5 nf=10
cmem   gate VSS  2p
cc     amp  vd   0.3p

* switches closed with WR or EN high
xmem   amp  gate WR VSS  closed_high
xiin   IIN  vd   WR VSS  closed_high
xap    VIN  inp  EN VSS  closed_high
xan    vd   inn  EN VSS  closed_high
xact   amp  casc EN VSS  closed_high

* switches closed with EN low
xsp    vd   inp  EN VSS  closed_low
xsn    VIN  inn  EN VSS  closed_low
xoff   casc VSS  EN VSS  closed_low
.ends

.subckt ota VDD VSS INP INN OUT IBIAS
rbias  IBIAS VSS  1meg
isup   VDD   VSS  1.2u
bdiff  in    VSS  V = v(INP) - v(INN)
rfold  in    fold 1k
cfold  fold  VSS  5.3p
bout   VSS   OUT  I = 0.5u * tanh(8 * v(fold))
rup    OUT   VDD  16g
rdown  OUT   VSS  16g
cout   OUT   VSS  50f
dhigh  OUT   VDD  clamp
dlow   VSS   OUT  clamp
.model clamp d(is=1e-15)
.ends

* ngspice's own voltage switch takes the opposite state in .ac after an .op,
* so each switch is a conductance set by its control voltage.
.subckt closed_high a b control reference
bswitch  a  b  I = (v(a) - v(b)) * (1e-15 + 0.5m * (1 + tanh(20 * (v(control, reference) - 1.65))))
.ends

.subckt closed_low a b control reference
bswitch  a  b  I = (v(a) - v(b)) * (1e-15 + 0.5m * (1 - tanh(20 * (v(control, reference) - 1.65))))
.ends
