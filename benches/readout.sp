Raikol readout: column step settling and dark CDS offset
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* A photodiode reset, a dark frame (offset), then a frame with a ~400 mV column step: the
* falling step at the transfer and the rising step at the next reset, with the signal switch
* tracking through both. raikol.settling reads readout.txt.
.param light = 1.1

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference, on throughout
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* sequence, 2 ns edges through 1 kohm into the drivers
* TX rises one 50 ns cycle after SHR falls, as the sequencer does it
vbias_in bias_src 0 PWL(0 0 20n 0 22n {vddd})
ven_in en_src 0 PWL(0 0 20n 0 22n {vddd})
vpre_in pre_src 0 0
vsel_in sel_src 0 PWL(0 0 300n 0 302n {vddd})
vrst_in rst_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 300n 0 302n {vddd} 500n {vddd} 502n 0
+ 2500n 0 2502n {vddd} 2700n {vddd} 2702n 0
+ 6200n 0 6202n {vddd} 6400n {vddd} 6402n 0)
vtx_in tx_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 1050n 0 1052n {vddd} 1250n {vddd} 1252n 0
+ 3250n 0 3252n {vddd} 3450n {vddd} 3452n 0)
vshr_in shr_src 0 PWL(0 0 300n 0 302n {vddd} 1000n {vddd} 1002n 0
+ 2500n 0 2502n {vddd} 3200n {vddd} 3202n 0)
vshs_in shs_src 0 PWL(0 0 1050n 0 1052n {vddd} 2050n {vddd} 2052n 0
+ 3250n 0 3252n {vddd})
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
rpre_in pre_src pre_in 1k
rsel_in sel_src sel_in 1k
rrst_in rst_src rst_in 1k
rtx_in tx_src tx_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light, handed over inside the measured frame's transfer, 60 ns after TX rises, when the
* slowest TX edge at the far column has opened the transfer gate
vlight light 0 PWL(0 0 3310n 0 3312n {light} 3330n {light} 3332n 0)
xphotodiode pdn 0 light raikol_bench_pd

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

.save v(outr) v(outs) v(tx) v(rst_n) v(vdd) v(xchan.xpix.fd) v(xchan.col)
.options method=gear

.control
set num_threads=1
* first pass at the trial light of the .param, to the settled signal level, then again scaled to
* a 400 mV column step
* The measured pass keeps a fixed 1 ns maximum step. With the idle cycle before TX the dark
* offset moved 0.005 mV and the settling 0.4 ns between 1 ns and 0.25 ns steps (ss_cold); before
* it, while TX rose on the reset sample's hold edge, the offset moved 0.3 mV.
tran 1n 4.8u 0 2n
meas tran trial_reset find v(xchan.col) at=3.15u
meas tran trial_signal find v(xchan.col) at=4.75u
let light_scaled = 1.1 * 0.4 / (trial_reset - trial_signal)
alterparam light = $&light_scaled
reset
tran 1n 7.8u 0 1n

* dark frame
meas tran dark_r find v(outr) at=2.15u
meas tran dark_s find v(outs) at=2.15u
let offset_mv = 1000 * (dark_r - dark_s)
meas tran dark_hold_start find v(outr) at=1.05u
meas tran dark_hold_end find v(outr) at=2.05u
let dark_drift_mv = 1000 * (dark_hold_end - dark_hold_start)

* floating-diffusion and output drift late in the transfer window
meas tran fd_early find v(xchan.xpix.fd) at=5.2u
meas tran fd_late find v(xchan.xpix.fd) at=6.15u
let fd_slope_mv_us = 1000 * (fd_late - fd_early) / 0.95
meas tran outs_early find v(outs) at=5.2u
meas tran outs_late find v(outs) at=6.15u
let outs_slope_mv_us = 1000 * (outs_late - outs_early) / 0.95
meas tran col_reset find v(xchan.col) at=3.15u
meas tran col_signal find v(xchan.col) at=6.15u
let column_step_mv = 1000 * (col_reset - col_signal)

echo "offset_mv = $&offset_mv"
echo "dark_drift_mv = $&dark_drift_mv"
echo "fd_slope_mv_us = $&fd_slope_mv_us"
echo "outs_slope_mv_us = $&outs_slope_mv_us"
echo "column_step_mv = $&column_step_mv"

* waveform for raikol.settling: markers only inside the measured frame
let outs = v(outs)
let tx = v(tx) * (time gt 3.0u)
let rst_n = v(rst_n) * (time gt 3.0u) + v(vdd) * (time le 3.0u)
set wr_singlescale
set wr_vecnames
wrdata readout.txt outs tx rst_n
.endc
.end
