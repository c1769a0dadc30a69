driver quiescent current
* ----------------------------------------------------------------------------
* quiescent.sp    supply current in setup, active and hold
* ----------------------------------------------------------------------------

* Testbench elements: ideal supply, reference and bias sources, the DAC as
* pulsed current sources, the IIN line capacitor and the load resistor.
*
* The bias source hangs from the driver's own supply branch, so i(vdriver)
* is the VDD pin and IBIAS together, while the DAC and the load draw from
* elsewhere. Each phase is averaged from t_skip after its edge to its end,
* once after a write of 10 uA and once after 250 uA.

.param vdd    = 3.3
.param vin    = 0.3
.param ibias  = 100n

.param edge     = 2n
.param t_first  = 1u
.param t_write  = 20u
.param t_gap    = 200n
.param t_active = 20u
.param t_hold   = 20u
.param t_skip   = 2u
.param period   = {t_write + t_gap + t_active + t_hold}
.param t_stop   = {t_first + 2 * period}
.param t_enable = {t_first + edge + t_write + edge + t_gap}

.param iin_low  = 10u
.param iin_high = 250u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vsupply  vdd      0      {vdd}
vdriver  vdd      vdd_x  0
vref     vin      0      {vin}
ibias    vdd_x    ibias  {ibias}

* ----------------------------------------------------------------------------
* Phases, DAC and IIN line
* ----------------------------------------------------------------------------

vwr  wr  0  pulse(0 {vdd} {t_first}  {edge} {edge} {t_write}  {period})
ven  en  0  pulse(0 {vdd} {t_enable} {edge} {edge} {t_active} {period})

idac_low   0    iin  pulse(0 {iin_low}  {t_first}          {edge} {edge} {t_write} {10 * t_stop})
idac_high  0    iin  pulse(0 {iin_high} {t_first + period} {edge} {edge} {t_write} {10 * t_stop})
cline      iin  0    0.5p

* ----------------------------------------------------------------------------
* Load and driver
* ----------------------------------------------------------------------------

rload  vdd  out  10k
xdut   vdd_x 0 iin vin ibias wr en out  driver

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 20n {t_stop}

.csparam t_first  = {t_first}
.csparam t_enable = {t_enable}
.csparam t_write  = {t_write}
.csparam t_active = {t_active}
.csparam t_skip   = {t_skip}
.csparam period   = {period}

.control
set num_threads = 1
run
let offset = 0
foreach current low high
  let setup_from  = offset + t_first + t_skip
  let setup_to    = offset + t_first + t_write
  let active_from = offset + t_enable + t_skip
  let active_to   = offset + t_enable + t_active
  let hold_from   = active_to + t_skip
  let hold_to     = offset + period
  foreach phase setup active hold
    let from = {$phase}_from
    let to = {$phase}_to
    meas tran average avg i(vdriver) from=$&from to=$&to
    let average_ua = average * 1e6
    echo "iq_{$phase}_{$current}_ua = $&average_ua"
    echo "iq_ua = $&average_ua"
    * Drop the result, so that a failed measure cannot repeat the last one.
    unlet average average_ua from to
  end
  let offset = offset + period
end
.endc

.end
