Raikol model block run: the column sink's current against the column level
* The sink, biased from the bench reference, pulls current out of a voltage source at COL.
* A second sweep with PRE high adds the wake precharge's pull-down.

vsupply vdd 0 {vdd}
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vbias bias_en 0 {vdd}
vprecharge pre 0 0
xsink vdd 0 iref bias_en pre col nb nc raikol_sink
vcolumn col 0 0
