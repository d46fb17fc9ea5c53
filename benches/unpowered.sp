Raikol power-down with the sequencer's supply off, and with either analog supply at 0 V
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* Every control input sits at 0 V: the sequencer is in power-down, or unpowered. The bench
* reference is off, the photodiode dark. Passes:
*   0  VDD and VDD_PIX on, vddd at 0 V: the analog supplies' current (design review R5)
*   1  VDD at 0 V, VDD_PIX on, vddd at 0 V      2  the same with vddd on
*   3  VDD_PIX at 0 V, VDD on, vddd at 0 V      4  the same with vddd on
* With one supply at 0 V the live one's current flows through leakage chains into the other
* (design review R22). The column line drifts to its leakage balance over milliseconds (0.2 to
* 0.4 V at ff_hot), so each pass runs 100 ms and averages its last 50 ms; the average from 25
* to 50 ms agreed to 0.01 nA at ff_hot.
* With VDD_PIX at 0 V the column's starting charge returns to VDD_PIX's n-well through the
* natives and the pull-ups' drains (MIDR 0.31 V above it at tt, picoamperes): a node of VDD_PIX's
* own domain, which pd_forward_v prints.
.param vdd_on = 1
.param pix_on = 1
.param digital_on = 0

vsupply vdd 0 {vdd * vdd_on}
vpixel vdd_pix 0 {vdd * pix_on}
vdigital vddd 0 {vddd * digital_on}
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
* the column starts at the live analog supply's level, which a shorter power-down can leave
.ic v(xchan.col)={vdd}

.save i(vsupply) i(vpixel) i(vdigital) v(xchan.col) v(vdd) v(vdd_pix)
.save v(xchan.xsh.midr) v(xchan.xsh.mids) v(xchan.floor) v(xchan.xpix.fd) v(rst_n) v(sel) v(xchan.pix) v(xchan.vr)
.save v(xchan.vs) v(xchan.xcol.idle) v(xchan.xpix.follower) v(xchan.xbuf.vd) v(outr) v(outs)
.control
set num_threads=1
* supply currents into the circuit, nA, a row a pass: VDD, VDD_PIX, vddd
let current = vector(15)
let column = vector(5)
* the largest forward bias of a junction between the domains once settled (as in power_order)
let forward = vector(2)
let forward[0] = -1
let pass = 0
while pass lt 5
  if pass eq 1
    alterparam vdd_on = 0
  end
  if pass eq 2
    alterparam digital_on = 1
  end
  if pass eq 3
    alterparam vdd_on = 1
    alterparam pix_on = 0
    alterparam digital_on = 0
  end
  if pass eq 4
    alterparam digital_on = 1
  end
  reset
  tran 10n 100m 0 1m
  meas tran supply_down avg i(vsupply) from=50m to=100m
  meas tran pixel_down avg i(vpixel) from=50m to=100m
  meas tran digital_down avg i(vdigital) from=50m to=100m
  meas tran column_end find v(xchan.col) at=100m
  let current[3 * pass] = -1e9 * supply_down
  let current[3 * pass + 1] = -1e9 * pixel_down
  let current[3 * pass + 2] = -1e9 * digital_down
  let column[pass] = column_end
  let late = time ge 50m
  foreach junction v(xchan.floor)-v(vdd) v(xchan.xsh.midr)-v(vdd_pix) v(xchan.xsh.mids)-v(vdd_pix) v(xchan.xpix.fd)-v(vdd_pix) v(rst_n)-v(vdd_pix) v(sel)-v(vdd_pix) -v(xchan.col) -v(xchan.pix) -v(xchan.xpix.fd) -v(xchan.vr) -v(xchan.vs) -v(xchan.xsh.midr) -v(xchan.xsh.mids) -v(xchan.xcol.idle) -v(xchan.xpix.follower) -v(xchan.xbuf.vd) -v(outr) -v(outs)
    let bias = $junction
    let peak = vecmax(bias * late - 10 * (1 - late))
    if peak gt forward[0]
      let forward[0] = peak
    end
  end
  let pass = pass + 1
end

let pd_current_na = current[0] + current[1]
let pd_forward_v = forward[0]
* the live supply's current, the larger of vddd off and on
let pd_vdd_pix_current_na = current[4]
if abs(current[7]) gt abs(current[4])
  let pd_vdd_pix_current_na = current[7]
end
let pd_vdd_current_na = current[9]
if abs(current[12]) gt abs(current[9])
  let pd_vdd_current_na = current[12]
end
let vdd_off_pixel_na = current[4]
let vdd_off_pixel_digital_on_na = current[7]
let pixel_off_vdd_na = current[9]
let pixel_off_vdd_digital_on_na = current[12]
let vdd_off_column_v = column[1]
let pixel_off_column_v = column[3]
echo "pd_current_na = $&pd_current_na"
echo "pd_vdd_pix_current_na = $&pd_vdd_pix_current_na"
echo "pd_forward_v = $&pd_forward_v"
echo "pd_vdd_current_na = $&pd_vdd_current_na"
echo "vdd_off_pixel_na = $&vdd_off_pixel_na"
echo "vdd_off_pixel_digital_on_na = $&vdd_off_pixel_digital_on_na"
echo "pixel_off_vdd_na = $&pixel_off_vdd_na"
echo "pixel_off_vdd_digital_on_na = $&pixel_off_vdd_digital_on_na"
echo "vdd_off_column_v = $&vdd_off_column_v"
echo "pixel_off_column_v = $&pixel_off_column_v"
.endc
.end
