* Channel held in track at the signal level
* Row selected, signal switch closed, reset off, static controls through 1 kohm, both ADC
* loads. The bench that includes it sets the floating diffusion through node fd_level.
.include ../../spice/raikol_channel.sp
.include reference.sp

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* static controls
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
renable control_high en 1k
rselect control_high sel 1k
rsample_signal control_high shs 1k
rsample_reset control_low shr 1k
rreset control_high rst_n 1k
rtransfer control_low tx 1k
rprecharge control_low pre 1k

* floating diffusion held through 1 Gohm without noise, photodiode node parked
rhold fd_level xchan.xpix.fd 1g noisy=0
cpd pdn 0 1f

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel
