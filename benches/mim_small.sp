MIM array of 2 um units, group capacitance ratio
* ----------------------------------------------------------------------------
* mim_small.sp    capacitance ratio of the array of 2 um units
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
*   s3b   mim_array_w2_l2_g4x4x4_r2_c6      A, B      4    4
*   s3c   mim_array_w2_l2_g4x4x4_r2_c6      A, C      4    4

.param vdd = 3.3

* ----------------------------------------------------------------------------
* Hold and drives
* ----------------------------------------------------------------------------

vhold     mid      0  {vdd / 2}

vs3b_ta   s3b_ta   0  dc {vdd / 2}  ac 1
vs3b_tb   s3b_tb   0  dc {vdd / 2}  ac 1
vs3b_ba   s3b_ba   0  dc {vdd / 2}  ac 1
vs3b_bb   s3b_bb   0  dc {vdd / 2}  ac 1
vs3c_ta   s3c_ta   0  dc {vdd / 2}  ac 1
vs3c_tb   s3c_tb   0  dc {vdd / 2}  ac 1
vs3c_ba   s3c_ba   0  dc {vdd / 2}  ac 1
vs3c_bb   s3c_bb   0  dc {vdd / 2}  ac 1

* ----------------------------------------------------------------------------
* Arrays under test (TA BA TB BB [TC BC] DUMMY)
* ----------------------------------------------------------------------------

xs3bta  s3b_ta  mid     mid     mid     mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3btb  mid     mid     s3b_tb  mid     mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3bba  mid     s3b_ba  mid     mid     mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3bbb  mid     mid     mid     s3b_bb  mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6

xs3cta  s3c_ta  mid     mid     mid     mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3ctb  mid     mid     mid     mid     s3c_tb  mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3cba  mid     s3c_ba  mid     mid     mid     mid     mid     mim_array_w2_l2_g4x4x4_r2_c6
xs3cbb  mid     mid     mid     mid     mid     s3c_bb  mid     mim_array_w2_l2_g4x4x4_r2_c6

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* drawn unit counts of the two groups
let na_s3b = 4
let nb_s3b = 4
let na_s3c = 4
let nb_s3c = 4

foreach tag s3b s3c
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
