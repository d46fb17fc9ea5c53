Raikol group with its sequencer, from power-down: wake-up, power and standby a column
.param t_wake = 2u
.param digital = {vddd}
.include spice/raikol_group.sp
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* The channel bench's wake-up (benches/channel.sp) on a group of eight columns around one
* raikol_bias: power-down, wake at t_wake, the wake-up shutter, then rows 0 (lit), 1 (dark)
* and 2 (lit) with every column lit alike, each read by the ADC's switches onto 1 pF. A
* reference channel, awake long before, with the same light and sample windows three times
* longer, gives the settled CDS per volt of FD signal. The first lit row whose every column
* lies within 1 mV of it marks the group's wake-up. Power and standby current are the group's
* supply current over eight, the bias's share included.
.param light = 0.91
.param cycle = 50n
* the third clock edge after wake: two synchroniser stages, then the registered outputs
.param t_start = {t_wake + 125n}
.param t_shutter = {t_start + 3 * cycle}
.param t_transfer = {t_start + 27 * cycle}
.param t_frame = {45 * cycle}

* supplies, measured apart
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {digital}
vconverter vadc 0 {vdd}

* bench reference follows wake: the group's one 5 uA IREF
vwake_bench wake_bench 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {vdd})
xreference vdd 0 wake_bench iref raikol_bench_reference

* clock and controls of the sequencer, 2 ns edges through 1 kohm
vclock clock_src 0 PULSE(0 {digital} 25n 2n 2n 23n {cycle})
vreset reset_src 0 PWL(0 0 100n 0 102n {digital})
vwake wake_src 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {digital})
rclock clock_src clock 1k
rreset reset_src reset_n 1k
rwake wake_src wake 1k
cclock clock 0 5f
creset reset_n 0 5f
cwake wake 0 5f

* sequencer
* The thresholds coincide: a gap between them passes X, and Icarus takes 0->X and X->1 as
* two clock edges.
aread [wake reset_n clock] [dwake dreset dclock] threshold
.model threshold adc_bridge in_low={0.5 * digital} in_high={0.5 * digital} rise_delay=10p fall_delay=10p
asequencer [dwake dreset dclock] [dready den dshs dshr dsel dtx drst dpre dbias] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/raikol_sequencer.vvp"]
adrive [dbias dpre drst dtx dsel dshr dshs den dready] [bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in ready] level
.model level dac_bridge out_low=0 out_high={digital} t_rise=1n t_fall=1n
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light: a packet inside the wake-up shutter's transfer and inside rows 0 and 2, 60 ns after
* TX rises, as in benches/common/sequenced.sp
vlight light 0 PWL(0 0
+ {t_shutter + 60n} 0 {t_shutter + 62n} {light} {t_shutter + 80n} {light} {t_shutter + 82n} 0
+ {t_transfer + 60n} 0 {t_transfer + 62n} {light} {t_transfer + 80n} {light} {t_transfer + 82n} 0
+ {t_transfer + 2 * t_frame + 60n} 0 {t_transfer + 2 * t_frame + 62n} {light}
+ {t_transfer + 2 * t_frame + 80n} {light} {t_transfer + 2 * t_frame + 82n} 0)

* ADC: kit transmission gates onto 1 pF MIMs, closed while ready is high
xready_buffer ready 0 0 vadc vadc sample sky130_fd_sc_hd__buf_2
xready_invert sample 0 0 vadc vadc sample_n sky130_fd_sc_hd__inv_2

* column 1
xphotodiode1 pdn1 0 light raikol_bench_pd
xpix1 vdd_pix 0 pdn1 rst_n tx sel pix1 raikol_pixel
xcol1 vdd_pix 0 pix1 col1 raikol_column
xswitch_reset_n1 outr1 sample adc_reset1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p1 outr1 sample_n adc_reset1 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n1 outs1 sample adc_signal1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p1 outs1 sample_n adc_signal1 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset1 adc_reset1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal1 adc_signal1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset1 outr1 0 20f
cwire_signal1 outs1 0 20f
* column 2
xphotodiode2 pdn2 0 light raikol_bench_pd
xpix2 vdd_pix 0 pdn2 rst_n tx sel pix2 raikol_pixel
xcol2 vdd_pix 0 pix2 col2 raikol_column
xswitch_reset_n2 outr2 sample adc_reset2 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p2 outr2 sample_n adc_reset2 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n2 outs2 sample adc_signal2 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p2 outs2 sample_n adc_signal2 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset2 adc_reset2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal2 adc_signal2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset2 outr2 0 20f
cwire_signal2 outs2 0 20f
* column 3
xphotodiode3 pdn3 0 light raikol_bench_pd
xpix3 vdd_pix 0 pdn3 rst_n tx sel pix3 raikol_pixel
xcol3 vdd_pix 0 pix3 col3 raikol_column
xswitch_reset_n3 outr3 sample adc_reset3 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p3 outr3 sample_n adc_reset3 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n3 outs3 sample adc_signal3 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p3 outs3 sample_n adc_signal3 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset3 adc_reset3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal3 adc_signal3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset3 outr3 0 20f
cwire_signal3 outs3 0 20f
* column 4
xphotodiode4 pdn4 0 light raikol_bench_pd
xpix4 vdd_pix 0 pdn4 rst_n tx sel pix4 raikol_pixel
xcol4 vdd_pix 0 pix4 col4 raikol_column
xswitch_reset_n4 outr4 sample adc_reset4 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p4 outr4 sample_n adc_reset4 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n4 outs4 sample adc_signal4 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p4 outs4 sample_n adc_signal4 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset4 adc_reset4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal4 adc_signal4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset4 outr4 0 20f
cwire_signal4 outs4 0 20f
* column 5
xphotodiode5 pdn5 0 light raikol_bench_pd
xpix5 vdd_pix 0 pdn5 rst_n tx sel pix5 raikol_pixel
xcol5 vdd_pix 0 pix5 col5 raikol_column
xswitch_reset_n5 outr5 sample adc_reset5 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p5 outr5 sample_n adc_reset5 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n5 outs5 sample adc_signal5 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p5 outs5 sample_n adc_signal5 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset5 adc_reset5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal5 adc_signal5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset5 outr5 0 20f
cwire_signal5 outs5 0 20f
* column 6
xphotodiode6 pdn6 0 light raikol_bench_pd
xpix6 vdd_pix 0 pdn6 rst_n tx sel pix6 raikol_pixel
xcol6 vdd_pix 0 pix6 col6 raikol_column
xswitch_reset_n6 outr6 sample adc_reset6 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p6 outr6 sample_n adc_reset6 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n6 outs6 sample adc_signal6 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p6 outs6 sample_n adc_signal6 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset6 adc_reset6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal6 adc_signal6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset6 outr6 0 20f
cwire_signal6 outs6 0 20f
* column 7
xphotodiode7 pdn7 0 light raikol_bench_pd
xpix7 vdd_pix 0 pdn7 rst_n tx sel pix7 raikol_pixel
xcol7 vdd_pix 0 pix7 col7 raikol_column
xswitch_reset_n7 outr7 sample adc_reset7 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p7 outr7 sample_n adc_reset7 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n7 outs7 sample adc_signal7 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p7 outs7 sample_n adc_signal7 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset7 adc_reset7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal7 adc_signal7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset7 outr7 0 20f
cwire_signal7 outs7 0 20f
* column 8
xphotodiode8 pdn8 0 light raikol_bench_pd
xpix8 vdd_pix 0 pdn8 rst_n tx sel pix8 raikol_pixel
xcol8 vdd_pix 0 pix8 col8 raikol_column
xswitch_reset_n8 outr8 sample adc_reset8 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p8 outr8 sample_n adc_reset8 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n8 outs8 sample adc_signal8 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p8 outs8 sample_n adc_signal8 vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset8 adc_reset8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal8 adc_signal8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset8 outr8 0 20f
cwire_signal8 outs8 0 20f

xgroup vdd vdd_pix 0 iref bias_en pre shr shs en
+ col1 col2 col3 col4 col5 col6 col7 col8
+ outr1 outr2 outr3 outr4 outr5 outr6 outr7 outr8
+ outs1 outs2 outs3 outs4 outs5 outs6 outs7 outs8 raikol_group

* The floating columns settle near 0.3 V after a long power-down. They start at VDD here, the
* highest level a shorter one can leave, so the precharge has the most to pull down. The ADC
* capacitors start empty.
.ic v(col1)={vdd} v(col2)={vdd} v(col3)={vdd} v(col4)={vdd} v(col5)={vdd} v(col6)={vdd} v(col7)={vdd} v(col8)={vdd}
.ic v(adc_reset1)=0 v(adc_signal1)=0 v(adc_reset2)=0 v(adc_signal2)=0 v(adc_reset3)=0 v(adc_signal3)=0 v(adc_reset4)=0 v(adc_signal4)=0 v(adc_reset5)=0 v(adc_signal5)=0 v(adc_reset6)=0 v(adc_signal6)=0 v(adc_reset7)=0 v(adc_signal7)=0 v(adc_reset8)=0 v(adc_signal8)=0
* Reference channel: the same circuit awake long before, driven by bench controls with the
* sequencer's order and transfer, but reset-sample and signal-sample windows three times
* longer. It takes a wake-up shutter and one lit frame with the same light packet, so its
* photodiode has the same history as row 0 of the channel under test.
vsupply_ref vdd_ref 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel_ref vdd_pix_ref vdd_ref 0
vdigital_ref vddd_ref 0 {digital}
vreference_on_ref reference_on_ref 0 {vdd}
xreference_ref vdd_ref 0 reference_on_ref iref_ref raikol_bench_reference
vbias_ref bias_src_ref 0 PWL(0 0 20n 0 22n {digital})
vpre_ref pre_src_ref 0 0
vsel_ref sel_src_ref 0 PWL(0 0 2u 0 2.002u {digital} 7.5u {digital} 7.502u 0)
vrst_ref rst_src_ref 0 PWL(0 0 1u 0 1.002u {digital} 1.2u {digital} 1.202u 0
+ 2u 0 2.002u {digital} 2.2u {digital} 2.202u 0)
vtx_ref tx_src_ref 0 PWL(0 0 1u 0 1.002u {digital} 1.2u {digital} 1.202u 0
+ 4.25u 0 4.252u {digital} 4.45u {digital} 4.452u 0)
vshr_ref shr_src_ref 0 PWL(0 0 2u 0 2.002u {digital} 4.2u {digital} 4.202u 0)
vshs_ref shs_src_ref 0 PWL(0 0 4.25u 0 4.252u {digital} 7.45u {digital} 7.452u 0)
rbias_ref bias_src_ref bias_in_ref 1k
ren_ref bias_src_ref en_in_ref 1k
rpre_ref pre_src_ref pre_in_ref 1k
rsel_ref sel_src_ref sel_in_ref 1k
rrst_ref rst_src_ref rst_in_ref 1k
rtx_ref tx_src_ref tx_in_ref 1k
rshr_ref shr_src_ref shr_in_ref 1k
rshs_ref shs_src_ref shs_in_ref 1k
xdrivers_ref vdd_ref vdd_pix_ref vddd_ref 0 bias_in_ref pre_in_ref rst_in_ref tx_in_ref sel_in_ref
+ shr_in_ref shs_in_ref en_in_ref
+ bias_en_ref pre_ref rst_n_ref tx_ref sel_ref shr_ref shs_ref en_ref raikol_bench_drivers
vlight_ref light_ref 0 PWL(0 0 1.06u 0 1.062u {light} 1.08u {light} 1.082u 0
+ 4.31u 0 4.312u {light} 4.33u {light} 4.332u 0)
xphotodiode_ref pdn_ref 0 light_ref raikol_bench_pd
xref vdd_ref vdd_pix_ref 0 iref_ref bias_en_ref pre_ref rst_n_ref tx_ref sel_ref shr_ref shs_ref en_ref
+ pdn_ref outr_ref outs_ref raikol_channel
xload_reset_ref outr_ref 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal_ref outs_ref 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(vdd) v(wake) v(shs) v(tx) v(ready) i(vsupply) i(vdigital)
.save i(v.xdrivers.vlines_vdd) i(v.xdrivers.vlines_pix)
.save v(outr_ref) v(outs_ref) v(xref.xpix.fd)
.save v(adc_reset1) v(adc_signal1) v(xpix1.fd) v(adc_reset2) v(adc_signal2) v(xpix2.fd) v(adc_reset3) v(adc_signal3) v(xpix3.fd) v(adc_reset4) v(adc_signal4) v(xpix4.fd) v(adc_reset5) v(adc_signal5) v(xpix5.fd) v(adc_reset6) v(adc_signal6) v(xpix6.fd) v(adc_reset7) v(adc_signal7) v(xpix7.fd) v(adc_reset8) v(adc_signal8) v(xpix8.fd)
.options method=gear

.control
set num_threads=1
tran 1n 10.1u 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10
let digital_half = v(wake)[length(v(wake)) - 1] / 2

* power-down, analog supply alone, a column's share of the group's
meas tran supply_down avg i(vsupply) from=0.5u to=1.9u
let pd_current_na = -1e9 * supply_down / 8

* reference frame
meas tran reference_r find v(outr_ref) at=7.75u
meas tran reference_s find v(outs_ref) at=7.75u
meas tran reference_fd_reset find v(xref.xpix.fd) at=4.22u
meas tran reference_fd_signal find v(xref.xpix.fd) at=7.43u
let cds_reference = reference_r - reference_s
let fd_reference = reference_fd_reset - reference_fd_signal

* each row and column: the ADC's last read, 90 % into its 400 ns READY window, against the
* reference's CDS scaled to the column's own FD signal
meas tran t_wake_in when v(wake)=$&digital_half rise=1
let hold = vector(3)
let error = vector(3)
let error_column = vector(3)
let row = 0
while row lt 3
  let edge = row + 1
  meas tran t_hold when v(shs)=$&half fall=$&edge
  meas tran t_ready when v(ready)=$&digital_half rise=$&edge
  let t_late = t_ready + 360n
  let t_before = t_hold - 20n
  let tx_edge = row + 2
  meas tran t_tx when v(tx)=$&tenth rise=$&tx_edge
  let t_reset_level = t_tx - 5n
  let hold[row] = t_hold
  let worst = 0
  foreach k 1 2 3 4 5 6 7 8
    meas tran reset_late find v(adc_reset$k) at=$&t_late
    meas tran signal_late find v(adc_signal$k) at=$&t_late
    meas tran fd_reset find v(xpix{$k}.fd) at=$&t_reset_level
    meas tran fd_signal find v(xpix{$k}.fd) at=$&t_before
    let miss = abs(reset_late - signal_late - cds_reference * (fd_reset - fd_signal) / fd_reference)
    if miss gt worst
      let worst = miss
      let error_column[row] = $k
    end
  end
  let error[row] = worst
  let row = row + 1
end

* wake-up: wake input to the hold edge of the first lit row whose every column lies within
* 1 mV of the reference; when none does, the figure runs past the last row, to the next lit one
let wake_us = 1e6 * (hold[2] + 2 * 45 * 50n - t_wake_in)
if error[2] lt 1m
  let wake_us = 1e6 * (hold[2] - t_wake_in)
end
if error[0] lt 1m
  let wake_us = 1e6 * (hold[0] - t_wake_in)
end
let first_row_error_mv = 1000 * error[0]
let lit_row_error_mv = 1000 * error[2]
let first_row_worst_column = error_column[0]

* active power over rows 1 and 2, a column's share of the group's: the row and sample lines
* serve 960 columns, so the group carries 8/960 of their drivers' draw
let t_from = hold[0]
let t_to = hold[2]
meas tran supply_active avg i(vsupply) from=$&t_from to=$&t_to
meas tran lines_vdd avg i(v.xdrivers.vlines_vdd) from=$&t_from to=$&t_to
meas tran lines_pix avg i(v.xdrivers.vlines_pix) from=$&t_from to=$&t_to
let lines_active = lines_vdd + lines_pix
let power_uw = -1e6 * supply * (supply_active + lines_active * (1 - 8 / 960)) / 8

echo "pd_current_na = $&pd_current_na"
echo "power_uw = $&power_uw"
echo "wake_us = $&wake_us"
echo "first_row_error_mv = $&first_row_error_mv"
echo "lit_row_error_mv = $&lit_row_error_mv"
echo "first_row_worst_column = $&first_row_worst_column"
.endc
.end
