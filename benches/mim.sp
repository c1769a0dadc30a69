MIM array group capacitance ratio
* ----------------------------------------------------------------------------
* mim.sp    capacitance ratio of the MIM array groups
* ----------------------------------------------------------------------------

* Every comparison of two groups places four copies of its array. Copy ta
* drives the top plate of the first group with 1 V AC at 1 MHz, copy tb the
* top plate of the second, and copies ba and bb their bottom plates. Every
* other port, DUMMY included, is held at vdd/2, which is AC ground, so each
* reading holds the group's units, its wiring and its coupling to
* everything else. The driven port sits at the same DC level. The
* capacitance is C = -imag(I) / (2 pi f), because ngspice counts a source's
* current from its positive node through the source.
*
* The ratio error is taken against the drawn unit counts na and nb,
*
*   error = |(Ca / Cb) / (na / nb) - 1| * 100
*
* once from the top plates and once from the bottom plates, and the larger
* of the two is printed as ratio_error_pct.
*
*   tag   cell                              groups    na   nb
*   m1    mim_array_w11_l11_g8x2_r2_c5      A, B      8    2
*   m2    mim_array_w8_l8_g16x2_r2_c9       A, B      16   2
*   m3b   mim_array_w5_l5_g4x4x4_r2_c6      A, B      4    4
*   m3c   mim_array_w5_l5_g4x4x4_r2_c6      A, C      4    4
*   m4    mim_array_w11_l11_g16x48_r8_c8    A, B      16   48

.param vdd = 3.3

* ----------------------------------------------------------------------------
* Hold and drives
* ----------------------------------------------------------------------------

vhold     mid      0  {vdd / 2}

vm1_ta    m1_ta    0  dc {vdd / 2}  ac 1
vm1_tb    m1_tb    0  dc {vdd / 2}  ac 1
vm1_ba    m1_ba    0  dc {vdd / 2}  ac 1
vm1_bb    m1_bb    0  dc {vdd / 2}  ac 1
vm2_ta    m2_ta    0  dc {vdd / 2}  ac 1
vm2_tb    m2_tb    0  dc {vdd / 2}  ac 1
vm2_ba    m2_ba    0  dc {vdd / 2}  ac 1
vm2_bb    m2_bb    0  dc {vdd / 2}  ac 1
vm3b_ta   m3b_ta   0  dc {vdd / 2}  ac 1
vm3b_tb   m3b_tb   0  dc {vdd / 2}  ac 1
vm3b_ba   m3b_ba   0  dc {vdd / 2}  ac 1
vm3b_bb   m3b_bb   0  dc {vdd / 2}  ac 1
vm3c_ta   m3c_ta   0  dc {vdd / 2}  ac 1
vm3c_tb   m3c_tb   0  dc {vdd / 2}  ac 1
vm3c_ba   m3c_ba   0  dc {vdd / 2}  ac 1
vm3c_bb   m3c_bb   0  dc {vdd / 2}  ac 1
vm4_ta    m4_ta    0  dc {vdd / 2}  ac 1
vm4_tb    m4_tb    0  dc {vdd / 2}  ac 1
vm4_ba    m4_ba    0  dc {vdd / 2}  ac 1
vm4_bb    m4_bb    0  dc {vdd / 2}  ac 1

* ----------------------------------------------------------------------------
* Arrays under test (TA BA TB BB [TC BC] DUMMY)
* ----------------------------------------------------------------------------

xm1ta   m1_ta   mid     mid     mid     mid     mim_array_w11_l11_g8x2_r2_c5
xm1tb   mid     mid     m1_tb   mid     mid     mim_array_w11_l11_g8x2_r2_c5
xm1ba   mid     m1_ba   mid     mid     mid     mim_array_w11_l11_g8x2_r2_c5
xm1bb   mid     mid     mid     m1_bb   mid     mim_array_w11_l11_g8x2_r2_c5

xm2ta   m2_ta   mid     mid     mid     mid     mim_array_w8_l8_g16x2_r2_c9
xm2tb   mid     mid     m2_tb   mid     mid     mim_array_w8_l8_g16x2_r2_c9
xm2ba   mid     m2_ba   mid     mid     mid     mim_array_w8_l8_g16x2_r2_c9
xm2bb   mid     mid     mid     m2_bb   mid     mim_array_w8_l8_g16x2_r2_c9

xm3bta  m3b_ta  mid     mid     mid     mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3btb  mid     mid     m3b_tb  mid     mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3bba  mid     m3b_ba  mid     mid     mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3bbb  mid     mid     mid     m3b_bb  mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6

xm3cta  m3c_ta  mid     mid     mid     mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3ctb  mid     mid     mid     mid     m3c_tb  mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3cba  mid     m3c_ba  mid     mid     mid     mid     mid     mim_array_w5_l5_g4x4x4_r2_c6
xm3cbb  mid     mid     mid     mid     mid     m3c_bb  mid     mim_array_w5_l5_g4x4x4_r2_c6

xm4ta   m4_ta   mid     mid     mid     mid     mim_array_w11_l11_g16x48_r8_c8
xm4tb   mid     mid     m4_tb   mid     mid     mim_array_w11_l11_g16x48_r8_c8
xm4ba   mid     m4_ba   mid     mid     mid     mim_array_w11_l11_g16x48_r8_c8
xm4bb   mid     mid     mid     m4_bb   mid     mim_array_w11_l11_g16x48_r8_c8

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* drawn unit counts of the two groups
let na_m1 = 8
let nb_m1 = 2
let na_m2 = 16
let nb_m2 = 2
let na_m3b = 4
let nb_m3b = 4
let na_m3c = 4
let nb_m3c = 4
let na_m4 = 16
let nb_m4 = 48

foreach tag m1 m2 m3b m3c m4
  let c_ta = -imag(i(v{$tag}_ta)) / omega * 1e15
  let c_tb = -imag(i(v{$tag}_tb)) / omega * 1e15
  let c_ba = -imag(i(v{$tag}_ba)) / omega * 1e15
  let c_bb = -imag(i(v{$tag}_bb)) / omega * 1e15
  let drawn = na_{$tag} / nb_{$tag}
  let error_top = 100 * abs(c_ta / c_tb / drawn - 1)
  let error_bottom = 100 * abs(c_ba / c_bb / drawn - 1)
  * larger of the two
  let error = (error_top + error_bottom + abs(error_top - error_bottom)) / 2
  echo "c_top_a_ff_$tag = $&c_ta"
  echo "c_top_b_ff_$tag = $&c_tb"
  echo "c_bottom_a_ff_$tag = $&c_ba"
  echo "c_bottom_b_ff_$tag = $&c_bb"
  echo "ratio_error_top_pct_$tag = $&error_top"
  echo "ratio_error_bottom_pct_$tag = $&error_bottom"
  echo "ratio_error_pct = $&error"
  * Drop the vectors, so that a let that fails on the next comparison
  * cannot leave this one's value to be echoed in its place.
  unlet c_ta c_tb c_ba c_bb drawn error_top error_bottom error
end
.endc

.end
