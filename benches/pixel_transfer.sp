Raikol pixel transfer near the reset level
.include spice/raikol_channel.sp
.include benches/common/photodiode.sp

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vreference vdd_copy 0 {vdd}

* bench reference, 5 uA mirrored 1:1 from VDD
ireference reference_diode 0 5u
xreference_diode reference_diode reference_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_mirror iref reference_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls through driver resistance
vhigh control_high 0 {vdd}
vlow control_low 0 0
rsel control_high sel 1k
rreset control_high rst_n 1k
rtransfer control_low tx 1k
rbias control_high bias_en 1k
rprecharge control_low pre 1k
* the reset sample open, as while the signal is read: its anti-eclipse clamp would hold the
* column at its floor, 0.2-0.3 V under the reset level
rsample_reset control_low shr 1k
rsample_signal control_high shs 1k
renable control_high en 1k

* photodiode, dark
vlight light 0 0
xphotodiode pdn 0 light raikol_bench_pd

* floating diffusion forced from VDD + 0.15 V down by 0.6 V
voffset fd_source vdd_copy 0
rforce fd_source xchan.xpix.fd 1k

* ADC sampling loads
cload_reset outr 0 1p
cload_signal outs 0 1p

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

.save v(xchan.xpix.fd) v(xchan.col) v(xchan.pix) v(xchan.xpix.follower)
.dc voffset 0.15 -0.45 -0.005

.control
set num_threads=1
run
let fd = v(xchan.xpix.fd)
let col = v(xchan.col)
let slope = deriv(col) / deriv(fd)
* offset 0 is index 30, offset -0.2 index 70, offset -0.4 index 110
let top = slope[30,110]
let mid = slope[70]
let deviation = 100 * abs(top - mid) / mid
let slope_dev_pct = maximum(deviation)
let rs_drop_mv = 1000 * (v(xchan.xpix.follower)[30] - v(xchan.pix)[30])
let col_reset_v = col[30]
let slope_mid = mid
echo "slope_dev_pct = $&slope_dev_pct"
echo "rs_drop_mv = $&rs_drop_mv"
echo "col_reset_v = $&col_reset_v"
echo "slope_mid = $&slope_mid"
.endc
.end
