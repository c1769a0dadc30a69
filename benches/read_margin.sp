trim read path read margin
* ----------------------------------------------------------------------------
* read_margin.sp    fuse value at which each latch of the trim cell trips
* ----------------------------------------------------------------------------

* A copy of the read bench with one cell, whose four fuses are searched for
* the values at which the bits stop reading intact. Supplies, strobe, fuse
* unit, load and read time are those of read.sp.
*
* Every run gives the four fuses one length, so that the cell's supply less
* its fuse currents is four times the reference current of a latch. The
* first two runs read the intact and the blown length. Then one bisection
* of the fuse length finds the longest at which all four bits still read low,
* and a second the shortest at which all four read high, each by the level
* of Q against VDD / 2. Every run prints each fuse's length, Q and read
* current and the cell's supply current during the read, from which
* benches/read_margin.py forms the current ratios. A run keeps its mismatch
* sample across alterparam and reset.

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

.param l_fuse   = {l_intact}

* ----------------------------------------------------------------------------
* Supply, strobe and fuses
* ----------------------------------------------------------------------------

vrd  rd  0  pwl(0 0 {t_strobe} 0 {t_strobe + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)
vdd_margin  vdd_margin  0  pwl(0 0 {t_ramp} {vdd})

vfuse_0  f0  m0  0
xfuse_0  m0  0  0  sky130_fd_pr__res_high_po_1p41  l={l_fuse}
vfuse_1  f1  m1  0
xfuse_1  m1  0  0  sky130_fd_pr__res_high_po_1p41  l={l_fuse}
vfuse_2  f2  m2  0
xfuse_2  m2  0  0  sky130_fd_pr__res_high_po_1p41  l={l_fuse}
vfuse_3  f3  m3  0
xfuse_3  m3  0  0  sky130_fd_pr__res_high_po_1p41  l={l_fuse}

* ----------------------------------------------------------------------------
* Cell (VDD VSS RD F0 F1 F2 F3 Q0 Q1 Q2 Q3) and loads
* ----------------------------------------------------------------------------

xmargin  vdd_margin  0  rd  f0 f1 f2 f3  q0 q1 q2 q3  trim
cload_0  q0  0  {c_load}
cload_1  q1  0  {c_load}
cload_2  q2  0  {c_load}
cload_3  q3  0  {c_load}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-5 gmin=1e-15
.tran 50n {t_stop}

.csparam t_fall   = {t_fall}
.csparam t_read   = {t_read}
.csparam l_intact = {l_intact}
.csparam l_blown  = {l_blown}

.control
set num_threads = 1
let t_during = t_fall - 100e-9
set t_during = "$&t_during"
set t_read = "$&t_read"
set intact = "$&l_intact"
set blown = "$&l_blown"
set low = $intact
set high = $blown

* both ends, then the two bisections of 9 steps
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  if $run = 1
    let length = $intact
  end
  if $run = 2
    let length = $blown
  end
  if $run = 12
    set high = $blown
  end
  if $run > 2
    let length = ($low + $high) / 2
  end
  set length = "$&length"
  alterparam l_fuse = $length
  reset
  tran 50n $t_read
  meas tran rail find v(vdd_margin) at=$t_read
  let half = rail / 2
  meas tran supply find i(vdd_margin) at=$t_during
  let drawn = -supply
  echo "margin_supply $run $&drawn"
  echo "margin_vdd $run $&rail"
  let lows = 0
  let highs = 0
  meas tran q find v(q0) at=$t_read
  meas tran fuse find i(vfuse_0) at=$t_during
  echo "margin_fuse $run 0 $length $&q $&fuse"
  if q > half
    let highs = highs + 1
  else
    let lows = lows + 1
  end
  unlet q fuse
  meas tran q find v(q1) at=$t_read
  meas tran fuse find i(vfuse_1) at=$t_during
  echo "margin_fuse $run 1 $length $&q $&fuse"
  if q > half
    let highs = highs + 1
  else
    let lows = lows + 1
  end
  unlet q fuse
  meas tran q find v(q2) at=$t_read
  meas tran fuse find i(vfuse_2) at=$t_during
  echo "margin_fuse $run 2 $length $&q $&fuse"
  if q > half
    let highs = highs + 1
  else
    let lows = lows + 1
  end
  unlet q fuse
  meas tran q find v(q3) at=$t_read
  meas tran fuse find i(vfuse_3) at=$t_during
  echo "margin_fuse $run 3 $length $&q $&fuse"
  if q > half
    let highs = highs + 1
  else
    let lows = lows + 1
  end
  unlet q fuse
  * first bisection: all four low; second: all four high
  if $run > 2
    if $run < 12
      if lows = 4
        set low = $length
      else
        set high = $length
      end
    else
      if highs = 4
        set high = $length
      else
        set low = $length
      end
    end
  end
  unlet rail half supply drawn lows highs
end
.endc

.end
