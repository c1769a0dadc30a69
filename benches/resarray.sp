poly resistor array group resistance ratio
* ----------------------------------------------------------------------------
* resarray.sp    resistance ratio of the poly resistor array groups
* ----------------------------------------------------------------------------

* Each array is placed once. The same DC current is forced from vdd into
* terminal 1 of both groups, with terminal 2 and VSS at 0 V, so every unit
* carries the same current and sees the same voltage whatever its group.
* That keeps the voltage coefficient of the units out of the ratio. Each
* group's resistance is R = V(terminal 1) / I, contacts and wiring included,
* and the ratio error is taken against the drawn unit counts na and nb,
*
*   error = |(Ra / Rb) / (na / nb) - 1| * 100
*
* The current is chosen near 0.1 V a unit.
*
*   tag  cell                                          na  nb  current
*   r1   resistor_array_high_po_w1p41_l2p05_g4x2_d2    4   2   100 uA
*   r2   resistor_array_xhigh_po_w0p69_l4_g2x4_d1      2   4   10 uA
*   r3   resistor_array_generic_po_w1_l8_g3x2_d2       3   2   200 uA

.param vdd = 3.3

.param i_r1 = 100u
.param i_r2 = 10u
.param i_r3 = 200u

* ----------------------------------------------------------------------------
* Supply and group currents
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

ir1_a  vdd  r1_a  {i_r1}
ir1_b  vdd  r1_b  {i_r1}
ir2_a  vdd  r2_a  {i_r2}
ir2_b  vdd  r2_b  {i_r2}
ir3_a  vdd  r3_a  {i_r3}
ir3_b  vdd  r3_b  {i_r3}

* ----------------------------------------------------------------------------
* Arrays under test (A1 A2 B1 B2 VSS)
* ----------------------------------------------------------------------------

xr1  r1_a  0  r1_b  0  0  resistor_array_high_po_w1p41_l2p05_g4x2_d2
xr2  r2_a  0  r2_b  0  0  resistor_array_xhigh_po_w0p69_l4_g2x4_d1
xr3  r3_a  0  r3_b  0  0  resistor_array_generic_po_w1_l8_g3x2_d2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads = 1
op

* drawn unit counts and forced current
let na_r1 = 4
let nb_r1 = 2
let i_r1 = 100e-6
let na_r2 = 2
let nb_r2 = 4
let i_r2 = 10e-6
let na_r3 = 3
let nb_r3 = 2
let i_r3 = 200e-6

foreach tag r1 r2 r3
  let r_a = v({$tag}_a) / i_{$tag}
  let r_b = v({$tag}_b) / i_{$tag}
  let drawn = na_{$tag} / nb_{$tag}
  let error = 100 * abs(r_a / r_b / drawn - 1)
  echo "r_a_ohm_$tag = $&r_a"
  echo "r_b_ohm_$tag = $&r_b"
  echo "ratio_error_pct = $&error"
  * Drop the vectors, so that a let that fails on the next array cannot
  * leave this one's value to be echoed in its place.
  unlet r_a r_b drawn error
end
.endc

.end
