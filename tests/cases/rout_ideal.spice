* ----------------------------------------------------------------------------
* rout_ideal.spice    driver stand-in of known output resistance
* ----------------------------------------------------------------------------

* Test input only, every element ideal. OUT sinks gm1 v(gate) and sees
* rdev + 1 Ohm to VSS, the amplifier gives amp = -again v(vd), and the gate
* carries cmem alone, so coupling onto it has a closed form. IIN and
* IBIAS are tied down so that the operating point exists.

.param rdev  = 50meg
.param gm1   = 2m
.param cmem  = 2p
.param again = 1000

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
gcopy  OUT  VSS  gate VSS  {gm1}
rcopy  OUT  vd   {rdev}
rvd    vd   VSS  1
eamp   amp  VSS  vd   VSS  {-again}
cmem   gate VSS  {cmem}
riin   IIN  VSS  1meg
rbias  IBIAS VSS 1meg
.ends
