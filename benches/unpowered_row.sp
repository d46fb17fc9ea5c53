Raikol with one analog supply at 0 V while the sequencer runs a row
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* vddd is on and the sequencer's lines step through the states of a wake-up and a row, each
* held for state_time, through the bench drivers. Pass 0 has VDD at 0 V and VDD_PIX on, pass 1
* the reverse. The channel's own VDD_PIX draw is read through vchannel_pixel, and it carries
* 1/960 of the drivers' (each line serves 960 columns).
*   state  0 power-down       1 WAKE (PRE)        2 shutter (RST, TX)  3 RESET (SEL, SHR, RST)
*          4 SAMPLE_R (SEL, SHR)                  5 GAP (SEL)          6 TRANSFER (SEL, TX, SHS)
*          7 SAMPLE_S (SEL, SHS)                  8 HOLD (SEL)         9 READY and IDLE
*         10 power-down
* BIAS_EN and EN are high from state 1 to 9. A state's current is the average over its second
* half. With the sink off, the selected pixel charges the column as an unloaded follower,
* whose current falls as C n U_T / t (~0.13 pC / t at 4 pF): 50 us leaves ~4 nA of it,
* while a forward junction draws microamperes at once. States of 500 us gave the same worst
* state and forward bias and 4 nA less current at ff_hot.
* Junctions between the domains, as in power_order: p+ in VDD's n-well (the sink's pfets, among
* them the clamp gate's feed, which the floor reference reaches from VDD_PIX; the VDD-side kit
* buffers), p+ in VDD_PIX's n-well (FD, the VDD_PIX line drivers, the sample-and-hold pull-ups
* on MIDR and MIDS), n+ over the substrate.
.param vdd_on = 0
.param pix_on = 1
.param state_time = 50u
.param edge = 2n
.param high = {vddd}

.func ts(k) {k * state_time}
.csparam state_time = {state_time}

vsupply vdd 0 {vdd * vdd_on}
vpixel vdd_pix 0 {vdd * pix_on}
vchannel_pixel vdd_pix channel_pixel 0
vdigital vddd 0 {vddd}

vbias_src bias_src 0 PWL(0 0 {ts(1)} 0 {ts(1) + edge} {high} {ts(10)} {high} {ts(10) + edge} 0)
vpre_src pre_src 0 PWL(0 0 {ts(1)} 0 {ts(1) + edge} {high} {ts(2)} {high} {ts(2) + edge} 0)
vrst_src rst_src 0 PWL(0 0 {ts(2)} 0 {ts(2) + edge} {high} {ts(4)} {high} {ts(4) + edge} 0)
vtx_src tx_src 0 PWL(0 0 {ts(2)} 0 {ts(2) + edge} {high} {ts(3)} {high} {ts(3) + edge} 0
+ {ts(6)} 0 {ts(6) + edge} {high} {ts(7)} {high} {ts(7) + edge} 0)
vsel_src sel_src 0 PWL(0 0 {ts(3)} 0 {ts(3) + edge} {high} {ts(9)} {high} {ts(9) + edge} 0)
vshr_src shr_src 0 PWL(0 0 {ts(3)} 0 {ts(3) + edge} {high} {ts(5)} {high} {ts(5) + edge} 0)
vshs_src shs_src 0 PWL(0 0 {ts(6)} 0 {ts(6) + edge} {high} {ts(8)} {high} {ts(8) + edge} 0)
rbias bias_src bias_in 1k
ren bias_src en_in 1k
rpre pre_src pre_in 1k
rrst rst_src rst_in 1k
rtx tx_src tx_in 1k
rsel sel_src sel_in 1k
rshr shr_src shr_in 1k
rshs shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

vlight light 0 0
* the pixel's own photodiode junction: with the bench's 0.25 fF node, TX's fall with VDD_PIX
* at 0 V stops the transient at ff_hot
xphotodiode pdn 0 light raikol_bench_pd_pixel
* the system's reference follows BIAS_EN on the live VDD only
vreference_on reference_on 0 PWL(0 0 {ts(1)} 0 {ts(1) + edge} {vdd * vdd_on} {ts(10)} {vdd * vdd_on}
+ {ts(10) + edge} 0)
xreference vdd 0 reference_on iref raikol_bench_reference
xchan vdd channel_pixel 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save i(vsupply) i(vpixel) i(vchannel_pixel) v(vdd) v(vdd_pix)
.save v(bias_en) v(pre) v(tx) v(en) v(rst_n) v(sel) v(shr) v(shs) v(xdrivers.rst_high)
.save v(xchan.xbias.enable_n) v(xchan.xbias.cascode_feed) v(xchan.nc) v(xchan.nb) v(xchan.floor)
.save v(xchan.xsink.clamp_drain) v(xchan.xbias.floor_tail)
.save v(xchan.xsh.midr) v(xchan.xsh.mids)
.save v(xchan.xpix.fd) v(xchan.col) v(xchan.pix) v(xchan.xpix.follower) v(xchan.xcol.idle) v(pdn)
.save v(xchan.vr) v(xchan.vs) v(outr) v(outs) v(xchan.xbuf.vd)
.options method=gear

.control
set num_threads=1
set states = ( power-down WAKE shutter RESET SAMPLE_R GAP TRANSFER SAMPLE_S HOLD READY/IDLE power-down )
let period = state_time
* worst of each pass: VDD_PIX's draw a column with VDD off (pass 0), forward bias (both)
let pixel_worst = -1e9
let forward = vector(2)
let forward[0] = -10
let forward[1] = -10
let pass = 0
while pass lt 2
  if pass eq 1
    alterparam vdd_on = 1
    alterparam pix_on = 0
  end
  reset
  let t_stop = 11 * period
  let t_step = period / 100
  tran 1n $&t_stop 0 $&t_step
  let column_share = i(vchannel_pixel) - (i(vpixel) + i(vchannel_pixel)) / 960
  let k = 0
  foreach name $states
    let t_start = k * period
    let t_late = t_start + period / 2
    let t_end = (k + 1) * period
    meas tran pixel_state avg column_share from=$&t_late to=$&t_end
    meas tran supply_state avg i(vsupply) from=$&t_late to=$&t_end
    let pixel_na = 1e9 * pixel_state
    let supply_na = -1e9 * supply_state
    let window = (time ge t_start) & (time le t_end)
    let worst = -10
    * p+ in a VDD n-well, p+ in a VDD_PIX n-well, n+ over the substrate
    foreach junction v(xchan.xbias.enable_n)-v(vdd) v(xchan.xbias.cascode_feed)-v(vdd) v(xchan.nc)-v(vdd) v(xchan.floor)-v(vdd) v(bias_en)-v(vdd) v(pre)-v(vdd) v(tx)-v(vdd) v(en)-v(vdd) v(xchan.xsh.midr)-v(vdd_pix) v(xchan.xsh.mids)-v(vdd_pix) v(xchan.xpix.fd)-v(vdd_pix) v(rst_n)-v(vdd_pix) v(sel)-v(vdd_pix) v(shr)-v(vdd_pix) v(shs)-v(vdd_pix) v(xdrivers.rst_high)-v(vdd_pix) -v(xchan.col) -v(xchan.pix) -v(xchan.xpix.follower) -v(xchan.xcol.idle) -v(pdn) -v(xchan.xpix.fd) -v(xchan.vr) -v(xchan.vs) -v(xchan.xsh.midr) -v(xchan.xsh.mids) -v(outr) -v(outs) -v(xchan.xbuf.vd) -v(xchan.nb) -v(xchan.nc) -v(xchan.floor) -v(xchan.xsink.clamp_drain) -v(xchan.xbias.floor_tail)
      let bias = $junction
      let peak = vecmax(bias * window - 10 * (1 - window))
      if peak gt worst
        let worst = peak
        set worst_junction = "$junction"
      end
    end
    echo "pass $&pass $name: VDD_PIX $&pixel_na nA a column, VDD $&supply_na nA, forward $&worst V at $worst_junction"
    if pass eq 0
      if pixel_na gt pixel_worst
        let pixel_worst = pixel_na
        set pixel_worst_state = "$name"
      end
    end
    if worst gt forward[pass]
      let forward[pass] = worst
      set forward_state_$&pass = "$name, $worst_junction"
    end
    let k = k + 1
  end
  let pass = pass + 1
end

echo "largest VDD_PIX draw with VDD off: $pixel_worst_state"
echo "largest forward bias with VDD off: $forward_state_0"
echo "largest forward bias with VDD_PIX off: $forward_state_1"
let row_vdd_off_pixel_na = pixel_worst
let row_vdd_off_forward_v = forward[0]
let row_pixel_off_forward_v = forward[1]
echo "row_vdd_off_pixel_na = $&row_vdd_off_pixel_na"
echo "row_vdd_off_forward_v = $&row_vdd_off_forward_v"
echo "row_pixel_off_forward_v = $&row_pixel_off_forward_v"
.endc
.end
