cascoded mirror copy accuracy
* ----------------------------------------------------------------------------
* mirror.sp    copy error of the cascoded mirrors
* ----------------------------------------------------------------------------

* Each mirror is placed twice. Copy a runs at its rated input current and
* copy b at a tenth of it. The output is held 1.0 V from the rail (NMOS at
* 1.0 V, PMOS at vdd - 1.0 V), and the copy error is
*
*   error = |Iout - N Iin| / (N Iin) * 100
*
* with Iin and Iout read from zero-volt sources in series with IREF and IOUT.
* The larger error of the two copies is printed as error_pct, once for
* each mirror.
*
* The table gives the rated input current of each mirror.
*
*   tag  cell                                            ratio  rated Iin
*   n1   cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4           1:1    400 nA
*   p1   cascoded_mirror_p_w4_l4_cw4_cl1_r1_f4           1:1    200 nA
*   n2   cascoded_mirror_n_w2_l2_cw2_cl1_r2_f2           1:2    200 nA
*   p2   cascoded_mirror_p_w3_l3_cw3_cl1_r4_f2           1:4    100 nA
*   n3   cascoded_mirror_n_w0p42_l0p5_cw0p42_cl2_r2_f2   1:2    200 nA
*
* VCASC comes from a diode-connected kit device of the mirror's own type
* (W 0.42 um, L 8 um), fed with a copy of the input current, so it tracks
* the process, the temperature and the current. It sets the mirror drains
* 0.08 to 0.45 V from the rail over the three corners and both currents.

.param vdd = 3.3

.param iin_n1 = 400n
.param iin_p1 = 200n
.param iin_n2 = 200n
.param iin_p2 = 100n
.param iin_n3 = 200n

* ----------------------------------------------------------------------------
* Supply and output holds
* ----------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
vhold_n  hold_n  0  1.0
vhold_p  hold_p  0  {vdd - 1.0}

* ----------------------------------------------------------------------------
* NMOS copies: input current from vdd, VCASC from an NMOS diode
* ----------------------------------------------------------------------------

iin_n1a   vdd       n1a_feed  {iin_n1}
iin_n1b   vdd       n1b_feed  {iin_n1 / 10}
iin_n2a   vdd       n2a_feed  {iin_n2}
iin_n2b   vdd       n2b_feed  {iin_n2 / 10}
iin_n3a   vdd       n3a_feed  {iin_n3}
iin_n3b   vdd       n3b_feed  {iin_n3 / 10}

vi_n1a    n1a_feed  n1a_ref   0
vi_n1b    n1b_feed  n1b_ref   0
vi_n2a    n2a_feed  n2a_ref   0
vi_n2b    n2b_feed  n2b_ref   0
vi_n3a    n3a_feed  n3a_ref   0
vi_n3b    n3b_feed  n3b_ref   0

vo_n1a    hold_n    n1a_out   0
vo_n1b    hold_n    n1b_out   0
vo_n2a    hold_n    n2a_out   0
vo_n2b    hold_n    n2b_out   0
vo_n3a    hold_n    n3a_out   0
vo_n3b    hold_n    n3b_out   0

ib_n1a    vdd       n1a_vc    {iin_n1}
ib_n1b    vdd       n1b_vc    {iin_n1 / 10}
ib_n2a    vdd       n2a_vc    {iin_n2}
ib_n2b    vdd       n2b_vc    {iin_n2 / 10}
ib_n3a    vdd       n3a_vc    {iin_n3}
ib_n3b    vdd       n3b_vc    {iin_n3 / 10}

xb_n1a    n1a_vc  n1a_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
xb_n1b    n1b_vc  n1b_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
xb_n2a    n2a_vc  n2a_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
xb_n2b    n2b_vc  n2b_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
xb_n3a    n3a_vc  n3a_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
xb_n3b    n3b_vc  n3b_vc  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8

* ----------------------------------------------------------------------------
* PMOS copies: input current to ground, VCASC from a PMOS diode
* ----------------------------------------------------------------------------

iin_p1a   p1a_feed  0         {iin_p1}
iin_p1b   p1b_feed  0         {iin_p1 / 10}
iin_p2a   p2a_feed  0         {iin_p2}
iin_p2b   p2b_feed  0         {iin_p2 / 10}

vi_p1a    p1a_ref   p1a_feed  0
vi_p1b    p1b_ref   p1b_feed  0
vi_p2a    p2a_ref   p2a_feed  0
vi_p2b    p2b_ref   p2b_feed  0

vo_p1a    p1a_out   hold_p    0
vo_p1b    p1b_out   hold_p    0
vo_p2a    p2a_out   hold_p    0
vo_p2b    p2b_out   hold_p    0

ib_p1a    p1a_vc    0         {iin_p1}
ib_p1b    p1b_vc    0         {iin_p1 / 10}
ib_p2a    p2a_vc    0         {iin_p2}
ib_p2b    p2b_vc    0         {iin_p2 / 10}

xb_p1a    p1a_vc  p1a_vc  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8
xb_p1b    p1b_vc  p1b_vc  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8
xb_p2a    p2a_vc  p2a_vc  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8
xb_p2b    p2b_vc  p2b_vc  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8

* ----------------------------------------------------------------------------
* Mirrors under test (IREF IOUT VCASC rail)
* ----------------------------------------------------------------------------

xn1a  n1a_ref  n1a_out  n1a_vc  0    cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4
xn1b  n1b_ref  n1b_out  n1b_vc  0    cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4
xp1a  p1a_ref  p1a_out  p1a_vc  vdd  cascoded_mirror_p_w4_l4_cw4_cl1_r1_f4
xp1b  p1b_ref  p1b_out  p1b_vc  vdd  cascoded_mirror_p_w4_l4_cw4_cl1_r1_f4
xn2a  n2a_ref  n2a_out  n2a_vc  0    cascoded_mirror_n_w2_l2_cw2_cl1_r2_f2
xn2b  n2b_ref  n2b_out  n2b_vc  0    cascoded_mirror_n_w2_l2_cw2_cl1_r2_f2
xp2a  p2a_ref  p2a_out  p2a_vc  vdd  cascoded_mirror_p_w3_l3_cw3_cl1_r4_f2
xp2b  p2b_ref  p2b_out  p2b_vc  vdd  cascoded_mirror_p_w3_l3_cw3_cl1_r4_f2
xn3a  n3a_ref  n3a_out  n3a_vc  0    cascoded_mirror_n_w0p42_l0p5_cw0p42_cl2_r2_f2
xn3b  n3b_ref  n3b_out  n3b_vc  0    cascoded_mirror_n_w0p42_l0p5_cw0p42_cl2_r2_f2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op

* ratio N of each mirror
let ratio_n1 = 1
let ratio_p1 = 1
let ratio_n2 = 2
let ratio_p2 = 4
let ratio_n3 = 2

foreach tag n1 p1 n2 p2 n3
  let iin_a = i(vi_{$tag}a)
  let iin_b = i(vi_{$tag}b)
  let iout_a = i(vo_{$tag}a)
  let iout_b = i(vo_{$tag}b)
  let ideal_a = ratio_{$tag} * iin_a
  let ideal_b = ratio_{$tag} * iin_b
  let error_a = 100 * abs(iout_a - ideal_a) / ideal_a
  let error_b = 100 * abs(iout_b - ideal_b) / ideal_b
  * larger of the two
  let error = (error_a + error_b + abs(error_a - error_b)) / 2
  let iout_a_na = iout_a * 1e9
  let iout_b_na = iout_b * 1e9
  echo "iout_rated_na_$tag = $&iout_a_na"
  echo "iout_tenth_na_$tag = $&iout_b_na"
  echo "error_rated_pct_$tag = $&error_a"
  echo "error_tenth_pct_$tag = $&error_b"
  echo "error_pct = $&error"
  * Drop the vectors, so that a let that fails on the next mirror cannot
  * leave this mirror's value to be echoed in its place.
  unlet iin_a iin_b iout_a iout_b ideal_a ideal_b error_a error_b error iout_a_na iout_b_na
end
.endc

.end
