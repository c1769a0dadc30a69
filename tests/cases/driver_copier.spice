* ----------------------------------------------------------------------------
* driver_copier.spice    ideal stand-in copier for the transfer bench
* ----------------------------------------------------------------------------

* Test input only. IIN is sensed across 1 kOhm and tracked on mem while WR
* is high. OUT sinks copy_gain times the stored current, plus a parabolic
* bow of copy_bow at 130 uA, while EN is high.

.param copy_gain = 1
.param copy_bow  = 0

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
rsense   IIN    VSS  1k
rbias    IBIAS  VSS  1meg
btrack   VSS    mem  I = (v(IIN) - v(mem)) * 1m * 0.5 * (1 + tanh(20 * (v(WR) - 1.65)))
cmem     mem    VSS  1n
rleak    mem    VSS  1e15
bcopy    OUT    VSS  I = (copy_gain * v(mem) * 1m + copy_bow * 1u * (1 - pow((v(mem) * 1000 - 130) / 120, 2)))
+                        * 0.5 * (1 + tanh(20 * (v(EN) - 1.65)))
.ends
