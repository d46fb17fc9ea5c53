Raikol sample-and-hold: reset-sample hold with the column at VSS
.include spice/raikol_bias.sp
.include spice/raikol_sink.sp
.include spice/raikol_sh.sp
.include spice/raikol_buffers.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp

* The reset sample is taken at the column's reset level, then an over-range pixel drives COL
* to VSS while the signal switch tracks it. The track time constant comes from a small-signal
* run with the reset switch closed, at the start of the transient. Last, COL returns to the
* lowest signal level and the signal sample is taken there.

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
vshs_in shs_src 0 PWL(0 0 1100n 0 1102n {vddd} 3600n {vddd} 3602n 0)
vidle idle 0 0
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
* SHR and SHS reach this column through the sample lines of the bench drivers, at their far end
xdrivers vdd vdd_pix vddd 0 bias_in idle idle idle idle shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* column stand-in: pixel level through the line's 1.35 kohm of met2, to VSS at 1.2 us, then
* the lowest signal level from 3.2 us
vcolumn column_source 0 PWL(0 {column_top} 1200n {column_top} 1202n 0 3200n 0 3202n {column_top - 0.4}) ac 1
rcolumn column_source col sky130_fd_pr__res_generic_m2 w=0.3 l=3240

xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
xsh vdd_pix 0 col shr shs vr vs raikol_sh
xbuffers vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* Threshold probes, apart from the channel: a hold-side native with 0.1 V across it and the
* pull-up, each at the reset level and at the lowest signal level, their gates swept together.
* A native counts as off below 10 nA, the pull-up as on above 0.1 uA.
vprobe_gate probe_gate 0 0
vprobe_reset probe_reset 0 {column_top}
vprobe_reset_drain probe_reset_drain probe_reset 0.1
xprobe_native_reset probe_reset_drain probe_gate probe_reset 0 sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
vprobe_signal probe_signal 0 {column_top - 0.4}
vprobe_signal_drain probe_signal_drain probe_signal 0.1
xprobe_native_signal probe_signal_drain probe_gate probe_signal 0 sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
vprobe_pullup_reset probe_pullup_reset 0 {column_top}
xprobe_pullup_reset probe_pullup_reset probe_gate vdd_pix vdd_pix sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
vprobe_pullup_signal probe_pullup_signal 0 {column_top - 0.4}
xprobe_pullup_signal probe_pullup_signal probe_gate vdd_pix vdd_pix sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92

.save v(vdd) v(probe_reset) v(probe_signal) v(col) v(vr) v(vs) v(shr) v(shs) v(xsh.midr) v(xsh.mids) v(xsh.pur) v(xsh.pus)
.save i(vprobe_reset_drain) i(vprobe_signal_drain) i(vprobe_pullup_reset) i(vprobe_pullup_signal)
.options method=gear

.control
set num_threads=1

* track time constant: 1/H = 1 + j w tau from COL to VR
ac lin 1 1meg 1meg
let ratio = v(col) / v(vr)
let track_tau_ns = 1e9 * imag(ratio) / (2 * pi * 1meg)
echo "track_tau_ns = $&track_tau_ns"

* gate levels where each probe crosses its current
dc vprobe_gate 0 2 5m
let native_reset = abs(i(vprobe_reset_drain))
let native_signal = abs(i(vprobe_signal_drain))
let pullup_reset = abs(i(vprobe_pullup_reset))
let pullup_signal = abs(i(vprobe_pullup_signal))
meas dc gate_off_reset when native_reset=10n rise=1
meas dc gate_off_signal when native_signal=10n rise=1
meas dc gate_on_reset when pullup_reset=0.1u fall=1
meas dc gate_on_signal when pullup_signal=0.1u fall=1
let vgs_off_reset = gate_off_reset - v(probe_reset)[0]
let vgs_off_signal = gate_off_signal - v(probe_signal)[0]
set vgs_off_reset = $&vgs_off_reset
set vgs_off_signal = $&vgs_off_signal
set gate_on_reset = $&gate_on_reset
set gate_on_signal = $&gate_on_signal

* hold over 2 us from 150 ns after SHR opens, then the signal sample's hold edge at 3.6 us
tran 0.5n 3.85u 0 1n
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

* break before make on each hold edge: a native is off once its gate is below its source,
* the lower of its two ends, by more than the probe's gate-source level at 10 nA
let line_high = 0.9 * v(vdd)[0]
let line_low = 0.1 * v(vdd)[0]
meas tran shr_high when v(shr)=$&line_high fall=1 from=995n
meas tran shr_low when v(shr)=$&line_low fall=1 from=995n
let shr_fall_ns = 1e9 * (shr_low - shr_high)
echo "shr_fall_ns = $&shr_fall_ns"
let middle = v(xsh.midr)
let hold_side = v(shr) - (v(vr) + middle - abs(v(vr) - middle)) / 2
let column_side = v(shr) - (v(col) + middle - abs(v(col) - middle)) / 2
meas tran hold_off_reset when hold_side=$vgs_off_reset fall=last from=995n to=1150n
meas tran column_off_reset when column_side=$vgs_off_reset fall=last from=995n to=1150n
meas tran pullup_on_reset when v(xsh.pur)=$gate_on_reset fall=1 from=995n
let middle = v(xsh.mids)
let hold_side = v(shs) - (v(vs) + middle - abs(v(vs) - middle)) / 2
let column_side = v(shs) - (v(col) + middle - abs(v(col) - middle)) / 2
meas tran hold_off_signal when hold_side=$vgs_off_signal fall=last from=3595n to=3750n
meas tran column_off_signal when column_side=$vgs_off_signal fall=last from=3595n to=3750n
meas tran pullup_on_signal when v(xsh.pus)=$gate_on_signal fall=1 from=3595n
let off_reset = (hold_off_reset + column_off_reset + abs(hold_off_reset - column_off_reset)) / 2
let off_signal = (hold_off_signal + column_off_signal + abs(hold_off_signal - column_off_signal)) / 2
let bbm_reset_ns = 1e9 * (pullup_on_reset - off_reset)
let bbm_signal_ns = 1e9 * (pullup_on_signal - off_signal)
let bbm_ns = (bbm_reset_ns + bbm_signal_ns - abs(bbm_reset_ns - bbm_signal_ns)) / 2
let pullup_delay_ns = 1e9 * (pullup_on_reset - shr_high)
echo "bbm_reset_ns = $&bbm_reset_ns"
echo "bbm_signal_ns = $&bbm_signal_ns"
echo "bbm_ns = $&bbm_ns"
echo "pullup_delay_ns = $&pullup_delay_ns"

* the signal switch's pull-up turns off as SHS rises at 1.1 us: from the line's 10 % point to
* the pull-up's gate passing its 0.1 uA level, and to the column-side native turning on
meas tran shs_rise when v(shs)=$&line_low rise=1 from=1095n
meas tran pullup_off when v(xsh.pus)=$gate_on_reset rise=1 from=1095n
let column_side = v(shs) - (v(col) + v(xsh.mids) - abs(v(col) - v(xsh.mids))) / 2
meas tran native_on when column_side=$vgs_off_reset rise=1 from=1095n
let pullup_off_ns = 1e9 * (pullup_off - shs_rise)
let native_on_ns = 1e9 * (native_on - shs_rise)
echo "pullup_off_ns = $&pullup_off_ns"
echo "native_on_ns = $&native_on_ns"
.endc
.end
