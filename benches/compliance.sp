driver output compliance
* ----------------------------------------------------------------------------
* compliance.sp    held current against a falling OUT
* ----------------------------------------------------------------------------

* Testbench elements: ideal supply, reference and bias sources, the DAC as
* pulsed current sources, the IIN line capacitors and one ramp on both OUTs.
*
* 10 uA and 250 uA are written into two drivers at once, which enter the
* active phase together. The held value of each is Iout with OUT still at
* VDD, just before the ramp starts t_settle after EN. OUT then falls at
* ramp_v_per_ms to out_floor, where the error is taken, and on at
* low_v_per_ms to out_end. The compliance voltage is the OUT at which the
* error first passes error_limit_pct.
*
* The ramp itself draws current past M1, through OUT's capacitance and the
* lag of the active loop behind the ramp. Over the three corners, ramps of
* 30 and 100 V/ms differ as if OUT carried at most c_ramp_10ua at 10 uA and
* c_ramp_250ua at 250 uA, most near OUT = 1.0 V. At ramp_v_per_ms that is
* under 0.05 % of 10 uA and 0.04 % of 250 uA. A slower ramp would let the
* drift of the active phase into the error instead, 0.2 % per ms at ss_hot
* and 10 uA. Below out_floor the loop loses its gain and lags further, so
* the ramp slows there, which lowers the compliance voltage by 20 to 40 mV.
*
* The stored gate floats on Cmem, so gmin is kept under the junction
* leakage. Gear integration is used because the trapezoidal rule rings on
* the 10 uA current by up to 0.2 % at a step of 2 us.

.option gmin=1e-15 reltol=1e-5 method=gear

.param vdd    = 3.3
.param vin    = 0.3
.param ibias  = 100n

.param edge            = 2n
.param t_first         = 1u
.param t_write         = 20u
.param t_gap           = 200n
.param t_settle        = 20u
.param ramp_v_per_ms   = 10
.param low_v_per_ms    = 1
.param c_ramp_10ua     = 0.5p
.param c_ramp_250ua    = 8p
.param out_floor       = 1.0
.param out_end         = 0.2
.param error_limit_pct = 1
.param t_fall          = {t_first + edge + t_write}
.param t_enable        = {t_fall + edge + t_gap}
.param t_ramp          = {t_enable + edge + t_settle}
.param t_floor         = {t_ramp + (vdd - out_floor) / ramp_v_per_ms * 1m}
.param t_stop          = {t_floor + (out_floor - out_end) / low_v_per_ms * 1m}

.param iin_10ua  = 10u
.param iin_250ua = 250u

* ----------------------------------------------------------------------------
* Supplies, references, phases and the OUT ramp
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vref     vin   0  {vin}
vwr      wr    0  pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)
ven      en    0  pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd})
vramp    ramp  0  pwl(0 {vdd} {t_ramp} {vdd} {t_floor} {out_floor} {t_stop} {out_end})

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

ibias_10ua   vdd        ibias_10ua   {ibias}
idac_10ua    0          iin_10ua     pwl(0 0 {t_first} 0 {t_first + edge} {iin_10ua} {t_fall} {iin_10ua} {t_fall + edge} 0)
cline_10ua   iin_10ua   0            0.5p
vout_10ua    ramp       out_10ua     0
x10ua        vdd 0 iin_10ua vin ibias_10ua wr en out_10ua  driver

ibias_250ua  vdd        ibias_250ua  {ibias}
idac_250ua   0          iin_250ua    pwl(0 0 {t_first} 0 {t_first + edge} {iin_250ua} {t_fall} {iin_250ua} {t_fall + edge} 0)
cline_250ua  iin_250ua  0            0.5p
vout_250ua   ramp       out_250ua    0
x250ua       vdd 0 iin_250ua vin ibias_250ua wr en out_250ua  driver

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Before the write the stored nets float, so they start from 0 V rather
* than from whatever the operating point search leaves on them.
.ic v(x10ua.gate)=0  v(x10ua.mem)=0  v(x10ua.cact)=0
.ic v(x250ua.gate)=0 v(x250ua.mem)=0 v(x250ua.cact)=0

* A step of 500 ns is 5 mV of the fast ramp and 0.5 mV of the slow one.
.tran 100n {t_stop} 0 500n

.csparam t_ramp          = {t_ramp}
.csparam t_floor         = {t_floor}
.csparam error_limit_pct = {error_limit_pct}

.control
set num_threads = 1
run
foreach current 10ua 250ua
  meas tran held find i(vout_{$current}) at=$&t_ramp
  let error = abs(i(vout_{$current}) / held - 1) * 100
  meas tran worst max error from=$&t_ramp to=$&t_floor
  meas tran t_limit when error=$&error_limit_pct rise=1 from=$&t_ramp
  meas tran out_min find v(out_{$current}) at=$&t_limit
  let held_ua = held * 1e6
  echo "held_{$current}_ua = $&held_ua"
  echo "error_{$current}_pct = $&worst"
  echo "error_pct = $&worst"
  echo "compliance_low_v_{$current} = $&out_min"
  echo "out_min_v = $&out_min"
  * Drop the results, so that a failed measure cannot repeat the last one.
  unlet held error worst t_limit out_min held_ua
end
.endc

.end
