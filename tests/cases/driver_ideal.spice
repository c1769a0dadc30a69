* ----------------------------------------------------------------------------
* driver_ideal.spice    ideal stand-in copier with a set output knee
* ----------------------------------------------------------------------------

* Test input only. IIN is sensed across 1 kOhm and tracked on mem while WR
* is high, and left open while WR is low, so drivers can share a line. While
* EN is high OUT sinks gain times the stored current. That current steps by
* step_10ua_pct or step_250ua_pct (stored below or above 100 uA) as OUT falls
* through knee_v, and below floor_10ua_v or floor_250ua_v it falls in
* proportion to OUT.

.param knee_v         = 2
.param step_10ua_pct  = 0
.param step_250ua_pct = 0
.param floor_10ua_v   = 0.5
.param floor_250ua_v  = 0.5

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT gain=1
rbias   IBIAS  VSS  1meg
bsense  IIN    VSS  I = v(IIN) * 1m * 0.5 * (1 + tanh(20 * (v(WR) - 1.65)))
rline   IIN    VSS  1e12
btrack  VSS    mem  I = (v(IIN) - v(mem)) * 1m * 0.5 * (1 + tanh(20 * (v(WR) - 1.65)))
cmem    mem    VSS  1n
rleak   mem    VSS  1e15
bout    OUT    VSS  I = gain * v(mem) * 1m * 0.5 * (1 + tanh(20 * (v(EN) - 1.65)))
+                       * (1 + (v(mem) < 0.1 ? step_10ua_pct : step_250ua_pct) / 100 * 0.5 * (1 - tanh((v(OUT) - knee_v) / 5m)))
+                       * min(1, v(OUT) / (v(mem) < 0.1 ? floor_10ua_v : floor_250ua_v))
.ends
