driver hold and drift
* ----------------------------------------------------------------------------
* hold.sp    stored current after 1 ms of hold and 1 ms of drive
* ----------------------------------------------------------------------------

* Testbench elements: ideal supply, reference and bias sources, the DAC as
* pulsed current sources, the IIN line capacitors and the load resistors.
*
* Each current is written into two drivers at once. The driver of the short
* hold enters the active phase 200 ns after WR falls and stays there for 1 ms.
* The driver of the long hold is held for 1 ms before its EN rises. The
* default gmin of 1e-12 S would put more current on the stored node than its
* junctions leak, so gmin and reltol are set here and a test holds the deck
* to them.
*
* A driver that reads under half its written current at the first read
* stops the run with an error. Its three reads could all be near zero, and
* their ratios would then show no drift at all.

.option gmin=1e-15 reltol=1e-5

.param vdd    = 3.3
.param vin    = 0.3
.param ibias  = 100n

.param edge     = 2n
.param t_first  = 1u
.param t_write  = 20u
.param t_short  = 200n
.param t_long   = 1m
.param t_read   = 5u
.param t_drive  = 1m
.param t_fall   = {t_first + edge + t_write}
.param t_en_short   = {t_fall + edge + t_short}
.param t_en_long   = {t_fall + edge + t_long}
.param t_stop   = {t_en_short + t_read + t_drive + 1u}

.param iin_low  = 10u
.param iin_high = 250u

* ----------------------------------------------------------------------------
* Supplies, references and phases
* ----------------------------------------------------------------------------

vsupply    vdd       0  {vdd}
vref       vin       0  {vin}
vwr        wr        0  pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)
ven_short  en_short  0  pwl(0 0 {t_en_short} 0 {t_en_short + edge} {vdd})
ven_long   en_long   0  pwl(0 0 {t_en_long} 0 {t_en_long + edge} {vdd})

* ----------------------------------------------------------------------------
* Drivers, a short and a long hold at each current
* ----------------------------------------------------------------------------

ibias_low_short   vdd               ibias_low_short   {ibias}
idac_low_short    0                 iin_low_short     pwl(0 0 {t_first} 0 {t_first + edge} {iin_low} {t_fall} {iin_low} {t_fall + edge} 0)
cline_low_short   iin_low_short     0                 0.5p
vload_low_short   vdd               load_low_short    0
rload_low_short   load_low_short    out_low_short     10k
xlow_short        vdd 0 iin_low_short vin ibias_low_short wr en_short out_low_short  driver

ibias_low_long    vdd               ibias_low_long    {ibias}
idac_low_long     0                 iin_low_long      pwl(0 0 {t_first} 0 {t_first + edge} {iin_low} {t_fall} {iin_low} {t_fall + edge} 0)
cline_low_long    iin_low_long      0                 0.5p
vload_low_long    vdd               load_low_long     0
rload_low_long    load_low_long     out_low_long      10k
xlow_long         vdd 0 iin_low_long vin ibias_low_long wr en_long out_low_long  driver

ibias_high_short  vdd               ibias_high_short  {ibias}
idac_high_short   0                 iin_high_short    pwl(0 0 {t_first} 0 {t_first + edge} {iin_high} {t_fall} {iin_high} {t_fall + edge} 0)
cline_high_short  iin_high_short    0                 0.5p
vload_high_short  vdd               load_high_short   0
rload_high_short  load_high_short   out_high_short    10k
xhigh_short       vdd 0 iin_high_short vin ibias_high_short wr en_short out_high_short  driver

ibias_high_long   vdd               ibias_high_long   {ibias}
idac_high_long    0                 iin_high_long     pwl(0 0 {t_first} 0 {t_first + edge} {iin_high} {t_fall} {iin_high} {t_fall + edge} 0)
cline_high_long   iin_high_long     0                 0.5p
vload_high_long   vdd               load_high_long    0
rload_high_long   load_high_long    out_high_long     10k
xhigh_long        vdd 0 iin_high_long vin ibias_high_long wr en_long out_high_long  driver

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Before the first write the stored nets float, so they start from 0 V
* rather than from whatever the operating point search leaves on them.
.ic v(xlow_short.gate)=0  v(xlow_short.mem)=0  v(xlow_short.cact)=0
.ic v(xlow_long.gate)=0   v(xlow_long.mem)=0   v(xlow_long.cact)=0
.ic v(xhigh_short.gate)=0 v(xhigh_short.mem)=0 v(xhigh_short.cact)=0
.ic v(xhigh_long.gate)=0  v(xhigh_long.mem)=0  v(xhigh_long.cact)=0

* The step is capped at 2 us, so the long flat phases take few points.
.tran 100n {t_stop} 0 2u

.csparam t_read_short  = {t_en_short + t_read}
.csparam t_drift_short = {t_en_short + t_read + t_drive}
.csparam t_read_long  = {t_en_long + t_read}
.csparam i_low  = {iin_low}
.csparam i_high = {iin_high}

.control
set num_threads = 1
run
meas tran first_low find i(vload_low_short) at=$&t_read_short
meas tran last_low find i(vload_low_short) at=$&t_drift_short
meas tran held_low find i(vload_low_long) at=$&t_read_long
if abs(first_low) < i_low / 2
  echo "hold: 10 uA reads $&first_low A 5 us after EN, too little to judge a drift"
  quit 1
end
let iout_low = first_low * 1e6
let drift_low = (last_low / first_low - 1) * 100
let hold_low = (held_low / first_low - 1) * 100
let drift_abs_low = abs(drift_low)
let hold_abs_low = abs(hold_low)
echo "iout_low_ua = $&iout_low"
echo "drift_low_pct = $&drift_low"
echo "hold_drift_low_pct = $&hold_low"
echo "drift_pct = $&drift_abs_low"
echo "hold_drift_pct = $&hold_abs_low"

meas tran first_high find i(vload_high_short) at=$&t_read_short
meas tran last_high find i(vload_high_short) at=$&t_drift_short
meas tran held_high find i(vload_high_long) at=$&t_read_long
if abs(first_high) < i_high / 2
  echo "hold: 250 uA reads $&first_high A 5 us after EN, too little to judge a drift"
  quit 1
end
let iout_high = first_high * 1e6
let drift_high = (last_high / first_high - 1) * 100
let hold_high = (held_high / first_high - 1) * 100
let drift_abs_high = abs(drift_high)
let hold_abs_high = abs(hold_high)
echo "iout_high_ua = $&iout_high"
echo "drift_high_pct = $&drift_high"
echo "hold_drift_high_pct = $&hold_high"
echo "drift_pct = $&drift_abs_high"
echo "hold_drift_pct = $&hold_abs_high"
.endc

.end
