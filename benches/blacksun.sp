Raikol black sun: a saturated frame with overflow onto the floating diffusion
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* A photodiode reset and a dark frame, then the measured frame in the sequencer's order: reset
* (4 cycles of 50 ns) and reset sample (10 more), an idle cycle, transfer (4) and signal sample
* (16 more), the ADC's read 360 ns after the hold edge; SEL falls one cycle after SHS. The
* transfer hands over a full packet, 400 mV on FD between the two samples (the 400 mV pixel of
* the over-range bench and of design review R13), scaled from a trial pass as the readout bench
* scales its light. The photodiode carries the pixel's own junction. In very strong light it
* fills and spills: the bench fills it after the dark frame and then draws the sun's
* photocurrent out of it, and what the full photodiode cannot hold spills over the closed
* transfer gate onto FD from the moment the reset ends. One pass for each photocurrent, then one
* without and with the clamp's gate held off by a bench resistor, for the clamp's share of the
* reset sample. A list in the control variable blacksun_currents (set in .spiceinit) replaces
* the sweep, as the mismatch set does.
.param light = 1.1
.param overflow = 0
.param fill = 0
.param r_clamp_off = 1e12

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference, on throughout
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* sequence, 2 ns edges through 1 kohm into the drivers
vbias_in bias_src 0 PWL(0 0 20n 0 22n {vddd})
ven_in en_src 0 PWL(0 0 20n 0 22n {vddd})
vpre_in pre_src 0 0
vsel_in sel_src 0 PWL(0 0 300n 0 302n {vddd} 2100n {vddd} 2102n 0
+ 2500n 0 2502n {vddd} 4300n {vddd} 4302n 0)
vrst_in rst_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 300n 0 302n {vddd} 500n {vddd} 502n 0
+ 2500n 0 2502n {vddd} 2700n {vddd} 2702n 0)
vtx_in tx_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 1050n 0 1052n {vddd} 1250n {vddd} 1252n 0
+ 3250n 0 3252n {vddd} 3450n {vddd} 3452n 0)
vshr_in shr_src 0 PWL(0 0 300n 0 302n {vddd} 1000n {vddd} 1002n 0
+ 2500n 0 2502n {vddd} 3200n {vddd} 3202n 0)
vshs_in shs_src 0 PWL(0 0 1050n 0 1052n {vddd} 2050n {vddd} 2052n 0
+ 3250n 0 3252n {vddd} 4250n {vddd} 4252n 0)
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

* light: the measured frame's packet, handed over inside its transfer, 60 ns after TX rises, when
* the slowest TX edge at the far column has opened the transfer gate
vlight light 0 PWL(0 0 3310n 0 3312n {light} 3330n {light} 3332n 0)
xphotodiode pdn 0 light raikol_bench_pd_pixel

* sun: 1 uA for 1 us after the dark frame's transfer fills the photodiode to its full level,
* taken as 0.1 V, and the photocurrent runs on from then. Once the photodiode is full its
* photocurrent spills onto FD, until FD is as full.
vsun_fill sun_fill 0 PWL(0 0 1300n 0 1302n 1 2300n 1 2302n 0)
vsun_on sun_on 0 PWL(0 0 1300n 0 1302n 1)
bsun pdn 0 I = ({fill} * v(sun_fill) + {overflow} * v(sun_on)) * 0.5 * (1 + tanh((v(pdn) - 0.1) / 0.03))
bspill xchan.xpix.fd 0 I = ({fill} * v(sun_fill) + {overflow} * v(sun_on))
+ * 0.5 * (1 - tanh((v(pdn) - 0.1) / 0.03)) * 0.5 * (1 + tanh((v(xchan.xpix.fd) - 0.1) / 0.03))

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

* bench only: holds the clamp's gate at VSS in the last pass (1e12 ohm otherwise)
rclamp_off xchan.floor 0 {r_clamp_off}

.save v(vdd) v(shr) v(shs) v(outr) v(outs) v(xchan.col) v(xchan.xpix.fd) v(xchan.floor)
.save i(vsupply) i(vpixel) v(pdn)
.options method=gear

.control
set num_threads=1
* 2 ns maximum step: against 1 ns the margins moved 0.05 mV and the clamp's share 0.002 mV
* (ss_hot)

* trial pass at the light above, then the light scaled to 400 mV on FD between the samples
tran 2n 4.7u 0 2n
let half = v(vdd)[0] / 2
set half = $&half
meas tran trial_open when v(shr)=$half fall=2
meas tran trial_hold when v(shs)=$half fall=2
let t_trial_reset = trial_open - 20n
let t_trial_signal = trial_hold - 20n
meas tran trial_reset find v(xchan.xpix.fd) at=$&t_trial_reset
meas tran trial_signal find v(xchan.xpix.fd) at=$&t_trial_signal
let light_scaled = 1.1 * 0.4 / (trial_reset - trial_signal)
set light_scaled = $&light_scaled
alterparam light = $light_scaled

* one pass for each photocurrent, the first without; a last pass without, the clamp's gate held
* off
if $?blacksun_currents
  set currents = ( $blacksun_currents )
else
  set currents = ( 0 1n 3n 10n 30n 100n 300n 1u )
end
set count = 0
foreach current $currents
  let next = $count + 1
  set count = $&next
end
set cds_list = ( )
set column_list = ( )
set hold_list = ( )
set pass = 0
foreach current $currents off
  if $pass lt $count
    alterparam overflow = $current
    let sun = $current
    let sun_na = 1e9 * sun
    set sun_na = $&sun_na
    if sun gt 0
      alterparam fill = 1u
    else
      alterparam fill = 0
    end
  else
    alterparam overflow = 0
    alterparam fill = 0
    alterparam r_clamp_off = 1k
  end
  reset
  tran 2n 4.7u 0 2n
  meas tran t_open when v(shr)=$half fall=2
  meas tran t_hold when v(shs)=$half fall=2
  let t_read = t_hold + 360n
  let t_reset_level = t_open - 20n
  meas tran read_reset find v(outr) at=$&t_read
  meas tran read_signal find v(outs) at=$&t_read
  meas tran column_level find v(xchan.col) at=$&t_reset_level
  set hold_list = ( $hold_list $&t_hold )
  if $pass lt $count
    let cds_now = read_reset - read_signal
    let cds_print = 1000 * cds_now
    echo "sun_na_$pass = $sun_na"
    echo "cds_mv_$pass = $&cds_print"
    set cds_list = ( $cds_list $&cds_now )
    set column_list = ( $column_list $&column_level )
  else
    set held_off = $&read_reset
  end
  if $pass eq 0
    set held_0 = $&read_reset
    * the saturated frame's steps between the samples, on FD and on the column
    let t_signal_level = t_hold - 20n
    meas tran fd_reset find v(xchan.xpix.fd) at=$&t_reset_level
    meas tran fd_signal find v(xchan.xpix.fd) at=$&t_signal_level
    meas tran column_signal find v(xchan.col) at=$&t_signal_level
    let fd_step = 1000 * (fd_reset - fd_signal)
    let column_step = 1000 * (column_level - column_signal)
    set fd_step_mv = $&fd_step
    set column_step_mv = $&column_step
    * the clamp's current: supply current from VDD alone (the pixel supply apart), late in the
    * measured frame's reset sample (clamp on) against late in the dark frame's signal sample
    * (clamp off). In both, each hold node and output stands at a dark level. In schematic
    * runs this read 0.6 to 2.2 nA above the clamp's own drain current.
    meas tran dark_hold when v(shs)=$half fall=1
    let vdd_alone = -i(vsupply) + i(vpixel)
    let t_a0 = t_open - 120n
    let t_a1 = t_open - 20n
    let t_b0 = dark_hold - 120n
    let t_b1 = dark_hold - 20n
    meas tran supply_reset avg vdd_alone from=$&t_a0 to=$&t_a1
    meas tran supply_signal avg vdd_alone from=$&t_b0 to=$&t_b1
    meas tran gate_level find v(xchan.floor) at=$&t_reset_level
    let clamp_na = 1e9 * (supply_reset - supply_signal)
    set clamp_na = $&clamp_na
    set clamp_gate_v = $&gate_level
  end
  let next = $pass + 1
  set pass = $&next
end

compose cds values $cds_list
compose column values $column_list
compose hold values $hold_list
* every pass reads the same row: a failed measure would keep its old value
let hold_spread_ns = 1e9 * (maximum(hold) - minimum(hold))

* the least gain of a sunlit frame over the same frame without the sun, and the least step
* from one photocurrent to the next in the list (printed: the CDS may fall again as the sun
* grows, as long as it stays above the frame without)
let over = vector($count - 1)
let steps = vector($count - 1)
let k = 1
while k lt $count
  let over[k - 1] = cds[k] - cds[0]
  let steps[k - 1] = cds[k] - cds[k - 1]
  let k = k + 1
end
let cds_margin_mv = 1000 * minimum(over)
let cds_step_mv = 1000 * minimum(steps)
* the floor: the column that the clamp holds at the end of the reset sample under the
* largest photocurrent, and its margin below the normal reset level
let reset_column_v = column[0]
let floor_v = column[$count - 1]
let floor_margin_mv = 1000 * (reset_column_v - floor_v)
let clamp_gate_v = $clamp_gate_v
let clamp_na = $clamp_na
let clamp_reset_shift_mv = 1000 * ($held_0 - $held_off)

echo "light_scaled = $light_scaled"
echo "hold_spread_ns = $&hold_spread_ns"
echo "fd_step_mv = $fd_step_mv"
echo "column_step_mv = $column_step_mv"
echo "cds_margin_mv = $&cds_margin_mv"
echo "cds_step_mv = $&cds_step_mv"
echo "reset_column_v = $&reset_column_v"
echo "floor_v = $&floor_v"
echo "floor_margin_mv = $&floor_margin_mv"
echo "clamp_gate_v = $&clamp_gate_v"
echo "clamp_na = $&clamp_na"
echo "clamp_reset_shift_mv = $&clamp_reset_shift_mv"
.endc
.end
