Raikol power-down with the sequencer's supply off
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* vddd at 0 V: the sequencer and its buffers are unpowered and every control input sits at
* 0 V. The bench reference is off, the photodiode dark, the column floated up from VDD.
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 0
vlow control_low 0 0
rbias control_low bias_in 1k
rpre control_low pre_in 1k
rrst control_low rst_in 1k
rtx control_low tx_in 1k
rsel control_low sel_in 1k
rshr control_low shr_in 1k
rshs control_low shs_in 1k
ren control_low en_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

vlight light 0 0
xphotodiode pdn 0 light raikol_bench_pd
xreference vdd 0 control_low iref raikol_bench_reference
xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ic v(xchan.col)={vdd}

.save i(vsupply)
.control
set num_threads=1
tran 2n 2u 0 10n
meas tran supply_down avg i(vsupply) from=0.5u to=2u
let pd_current_na = -1e9 * supply_down
echo "pd_current_na = $&pd_current_na"
.endc
.end
