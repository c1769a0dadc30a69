driver write pattern on a shared line
* ----------------------------------------------------------------------------
* pattern.sp    four channels written in turn on one IIN line
* ----------------------------------------------------------------------------

* Testbench elements: ideal supply, reference and bias sources, the DAC as
* pulsed current sources, the IIN line capacitors and the load resistors.
*
* Four drivers share one IIN line and one DAC, which is gated by each
* channel's WR in turn and is off between writes. Each channel has a twin on
* a line of its own, written with the same current by the same WR, so the
* two differ only by the shared line. Every channel enters the active phase
* on one EN, and each is read t_read after EN against its twin.
*
* The stored gates float on Cmem, so gmin is kept under the junction
* leakage. Gear integration is used because the trapezoidal rule rings on
* the 10 uA current by up to 0.2 % at a step of 2 us. The charge tolerance
* is raised to about the charge on Cmem, so that the small switch and logic
* nodes of eight drivers no longer set the time step. This halves the run,
* and against the default of 1e-14 the channel errors at tt move by under
* 0.001 % and the currents by under 0.05 %.

.option gmin=1e-15 reltol=1e-5 method=gear chgtol=1e-12

.param vdd    = 3.3
.param vin    = 0.3
.param ibias  = 100n

.param edge            = 2n
.param t_first         = 1u
.param t_write         = 20u
.param t_turn          = 100n
.param t_gap           = 200n
.param t_read          = 5u
.param error_limit_pct = 1
.param period          = {edge + t_write + edge + t_turn}
.param t_wr1           = {t_first}
.param t_wr2           = {t_wr1 + period}
.param t_wr3           = {t_wr2 + period}
.param t_wr4           = {t_wr3 + period}
.param t_enable        = {t_wr4 + edge + t_write + edge + t_gap}
.param t_stop          = {t_enable + t_read + 1u}

.param iin_ch1 = 250u
.param iin_ch2 = 10u
.param iin_ch3 = 130u
.param iin_ch4 = 60u

* ----------------------------------------------------------------------------
* Supplies, references and phases
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vref     vin  0  {vin}
vwr1     wr1  0  pwl(0 0 {t_wr1} 0 {t_wr1 + edge} {vdd} {t_wr1 + edge + t_write} {vdd} {t_wr1 + 2 * edge + t_write} 0)
vwr2     wr2  0  pwl(0 0 {t_wr2} 0 {t_wr2 + edge} {vdd} {t_wr2 + edge + t_write} {vdd} {t_wr2 + 2 * edge + t_write} 0)
vwr3     wr3  0  pwl(0 0 {t_wr3} 0 {t_wr3 + edge} {vdd} {t_wr3 + edge + t_write} {vdd} {t_wr3 + 2 * edge + t_write} 0)
vwr4     wr4  0  pwl(0 0 {t_wr4} 0 {t_wr4 + edge} {vdd} {t_wr4 + edge + t_write} {vdd} {t_wr4 + 2 * edge + t_write} 0)
ven      en   0  pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd})

* ----------------------------------------------------------------------------
* Shared line
* ----------------------------------------------------------------------------

idac_shared  0  line  pwl(0 0
+ {t_wr1} 0 {t_wr1 + edge} {iin_ch1} {t_wr1 + edge + t_write} {iin_ch1} {t_wr1 + 2 * edge + t_write} 0
+ {t_wr2} 0 {t_wr2 + edge} {iin_ch2} {t_wr2 + edge + t_write} {iin_ch2} {t_wr2 + 2 * edge + t_write} 0
+ {t_wr3} 0 {t_wr3 + edge} {iin_ch3} {t_wr3 + edge + t_write} {iin_ch3} {t_wr3 + 2 * edge + t_write} 0
+ {t_wr4} 0 {t_wr4 + edge} {iin_ch4} {t_wr4 + edge + t_write} {iin_ch4} {t_wr4 + 2 * edge + t_write} 0)
cline_shared  line  0  0.5p

ibias_shared_ch1  vdd              ibias_shared_ch1  {ibias}
vload_shared_ch1  vdd              load_shared_ch1   0
rload_shared_ch1  load_shared_ch1  out_shared_ch1    10k
xshared_ch1       vdd 0 line vin ibias_shared_ch1 wr1 en out_shared_ch1  driver

ibias_shared_ch2  vdd              ibias_shared_ch2  {ibias}
vload_shared_ch2  vdd              load_shared_ch2   0
rload_shared_ch2  load_shared_ch2  out_shared_ch2    10k
xshared_ch2       vdd 0 line vin ibias_shared_ch2 wr2 en out_shared_ch2  driver

ibias_shared_ch3  vdd              ibias_shared_ch3  {ibias}
vload_shared_ch3  vdd              load_shared_ch3   0
rload_shared_ch3  load_shared_ch3  out_shared_ch3    10k
xshared_ch3       vdd 0 line vin ibias_shared_ch3 wr3 en out_shared_ch3  driver

ibias_shared_ch4  vdd              ibias_shared_ch4  {ibias}
vload_shared_ch4  vdd              load_shared_ch4   0
rload_shared_ch4  load_shared_ch4  out_shared_ch4    10k
xshared_ch4       vdd 0 line vin ibias_shared_ch4 wr4 en out_shared_ch4  driver

* ----------------------------------------------------------------------------
* Twins, each on a line of its own
* ----------------------------------------------------------------------------

idac_alone_ch1   0                line_ch1          pwl(0 0 {t_wr1} 0 {t_wr1 + edge} {iin_ch1} {t_wr1 + edge + t_write} {iin_ch1} {t_wr1 + 2 * edge + t_write} 0)
cline_alone_ch1  line_ch1         0                 0.5p
ibias_alone_ch1  vdd              ibias_alone_ch1   {ibias}
vload_alone_ch1  vdd              load_alone_ch1    0
rload_alone_ch1  load_alone_ch1   out_alone_ch1     10k
xalone_ch1       vdd 0 line_ch1 vin ibias_alone_ch1 wr1 en out_alone_ch1  driver

idac_alone_ch2   0                line_ch2          pwl(0 0 {t_wr2} 0 {t_wr2 + edge} {iin_ch2} {t_wr2 + edge + t_write} {iin_ch2} {t_wr2 + 2 * edge + t_write} 0)
cline_alone_ch2  line_ch2         0                 0.5p
ibias_alone_ch2  vdd              ibias_alone_ch2   {ibias}
vload_alone_ch2  vdd              load_alone_ch2    0
rload_alone_ch2  load_alone_ch2   out_alone_ch2     10k
xalone_ch2       vdd 0 line_ch2 vin ibias_alone_ch2 wr2 en out_alone_ch2  driver

idac_alone_ch3   0                line_ch3          pwl(0 0 {t_wr3} 0 {t_wr3 + edge} {iin_ch3} {t_wr3 + edge + t_write} {iin_ch3} {t_wr3 + 2 * edge + t_write} 0)
cline_alone_ch3  line_ch3         0                 0.5p
ibias_alone_ch3  vdd              ibias_alone_ch3   {ibias}
vload_alone_ch3  vdd              load_alone_ch3    0
rload_alone_ch3  load_alone_ch3   out_alone_ch3     10k
xalone_ch3       vdd 0 line_ch3 vin ibias_alone_ch3 wr3 en out_alone_ch3  driver

idac_alone_ch4   0                line_ch4          pwl(0 0 {t_wr4} 0 {t_wr4 + edge} {iin_ch4} {t_wr4 + edge + t_write} {iin_ch4} {t_wr4 + 2 * edge + t_write} 0)
cline_alone_ch4  line_ch4         0                 0.5p
ibias_alone_ch4  vdd              ibias_alone_ch4   {ibias}
vload_alone_ch4  vdd              load_alone_ch4    0
rload_alone_ch4  load_alone_ch4   out_alone_ch4     10k
xalone_ch4       vdd 0 line_ch4 vin ibias_alone_ch4 wr4 en out_alone_ch4  driver

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Before the first write the stored nets float, so they start from 0 V
* rather than from whatever the operating point search leaves on them.
.ic v(xshared_ch1.gate)=0 v(xshared_ch1.mem)=0 v(xshared_ch1.cact)=0
.ic v(xshared_ch2.gate)=0 v(xshared_ch2.mem)=0 v(xshared_ch2.cact)=0
.ic v(xshared_ch3.gate)=0 v(xshared_ch3.mem)=0 v(xshared_ch3.cact)=0
.ic v(xshared_ch4.gate)=0 v(xshared_ch4.mem)=0 v(xshared_ch4.cact)=0
.ic v(xalone_ch1.gate)=0  v(xalone_ch1.mem)=0  v(xalone_ch1.cact)=0
.ic v(xalone_ch2.gate)=0  v(xalone_ch2.mem)=0  v(xalone_ch2.cact)=0
.ic v(xalone_ch3.gate)=0  v(xalone_ch3.mem)=0  v(xalone_ch3.cact)=0
.ic v(xalone_ch4.gate)=0  v(xalone_ch4.mem)=0  v(xalone_ch4.cact)=0

.tran 10n {t_stop} 0 1u

.csparam t_read_at       = {t_enable + t_read}
.csparam error_limit_pct = {error_limit_pct}

.control
set num_threads = 1
run
foreach channel 1 2 3 4
  meas tran shared find i(vload_shared_ch{$channel}) at=$&t_read_at
  meas tran alone find i(vload_alone_ch{$channel}) at=$&t_read_at
  let shared_ua = shared * 1e6
  let alone_ua = alone * 1e6
  let error_ch{$channel} = (shared / alone - 1) * 100
  let error = error_ch{$channel}
  echo "pattern_ch{$channel}_ua = $&shared_ua"
  echo "alone_ch{$channel}_ua = $&alone_ua"
  echo "pattern_ch{$channel}_pct = $&error"
  * Drop the results, so that a failed measure cannot repeat the last one.
  unlet shared alone shared_ua alone_ua error
end

* The count is taken from every channel at once, so that it is not printed
* when one of them was not read.
let errors = (abs(error_ch1) gt error_limit_pct) + (abs(error_ch2) gt error_limit_pct)
+ + (abs(error_ch3) gt error_limit_pct) + (abs(error_ch4) gt error_limit_pct)
echo "errors = $&errors"
.endc

.end
