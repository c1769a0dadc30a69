trim read path power-up read
* ----------------------------------------------------------------------------
* read.sp    bits read wrong and hold current of the trim read path
* ----------------------------------------------------------------------------

* Testbench elements: ideal supplies and RD source, the fuses as kit poly
* resistors, each behind a 0 V ammeter, and a load capacitor on every Q.
*
* Four cells read the words 0000, 1111, 0101 and 1010, written Q3 first. A
* 1 is a blown fuse of 10 kOhm, which must read high, and a 0 an intact fuse
* of 1 kOhm, which must read low. The fuses are res_high_po units of the
* lengths that sizing/trim_sizes.toml gives for those values at tt, so they
* follow the resistor corner and the mismatch as the reference does.
*
* VDD ramps from 0 in t_ramp, RD is pulsed once, and every Q is printed
* t_wait after RD has fallen. Each cell has a supply of its own, so the
* current of each word is printed, during the read and averaged over the
* last microsecond before the Q are printed. benches/read_bits.py counts
* the wrong bits and picks the worst word from these lines.

.param vdd      = 3.3
.param t_ramp   = 10u
.param t_strobe = 12u
.param w_strobe = 1u
.param edge     = 10n
.param t_wait   = 5u
.param t_fall   = {t_strobe + edge + w_strobe}
.param t_read   = {t_fall + edge + t_wait}
.param t_stop   = {t_read + 100n}

.param l_intact = 3.14
.param l_blown  = 42.21
.param c_load   = 20f

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------

vrd  rd  0  pwl(0 0 {t_strobe} 0 {t_strobe + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)

vdd_0000  vdd_0000  0  pwl(0 0 {t_ramp} {vdd})
vdd_1111  vdd_1111  0  pwl(0 0 {t_ramp} {vdd})
vdd_0101  vdd_0101  0  pwl(0 0 {t_ramp} {vdd})
vdd_1010  vdd_1010  0  pwl(0 0 {t_ramp} {vdd})

* ----------------------------------------------------------------------------
* Fuses, Fk to VSS through an ammeter
* ----------------------------------------------------------------------------

vfuse_0000_0  f0000_0  m0000_0  0
xfuse_0000_0  m0000_0  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_0000_1  f0000_1  m0000_1  0
xfuse_0000_1  m0000_1  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_0000_2  f0000_2  m0000_2  0
xfuse_0000_2  m0000_2  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_0000_3  f0000_3  m0000_3  0
xfuse_0000_3  m0000_3  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}

vfuse_1111_0  f1111_0  m1111_0  0
xfuse_1111_0  m1111_0  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_1111_1  f1111_1  m1111_1  0
xfuse_1111_1  m1111_1  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_1111_2  f1111_2  m1111_2  0
xfuse_1111_2  m1111_2  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_1111_3  f1111_3  m1111_3  0
xfuse_1111_3  m1111_3  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}

vfuse_0101_0  f0101_0  m0101_0  0
xfuse_0101_0  m0101_0  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_0101_1  f0101_1  m0101_1  0
xfuse_0101_1  m0101_1  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_0101_2  f0101_2  m0101_2  0
xfuse_0101_2  m0101_2  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_0101_3  f0101_3  m0101_3  0
xfuse_0101_3  m0101_3  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}

vfuse_1010_0  f1010_0  m1010_0  0
xfuse_1010_0  m1010_0  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_1010_1  f1010_1  m1010_1  0
xfuse_1010_1  m1010_1  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}
vfuse_1010_2  f1010_2  m1010_2  0
xfuse_1010_2  m1010_2  0  0  sky130_fd_pr__res_high_po_1p41  l={l_intact}
vfuse_1010_3  f1010_3  m1010_3  0
xfuse_1010_3  m1010_3  0  0  sky130_fd_pr__res_high_po_1p41  l={l_blown}

* ----------------------------------------------------------------------------
* Cells (VDD VSS RD F0 F1 F2 F3 Q0 Q1 Q2 Q3) and loads
* ----------------------------------------------------------------------------

x0000  vdd_0000  0  rd  f0000_0 f0000_1 f0000_2 f0000_3  q0000_0 q0000_1 q0000_2 q0000_3  trim
x1111  vdd_1111  0  rd  f1111_0 f1111_1 f1111_2 f1111_3  q1111_0 q1111_1 q1111_2 q1111_3  trim
x0101  vdd_0101  0  rd  f0101_0 f0101_1 f0101_2 f0101_3  q0101_0 q0101_1 q0101_2 q0101_3  trim
x1010  vdd_1010  0  rd  f1010_0 f1010_1 f1010_2 f1010_3  q1010_0 q1010_1 q1010_2 q1010_3  trim

cload_0000_0  q0000_0  0  {c_load}
cload_0000_1  q0000_1  0  {c_load}
cload_0000_2  q0000_2  0  {c_load}
cload_0000_3  q0000_3  0  {c_load}
cload_1111_0  q1111_0  0  {c_load}
cload_1111_1  q1111_1  0  {c_load}
cload_1111_2  q1111_2  0  {c_load}
cload_1111_3  q1111_3  0  {c_load}
cload_0101_0  q0101_0  0  {c_load}
cload_0101_1  q0101_1  0  {c_load}
cload_0101_2  q0101_2  0  {c_load}
cload_0101_3  q0101_3  0  {c_load}
cload_1010_0  q1010_0  0  {c_load}
cload_1010_1  q1010_1  0  {c_load}
cload_1010_2  q1010_2  0  {c_load}
cload_1010_3  q1010_3  0  {c_load}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps across the regeneration can
* ring and settle the latch the wrong way. gmin is low so that it does not
* add to the hold current.
.options method=gear reltol=1e-5 gmin=1e-15
.tran 50n {t_stop}

.csparam t_fall = {t_fall}
.csparam t_read = {t_read}

.control
set num_threads = 1
run
let t_during = t_fall - 100e-9
let t_hold = t_read - 1e-6
foreach word 0000 1111 0101 1010
  foreach bit 0 1 2 3
    meas tran q find v(q{$word}_{$bit}) at=$&t_read
    echo "read_q $word $bit $&q"
    meas tran fuse find i(vfuse_{$word}_{$bit}) at=$&t_during
    echo "read_fuse $word $bit $&fuse"
    * Drop the results, so that a failed measure cannot repeat the last one.
    unlet q fuse
  end
  meas tran supply find i(vdd_{$word}) at=$&t_during
  let drawn = -supply
  echo "read_supply $word $&drawn"
  meas tran hold avg i(vdd_{$word}) from=$&t_hold to=$&t_read
  let held = -hold
  echo "read_hold $word $&held"
  unlet supply drawn hold held
end
meas tran rail find v(vdd_0000) at=$&t_read
echo "read_vdd $&rail"
.endc

.end
