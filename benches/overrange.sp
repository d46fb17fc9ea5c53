* Over-range pixel: the reset sample holds while the column falls toward VSS
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp

vdd VDD 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel VDD_PIX VDD 0
vddd VDDD 0 {vddd}

* bias reference, enabled with the column bias
xref VDD 0 BIAS_EN IREF raikol_bench_reference

* sequencer stand-in: two frames, a 400 mV signal then an over-range one
vbias bias_src 0 pwl(0 0 0.1u 0 0.102u {vddd})
ven en_src 0 pwl(0 0 0.1u 0 0.102u {vddd})
vpre pre_src 0 pwl(0 0 0.1u 0 0.102u {vddd} 0.3u {vddd} 0.302u 0)
vsel sel_src 0 pwl(0 0 0.5u 0 0.502u {vddd} 3.1u {vddd} 3.102u 0 3.5u 0 3.502u {vddd} 6.1u {vddd} 6.102u 0)
vrst rst_src 0 pwl(0 0 0.5u 0 0.502u {vddd} 0.8u {vddd} 0.802u 0 3.5u 0 3.502u {vddd} 3.8u {vddd} 3.802u 0)
vshr shr_src 0 pwl(0 0 0.9u 0 0.902u {vddd} 1.5u {vddd} 1.502u 0 3.9u 0 3.902u {vddd} 4.5u {vddd} 4.502u 0)
vshs shs_src 0 pwl(0 0 1.6u 0 1.602u {vddd} 2.4u {vddd} 2.402u 0 4.6u 0 4.602u {vddd} 5.4u {vddd} 5.402u 0)
vtx tx_src 0 0
rbias bias_src bias_in 1k
ren en_src en_in 1k
rpre pre_src pre_in 1k
rsel sel_src sel_in 1k
rrst rst_src rst_in 1k
rshr shr_src shr_in 1k
rshs shs_src shs_in 1k
rtx tx_src tx_in 1k
xdrv VDD VDD_PIX VDDD 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ BIAS_EN PRE RST_N TX SEL SHR SHS EN raikol_bench_drivers

* floating diffusion forced on the inner net: 400 mV, then 1.3 V
vfd fd_src 0 pwl(0 {vdd} 1.6u {vdd} 1.605u {vdd-0.4} 3.2u {vdd-0.4} 3.205u {vdd}
+ 4.6u {vdd} 4.605u {vdd-1.3} 6.2u {vdd-1.3} 6.205u {vdd})
rfd fd_src xchan.xpix.fd 100k

* photodiode stand-in, transfer gate held off
cpd PDN 0 10f

xchan VDD VDD_PIX 0 IREF BIAS_EN PRE RST_N TX SEL SHR SHS EN PDN OUTR OUTS raikol_channel

* ADC sampling loads, 1 pF each
XLR OUTR 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XLS OUTS 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(OUTR) v(OUTS) v(xchan.VR) v(xchan.VS) v(xchan.COL)
.tran 1n 6.3u
.control
set num_threads=1
run
let cds = v(outr) - v(outs)
meas tran cds_normal find cds at=3.05u
meas tran cds_over find cds at=6.05u
meas tran vr_sampled find v(xchan.vr) at=4.55u
meas tran vr_end find v(xchan.vr) at=6.05u
meas tran col_low min v(xchan.col) from=4.6u to=6.05u
let vr_droop_mv = abs(vr_sampled - vr_end)*1e3
let cds_normal_mv = cds_normal*1e3
let cds_overrange_mv = cds_over*1e3
let col_low_mv = col_low*1e3
let overrange_ok = cds_over >= cds_normal
echo "vr_droop_mv = $&vr_droop_mv"
echo "overrange_ok = $&overrange_ok"
echo "cds_normal_mv = $&cds_normal_mv"
echo "cds_overrange_mv = $&cds_overrange_mv"
echo "col_low_mv = $&col_low_mv"
.endc
.end
