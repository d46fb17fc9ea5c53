Raikol model block run: the output follower's law, its sink and its load
* The hold node VS is a voltage source; OUTS is swept by another. With VS at 0 V the native
* is off and the sweep reads the buffer sink alone. A unit AC current into OUTR, free on its
* 1 pF ADC load, gives the output capacitance. A second run leaves both outputs free and
* sweeps VS for the DC transfer at the sink's current. The model bench adds the sources.

vsupply vdd 0 {vdd}
* pixel supply (the buffers' cascode gates, the clamp's floor), tied to VDD here
vpixel vdd_pix vdd 0
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vbias bias_en 0 {vdd}
venable en 0 {vdd}
vprecharge pre 0 0
* reset sample open: the anti-eclipse clamp is off
vsample_reset shr 0 0
xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
vcolumn col 0 0.8
xbuf vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
vhold_reset vr 0 0.8
vhold_signal vs 0 0
