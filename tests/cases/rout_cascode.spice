* ----------------------------------------------------------------------------
* rout_cascode.spice    regulated-cascode stand-in of known output resistance
* ----------------------------------------------------------------------------

* Test input only, every element ideal. M1 and M2 are transconductances
* with their output resistances, the OTA is a gain with one pole at
* 1 / (2 pi rpole cpole), and cgd couples vd onto the gate, which carries
* cmem. IIN and IBIAS are tied down so that the operating point exists.

.param gm1   = 2m
.param ro1   = 5k
.param gm2   = 3m
.param ro2   = 8k
.param again = 1000
.param rpole = 1meg
.param cpole = 40n
.param cgd   = 20f
.param cmem  = 2p

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
g1     vd   VSS  gate VSS  {gm1}
r1     vd   VSS  {ro1}
g2     OUT  vd   amp  vd   {gm2}
r2     OUT  vd   {ro2}
eota   pole VSS  VIN  vd   {again}
rpole  pole amp  {rpole}
cpole  amp  VSS  {cpole}
cgd    vd   gate {cgd}
cmem   gate VSS  {cmem}
riin   IIN  VSS  1meg
rbias  IBIAS VSS 1meg
.ends
