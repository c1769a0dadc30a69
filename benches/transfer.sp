driver transfer line
* ----------------------------------------------------------------------------
* transfer.sp    stored current against written current
* ----------------------------------------------------------------------------

* Testbench elements: ideal supply, reference and bias sources, the DAC as
* pulsed current sources, the IIN line capacitor and the load resistor.
*
* The DAC current is gated by WR and stops dac_skew_ns after WR starts to
* fall, so a negative skew stops it early. WR falls in wr_fall_ns. The
* written and read currents are taken from the waveform by transfer_fit.py.

.param vdd         = 3.3
.param vin         = 0.3
.param ibias       = 100n
.param dac_skew_ns = 0
.param wr_fall_ns  = 2
.param skew_ns     = {dac_skew_ns}
.param fall_ns     = {wr_fall_ns}

.param edge      = 2n
.param dac_edge  = 1n
.param t_first   = 1u
.param t_write   = 20u
.param t_gap     = 200n
.param t_active  = 5.5u
.param period    = 26u
.param t_stop    = {t_first + 7 * period}
.param t_enable  = {t_first + edge + t_write + fall_ns * 1n + t_gap}
.param pw_dac    = {t_write + skew_ns * 1n}

.param iin1 = 10u
.param iin2 = 50u
.param iin3 = 90u
.param iin4 = 130u
.param iin5 = 170u
.param iin6 = 210u
.param iin7 = 250u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vsupply  vdd      0      {vdd}
vdriver  vdd      vdd_x  0
vref     vin      0      {vin}
ibias    vdd_x    ibias  {ibias}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

vwr  wr  0  pulse(0 {vdd} {t_first}  {edge} {fall_ns * 1n} {t_write}  {period})
ven  en  0  pulse(0 {vdd} {t_enable} {edge} {edge}         {t_active} {period})

* ----------------------------------------------------------------------------
* DAC and IIN line
* ----------------------------------------------------------------------------

idac1  0    dac  pulse(0 {iin1} {t_first + 0 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac2  0    dac  pulse(0 {iin2} {t_first + 1 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac3  0    dac  pulse(0 {iin3} {t_first + 2 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac4  0    dac  pulse(0 {iin4} {t_first + 3 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac5  0    dac  pulse(0 {iin5} {t_first + 4 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac6  0    dac  pulse(0 {iin6} {t_first + 5 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
idac7  0    dac  pulse(0 {iin7} {t_first + 6 * period} {edge} {dac_edge} {pw_dac} {10 * t_stop})
vdac   dac  iin  0
cline  iin  0    0.5p

* ----------------------------------------------------------------------------
* Load and driver
* ----------------------------------------------------------------------------

vload  vdd   load  0
rload  load  out   10k

xdut  vdd_x 0 iin vin ibias wr en out  driver

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 20n {t_stop}

.control
set num_threads = 1
run
set wr_singlescale
set wr_vecnames
wrdata transfer.wave i(vdac) i(vload) v(wr) v(en)
.endc

.end
