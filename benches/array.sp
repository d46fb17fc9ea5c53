Raikol group: a whole lit row, eight columns falling 400 mV together
.include spice/raikol_group.sp
.include spice/raikol_pixel.sp
.include spice/raikol_column.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* The readout bench's sequence (benches/readout.sp: a photodiode reset, a dark frame, then a
* frame with a ~400 mV column step, falling at the transfer and rising at the next reset) on a
* group of eight columns whose pixels all take the same light, so the eight columns fall
* together and their common step reaches NB, NC, FLOOR and VSS at once. Each column has its
* pixel and its line of 1,080 deselected rows; the row and sample lines come from the bench
* drivers' far-end models. raikol.settling reads array.txt, every column's output, and gives
* the worst column's settling.
.param light = 1.1

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference, on throughout: the group's one 5 uA IREF
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* sequence, 2 ns edges through 1 kohm into the drivers, as in benches/readout.sp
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

* light, handed over inside the measured frame's transfer, as in benches/readout.sp
vlight light 0 PWL(0 0 3310n 0 3312n {light} 3330n {light} 3332n 0)
* column 1
xphotodiode1 pdn1 0 light raikol_bench_pd
xpix1 vdd_pix 0 pdn1 rst_n tx sel pix1 raikol_pixel
xcol1 vdd_pix 0 pix1 col1 raikol_column
xload_reset1 outr1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal1 outs1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 2
xphotodiode2 pdn2 0 light raikol_bench_pd
xpix2 vdd_pix 0 pdn2 rst_n tx sel pix2 raikol_pixel
xcol2 vdd_pix 0 pix2 col2 raikol_column
xload_reset2 outr2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal2 outs2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 3
xphotodiode3 pdn3 0 light raikol_bench_pd
xpix3 vdd_pix 0 pdn3 rst_n tx sel pix3 raikol_pixel
xcol3 vdd_pix 0 pix3 col3 raikol_column
xload_reset3 outr3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal3 outs3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 4
xphotodiode4 pdn4 0 light raikol_bench_pd
xpix4 vdd_pix 0 pdn4 rst_n tx sel pix4 raikol_pixel
xcol4 vdd_pix 0 pix4 col4 raikol_column
xload_reset4 outr4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal4 outs4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 5
xphotodiode5 pdn5 0 light raikol_bench_pd
xpix5 vdd_pix 0 pdn5 rst_n tx sel pix5 raikol_pixel
xcol5 vdd_pix 0 pix5 col5 raikol_column
xload_reset5 outr5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal5 outs5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 6
xphotodiode6 pdn6 0 light raikol_bench_pd
xpix6 vdd_pix 0 pdn6 rst_n tx sel pix6 raikol_pixel
xcol6 vdd_pix 0 pix6 col6 raikol_column
xload_reset6 outr6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal6 outs6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 7
xphotodiode7 pdn7 0 light raikol_bench_pd
xpix7 vdd_pix 0 pdn7 rst_n tx sel pix7 raikol_pixel
xcol7 vdd_pix 0 pix7 col7 raikol_column
xload_reset7 outr7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal7 outs7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* column 8
xphotodiode8 pdn8 0 light raikol_bench_pd
xpix8 vdd_pix 0 pdn8 rst_n tx sel pix8 raikol_pixel
xcol8 vdd_pix 0 pix8 col8 raikol_column
xload_reset8 outr8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal8 outs8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xgroup vdd vdd_pix 0 iref bias_en pre shr shs en
+ col1 col2 col3 col4 col5 col6 col7 col8
+ outr1 outr2 outr3 outr4 outr5 outr6 outr7 outr8
+ outs1 outs2 outs3 outs4 outs5 outs6 outs7 outs8 raikol_group

.save v(vdd) v(tx) v(rst_n) v(col1) v(outs1) v(outs2) v(outs3) v(outs4) v(outs5) v(outs6) v(outs7) v(outs8)
.options method=gear
.control
set num_threads=1
* first pass at the trial light, to the settled signal level, then again scaled to a 400 mV
* column step (column 1; the eight pixels are alike but for mismatch)
tran 1n 4.8u 0 2n
meas tran trial_reset find v(col1) at=3.15u
meas tran trial_signal find v(col1) at=4.75u
let light_scaled = 1.1 * 0.4 / (trial_reset - trial_signal)
alterparam light = $&light_scaled
reset
tran 1n 7.8u 0 1n
meas tran col_reset find v(col1) at=3.15u
meas tran col_signal find v(col1) at=6.15u
let column_step_mv = 1000 * (col_reset - col_signal)
echo "column_step_mv = $&column_step_mv"

* waveform for raikol.settling: markers only inside the measured frame
let outs1 = v(outs1)
let outs2 = v(outs2)
let outs3 = v(outs3)
let outs4 = v(outs4)
let outs5 = v(outs5)
let outs6 = v(outs6)
let outs7 = v(outs7)
let outs8 = v(outs8)
let tx = v(tx) * (time gt 3.0u)
let rst_n = v(rst_n) * (time gt 3.0u) + v(vdd) * (time le 3.0u)
set wr_singlescale
set wr_vecnames
wrdata array.txt outs1 outs2 outs3 outs4 outs5 outs6 outs7 outs8 tx rst_n
.endc
.end
