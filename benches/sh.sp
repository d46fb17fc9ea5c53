Raikol sample-and-hold: reset-sample hold with the column at VSS
.include spice/raikol_sink.sp
.include spice/raikol_sh.sp
.include spice/raikol_buffers.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp

* The reset sample is taken at the column's reset level, then an over-range pixel drives COL
* to VSS while the signal switch tracks it. The track time constant comes from a small-signal
* run with the reset switch closed, at the start of the transient.

* the column's reset level sits about 0.9 V below VDD at every corner (pixel_transfer)
.param column_top = {vdd - 0.9}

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
vshs_in shs_src 0 PWL(0 0 1100n 0 1102n {vddd})
vidle idle 0 0
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in idle idle idle idle shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* column stand-in: pixel level through the line's 1.35 kohm of met2, to VSS at 1.2 us
vcolumn column_source 0 PWL(0 {column_top} 1200n {column_top} 1202n 0) ac 1
rcolumn column_source col sky130_fd_pr__res_generic_m2 w=0.3 l=3240

xsink vdd vdd_pix 0 iref bias_en pre shr col nb nc raikol_sink
xsh vdd 0 col shr shs vr vs raikol_sh
xbuffers vdd 0 vr vs outr outs nb en raikol_buffers

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(col) v(vr)
.options method=gear

.control
set num_threads=1

* track time constant: 1/H = 1 + j w tau from COL to VR
ac lin 1 1meg 1meg
let ratio = v(col) / v(vr)
let track_tau_ns = 1e9 * imag(ratio) / (2 * pi * 1meg)
echo "track_tau_ns = $&track_tau_ns"

* hold over 2 us from 150 ns after SHR opens
tran 0.5n 3.3u 0 1n
meas tran vr_track find v(vr) at=995n
meas tran vr_held find v(vr) at=1150n
meas tran vr_high max v(vr) from=1150n to=3150n
meas tran vr_low min v(vr) from=1150n to=3150n
meas tran col_floor min v(col) from=1200n to=3150n
let rise = vr_high - vr_held
let fall = vr_held - vr_low
let vr_droop_mv = 1000 * fall
if rise gt fall
  let vr_droop_mv = 1000 * rise
end
let pedestal_mv = 1000 * (vr_held - vr_track)
let col_low_mv = 1000 * col_floor
echo "vr_droop_mv = $&vr_droop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "col_low_mv = $&col_low_mv"
.endc
.end
