matched pair drain capacitance balance
* ----------------------------------------------------------------------------
* pair.sp    drain capacitance balance of the matched pairs
* ----------------------------------------------------------------------------

* Each pair is placed twice. Copy a drives DA with 1 V AC and copy b drives
* DB, while the other drain is held at the same DC level by a source, so it
* is AC ground. The drain capacitance is read from the source current at
* 1 MHz as C = -imag(I) / (2 pi f), because ngspice counts a source's current
* from its positive node through the source, which is negative here.
*
* The pairs are biased in saturation.
*
*          source, body   gates          drains
*   NMOS   0              1.5 V          vdd/2
*   PMOS   vdd            vdd - 1.5 V    vdd/2

.param vdd = 3.3

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vgate_n  gn    0  1.5
vgate_p  gp    0  {vdd - 1.5}
vhold    mid   0  {vdd / 2}

* ----------------------------------------------------------------------------
* Drain drives
* ----------------------------------------------------------------------------

vn1_da   n1_da  0  dc {vdd / 2}  ac 1
vn1_db   n1_db  0  dc {vdd / 2}  ac 1
vp1_da   p1_da  0  dc {vdd / 2}  ac 1
vp1_db   p1_db  0  dc {vdd / 2}  ac 1
vn2_da   n2_da  0  dc {vdd / 2}  ac 1
vn2_db   n2_db  0  dc {vdd / 2}  ac 1
vp2_da   p2_da  0  dc {vdd / 2}  ac 1
vp2_db   p2_db  0  dc {vdd / 2}  ac 1

* ----------------------------------------------------------------------------
* Pairs under test
* ----------------------------------------------------------------------------

* NMOS, W 2 um, L 0.5 um, 4 fingers, ABBA, shared source
xn1a  n1_da  mid    gn  gn  0  0    matched_pair_n_w2_l0p5_f4_abba_d1_ss
xn1b  mid    n1_db  gn  gn  0  0    matched_pair_n_w2_l0p5_f4_abba_d1_ss

* PMOS, W 4 um, L 2 um, 4 fingers, ABBA, shared source
xp1a  p1_da  mid    gp  gp  vdd  vdd  matched_pair_p_w4_l2_f4_abba_d1_ss
xp1b  mid    p1_db  gp  gp  vdd  vdd  matched_pair_p_w4_l2_f4_abba_d1_ss

* NMOS, W 1 um, L 1 um, 4 fingers, ABAB, separate sources
xn2a  n2_da  mid    gn  gn  0  0  0  matched_pair_n_w1_l1_f4_abab_d2_ds
xn2b  mid    n2_db  gn  gn  0  0  0  matched_pair_n_w1_l1_f4_abab_d2_ds

* PMOS, W 2 um, L 0.5 um, 2 fingers, ABAB, shared source
xp2a  p2_da  mid    gp  gp  vdd  vdd  matched_pair_p_w2_l0p5_f2_abab_d1_ss
xp2b  mid    p2_db  gp  gp  vdd  vdd  matched_pair_p_w2_l0p5_f2_abab_d1_ss

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

foreach pair n1 p1 n2 p2
  let c_da = -imag(i(v{$pair}_da)) / omega * 1e15
  let c_db = -imag(i(v{$pair}_db)) / omega * 1e15
  let imbalance = 200 * abs(c_da - c_db) / (c_da + c_db)
  echo "c_da_ff_$pair = $&c_da"
  echo "c_db_ff_$pair = $&c_db"
  echo "cap_imbalance_pct = $&imbalance"
  * Drop the vectors, so that a let that fails on the next pair cannot
  * leave this pair's value to be echoed in its place.
  unlet c_da c_db imbalance
end
.endc

.end
