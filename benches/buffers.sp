Raikol output buffers: settling after the ADC sampling switch closes
.include spice/raikol_bias.sp
.include spice/raikol_sink.sp
.include spice/raikol_sh.sp
.include spice/raikol_buffers.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp

* Each output drives an ADC sampling switch and 1 pF that still holds the previous sample.
* The signal sample steps 400 mV down and is held, then the switch closes with the capacitor
* at the top of the output range. The rising case follows: a 400 mV step up, with the
* capacitor at the bottom. Each ADC window is 400 ns.

* the column's reset level sits about 0.9 V below VDD at every corner (pixel_transfer)
.param column_top = {vdd - 0.9}
.param column_bottom = {vdd - 1.3}

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* controls, 2 ns edges through 1 kohm into the kit drivers
vbias_in bias_src 0 {vddd}
ven_in en_src 0 {vddd}
vshr_in shr_src 0 PWL(0 {vddd} 1000n {vddd} 1002n 0)
vshs_in shs_src 0 PWL(0 {vddd} 1600n {vddd} 1602n 0 2200n 0 2202n {vddd} 2800n {vddd} 2802n 0)
vsample_in sample_src 0 PWL(0 {vddd} 1000n {vddd} 1002n 0
+ 1700n 0 1702n {vddd} 2100n {vddd} 2102n 0 2900n 0 2902n {vddd} 3300n {vddd} 3302n 0)
vidle idle 0 0
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
rsample_in sample_src sample_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in idle idle idle idle shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* column stand-in: pixel levels through the line's 1.35 kohm of met2
vcolumn column_source 0 PWL(0 {column_top} 1100n {column_top} 1102n {column_bottom}
+ 2300n {column_bottom} 2302n {column_top})
rcolumn column_source col sky130_fd_pr__res_generic_m2 w=0.3 l=3240

xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
xsh vdd_pix 0 col shr shs vr vs raikol_sh
xbuffers vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers

* ADC sampling switches: kit transmission gates behind kit drivers
xsample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xsample_n sample_in 0 0 vddd vddd sample_n sky130_fd_sc_hd__inv_2
xswitch_reset_n outr sample adc_reset 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p outr sample_n adc_reset vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n outs sample adc_signal 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p outs sample_n adc_signal vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADC sampling capacitors, 1 pF each
xload_reset adc_reset 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal adc_signal 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(outs) v(vs) v(sample) v(adc_signal)
.options method=gear

.control
set num_threads=1
tran 0.2n 3.3u 0 0.5n
let half = 0.5 * v(sample)[0]

* falling case
meas tran t_fall_close when v(sample)=$&half rise=1
meas tran outs_low find v(outs) at=2095n
meas tran vs_low find v(vs) at=2095n
meas tran vs_closing find v(vs) at=1700n
let fall_error = abs(v(outs) - outs_low)
meas tran t_fall_settled when fall_error=1m fall=last from=1700n to=2095n
let settle_fall_ns = 1e9 * (t_fall_settled - t_fall_close)

* rising case
meas tran t_rise_close when v(sample)=$&half rise=2
meas tran outs_high find v(outs) at=3295n
meas tran vs_high find v(vs) at=3295n
let rise_error = abs(v(outs) - outs_high)
meas tran t_rise_settled when rise_error=1m fall=last from=2900n to=3295n
let settle_rise_ns = 1e9 * (t_rise_settled - t_rise_close)

* kick, level shift and held-input drift
meas tran outs_before find v(outs) at=1695n
let kick = 1000 * (v(outs) - outs_before)
meas tran kick_peak max kick from=1700n to=2095n
let shift_bottom_mv = 1000 * (vs_low - outs_low)
let shift_top_mv = 1000 * (vs_high - outs_high)
let input_drift_mv = 1000 * (vs_low - vs_closing)
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "shift_bottom_mv = $&shift_bottom_mv"
echo "shift_top_mv = $&shift_top_mv"
echo "kick_mv = $&kick_peak"
echo "input_drift_mv = $&input_drift_mv"
.endc
.end
