* ----------------------------------------------------------------------------
* driver_hold_standin.spice    stand-in driver whose stored value leaks at set rates
* ----------------------------------------------------------------------------

* Test input only. Every element is ideal. While WR is high, mem follows the
* voltage of IIN across rin with a time constant of write_tau, which is long
* against the edges, so that the DAC's fall does not reach mem. The output
* sinks gain v(mem) / rin, at most ceiling, once EN is high, after a lag of
* lag_tau.
*
* Out of a write, mem is discharged by leak_active while EN is high and by
* leak_hold while EN is low. With law = 0 each leak is a constant current,
* and with law = 2 it is the leak times v(mem)^2, in A at 1 V.

.param rin         = 10k
.param cstore      = 1p
.param write_tau   = 1u
.param gain        = 1
.param ceiling     = 1
.param law         = 0
.param leak_active = 0
.param leak_hold   = 0
.param lag_tau     = 1n

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
rin     IIN    VSS    {rin}
rbias   IBIAS  VSS    1meg
bwrite  VSS    mem    I = (v(IIN) - v(mem)) * cstore / write_tau * (1 + tanh(20 * (v(WR, VSS) - 1.65))) / 2
cmem    mem    VSS    {cstore}
rlead   mem    gate   1
bleak   mem    VSS    I = (leak_active * (1 + tanh(20 * (v(EN, VSS) - 1.65))) / 2
+                          + leak_hold * (1 - tanh(20 * (v(EN, VSS) - 1.65))) / 2
+                                      * (1 - tanh(20 * (v(WR, VSS) - 1.65))) / 2)
+                         * (law < 1 ? tanh(v(mem) / 1m) : v(mem) * v(mem))
rcact   cact   VSS    1meg
blagin  lagin  VSS    V = (1 + tanh(20 * (v(EN, VSS) - 1.65))) / 2
rlag    lagin  lag    1k
clag    lag    VSS    {lag_tau / 1k}
bout    OUT    VSS    I = min(gain * v(mem) / rin, ceiling) * v(lag)
.ends
