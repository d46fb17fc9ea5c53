Raikol current sink: output compliance
.include spice/raikol_bias.sp
.include spice/raikol_sink.sp
.include spice/raikol_sh.sp
.include spice/raikol_buffers.sp
.include benches/common/reference.sp

* The column current against the column voltage, swept through the column's own metal
* resistance. The signal sample tracks on COL and the buffers run from NB, as in the channel;
* the reset sample is open, so the anti-eclipse clamp is off, as it is whenever the column
* carries a signal.

* supplies
vsupply vdd 0 {vdd}
* pixel supply (the buffers' cascode gates, the clamp's floor), tied to VDD here
vpixel vdd_pix vdd 0

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* static controls through 1 kohm
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
rprecharge control_low pre 1k
rsample_reset control_low shr 1k
rsample_signal control_high shs 1k
renable control_high en 1k

* column line stand-in: 1,080 rows of met2, 1.35 kohm
vcolumn column_source 0 dc 0.9
rcolumn column_source col sky130_fd_pr__res_generic_m2 w=0.3 l=3240

xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
xsh vdd_pix 0 col shr shs vr vs raikol_sh
xbuffers vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers

* ADC sampling loads
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(col) v(nb) v(nc) i(vcolumn)
.dc vcolumn 0 1.1 2m

.control
set num_threads=1
run
let column_current = -i(vcolumn)
meas dc current_top find column_current when v(col)=0.9
let floor = 0.98 * current_top
meas dc knee find v(col) when column_current=$&floor cross=last
meas dc cascode_bias find v(nc) when v(col)=0.9
meas dc mirror_bias find v(nb) when v(col)=0.9
let compliance_v = knee
let column_ua = 1e6 * current_top
let nc_v = cascode_bias
let nb_v = mirror_bias
echo "compliance_v = $&compliance_v"
echo "column_ua = $&column_ua"
echo "nc_v = $&nc_v"
echo "nb_v = $&nb_v"
.endc
.end
