Raikol bias: wake-up of a group's NB and NC
.include spice/raikol_bias.sp
.include spice/raikol_sink.sp
.include spice/raikol_buffers.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp

* The group's bias wakes with its whole load: eight column stacks and eight pairs of buffer
* sinks, 80 mirror units' gates on NB. BIAS_EN and EN rise together at wake, as the sequencer
* raises them, and the first row's reset starts 12 cycles (600 ns) later. wake_ns is the time
* from BIAS_EN's 50 % point at the bias until NB and NC stay within 0.5 % of their final values.

* the column's reset level sits about 0.9 V below VDD at every corner (pixel_transfer)
.param column_top = {vdd - 0.9}

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference, on before wake
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* wake at 100 ns, 2 ns edges through 1 kohm into the kit drivers
vbias_in bias_src 0 PWL(0 0 100n 0 102n {vddd})
ven_in en_src 0 PWL(0 0 100n 0 102n {vddd})
vidle idle 0 0
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in idle idle idle idle idle idle en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* columns and hold nodes at the reset level: each column through its line's 1.35 kohm of met2,
* each hold node through 1 kohm
vcolumn column_source 0 {column_top}
rcolumn1 column_source col1 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn2 column_source col2 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn3 column_source col3 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn4 column_source col4 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn5 column_source col5 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn6 column_source col6 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn7 column_source col7 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rcolumn8 column_source col8 sky130_fd_pr__res_generic_m2 w=0.3 l=3240
rhold1 column_source hold1 1k
rhold2 column_source hold2 1k
rhold3 column_source hold3 1k
rhold4 column_source hold4 1k
rhold5 column_source hold5 1k
rhold6 column_source hold6 1k
rhold7 column_source hold7 1k
rhold8 column_source hold8 1k

xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink1 vdd 0 pre shr col1 nb nc floor raikol_sink
xsink2 vdd 0 pre shr col2 nb nc floor raikol_sink
xsink3 vdd 0 pre shr col3 nb nc floor raikol_sink
xsink4 vdd 0 pre shr col4 nb nc floor raikol_sink
xsink5 vdd 0 pre shr col5 nb nc floor raikol_sink
xsink6 vdd 0 pre shr col6 nb nc floor raikol_sink
xsink7 vdd 0 pre shr col7 nb nc floor raikol_sink
xsink8 vdd 0 pre shr col8 nb nc floor raikol_sink
xbuffers1 vdd vdd_pix 0 hold1 hold1 outr1 outs1 nb en raikol_buffers
xbuffers2 vdd vdd_pix 0 hold2 hold2 outr2 outs2 nb en raikol_buffers
xbuffers3 vdd vdd_pix 0 hold3 hold3 outr3 outs3 nb en raikol_buffers
xbuffers4 vdd vdd_pix 0 hold4 hold4 outr4 outs4 nb en raikol_buffers
xbuffers5 vdd vdd_pix 0 hold5 hold5 outr5 outs5 nb en raikol_buffers
xbuffers6 vdd vdd_pix 0 hold6 hold6 outr6 outs6 nb en raikol_buffers
xbuffers7 vdd vdd_pix 0 hold7 hold7 outr7 outs7 nb en raikol_buffers
xbuffers8 vdd vdd_pix 0 hold8 hold8 outr8 outs8 nb en raikol_buffers

* ADC sampling loads, 1 pF each
xload_reset1 outr1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset2 outr2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset3 outr3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset4 outr4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset5 outr5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset6 outr6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset7 outr7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset8 outr8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal1 outs1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal2 outs2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal3 outs3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal4 outs4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal5 outs5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal6 outs6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal7 outs7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal8 outs8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(vdd) v(bias_en) v(nb) v(nc) v(floor) i(vcolumn)
.options method=gear

.control
set num_threads=1
tran 0.5n 3u 0 1n
meas tran supply find v(vdd) at=50n
let half = supply / 2
meas tran enable_ns when v(bias_en)=$&half rise=1
meas tran nb_final avg v(nb) from=2.8u to=3u
meas tran nc_final avg v(nc) from=2.8u to=3u
meas tran floor_final avg v(floor) from=2.8u to=3u
let nb_error = abs(v(nb) / nb_final - 1)
let nc_error = abs(v(nc) / nc_final - 1)
let floor_error = abs(v(floor) / floor_final - 1)
meas tran nb_settled when nb_error=0.005 cross=last
meas tran nc_settled when nc_error=0.005 cross=last
meas tran floor_settled when floor_error=0.005 cross=last
meas tran nb_peak max v(nb) from=100n to=3u
meas tran column_current avg i(vcolumn) from=2.8u to=3u
let wake_ns = 1e9 * (max(nb_settled, nc_settled) - enable_ns)
let floor_wake_ns = 1e9 * (floor_settled - enable_ns)
let nb_v = nb_final
let nc_v = nc_final
let nb_peak_v = nb_peak
let column_ua = -1e6 * column_current / 8
echo "wake_ns = $&wake_ns"
echo "floor_wake_ns = $&floor_wake_ns"
echo "nb_v = $&nb_v"
echo "nc_v = $&nc_v"
echo "nb_peak_v = $&nb_peak_v"
echo "column_ua = $&column_ua"
.endc
.end
