* ----------------------------------------------------------------------------
* driver_supply.spice    stand-in driver with a known supply current
* ----------------------------------------------------------------------------

* Test input only. The VDD pin draws supply_base, plus supply_write while WR
* is high and supply_enable while EN is high. IBIAS, IIN and OUT sink into
* resistors.

.param supply_base   = 1u
.param supply_write  = 0.5u
.param supply_enable = 0.25u

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
bsupply  VDD    VSS  I = supply_base + supply_write * 0.5 * (1 + tanh(20 * (v(WR) - 1.65)))
+                        + supply_enable * 0.5 * (1 + tanh(20 * (v(EN) - 1.65)))
rbias    IBIAS  VSS  1meg
rdac     IIN    VSS  1k
rout     OUT    VSS  100k
rin      VIN    VSS  1meg
.ends
