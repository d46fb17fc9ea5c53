Raikol group bias: the spread of the eight column currents
.include spice/raikol_bias.sp
.include spice/raikol_sink.sp
.include benches/common/reference.sp

* One raikol_bias and eight column sinks, awake, each column held at 0.9 V (mid-swing) through
* its line's metal resistance. Over a fixed-seed mismatch set each run gives column 4's
* current against the mean of the other seven: (I4 - mean) / mean has a variance of 8/7 of one
* column's, so scaled by sqrt(7/8) its sigma over the set is a column's sigma against the
* group (design review R26). The shared reference's own error moves all eight alike and is not
* in it.

* supplies
vsupply vdd 0 {vdd}
vpixel vdd_pix vdd 0

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref_source raikol_bench_reference
viref iref_source iref 0

* static controls through 1 kohm: awake, precharge off, reset sample open (clamp off)
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
rprecharge control_low pre 1k
rsample_reset control_low shr 1k

* the bias's own supplies, measured apart
vbias_vdd vdd bias_vdd 0
vbias_pix vdd_pix bias_pix 0
xbias bias_vdd bias_pix 0 iref bias_en nb nc floor raikol_bias

* column lines: 1,080 rows of met2, 1.35 kohm, each from its own 0.9 V source
vcolumn1 column1 0 0.9
vcolumn2 column2 0 0.9
vcolumn3 column3 0 0.9
vcolumn4 column4 0 0.9
vcolumn5 column5 0 0.9
vcolumn6 column6 0 0.9
vcolumn7 column7 0 0.9
vcolumn8 column8 0 0.9
rcolumn1 column1 col1 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn2 column2 col2 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn3 column3 col3 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn4 column4 col4 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn5 column5 col5 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn6 column6 col6 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn7 column7 col7 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn8 column8 col8 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
xsink1 vdd 0 pre shr col1 nb nc floor raikol_sink
xsink2 vdd 0 pre shr col2 nb nc floor raikol_sink
xsink3 vdd 0 pre shr col3 nb nc floor raikol_sink
xsink4 vdd 0 pre shr col4 nb nc floor raikol_sink
xsink5 vdd 0 pre shr col5 nb nc floor raikol_sink
xsink6 vdd 0 pre shr col6 nb nc floor raikol_sink
xsink7 vdd 0 pre shr col7 nb nc floor raikol_sink
xsink8 vdd 0 pre shr col8 nb nc floor raikol_sink

.control
set num_threads=1
op
let current = vector(8)
let current[0] = i(vcolumn1)
let current[1] = i(vcolumn2)
let current[2] = i(vcolumn3)
let current[3] = i(vcolumn4)
let current[4] = i(vcolumn5)
let current[5] = i(vcolumn6)
let current[6] = i(vcolumn7)
let current[7] = i(vcolumn8)
let others = (8 * mean(current) - current[3]) / 7
let column4_pct = 100 * sqrt(7 / 8) * (current[3] - others) / others
let group_mean = mean(current)
let spread_pct = 100 * sqrt(8 * mean((current - group_mean) ^ 2) / 7) / abs(group_mean)
let column_ua = -1e6 * group_mean
* the bias's draw, the group's 5 uA IREF included
let bias_ua = 1e6 * (i(vbias_vdd) + i(vbias_pix) + i(viref))
echo "column4_pct = $&column4_pct"
echo "spread_pct = $&spread_pct"
echo "column_ua = $&column_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
