Raikol model block run: the column sink's current against the column level
* The sink, biased from the bench reference, pulls current out of a voltage source at COL.
* A second sweep with PRE high adds the wake precharge's pull-down.

vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vbias bias_en 0 {vdd}
vprecharge pre 0 0
* reset sample open: the anti-eclipse clamp is off, as in the signal sample
vsample_reset shr 0 0
xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
vcolumn col 0 0
