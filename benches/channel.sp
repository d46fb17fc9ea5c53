Raikol whole channel with its sequencer, from power-down
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* The channel starts powered down with the column floated up. wake rises at 2 us; the
* sequencer (Icarus through d_cosim, 20 MHz bench clock) wakes the bias, precharges the column,
* empties the photodiode and reads five rows: four lit alike, then a dark one.
.param light = 1.0
.param t_wake = 2u
.param t_frame = 1.75u
* the clock edge after wake, then 3 cycles of precharge before the shutter and 12 of bias wait
.param t_shutter = {t_wake + 25n + 0.15u}
.param t_first = {t_wake + 25n + 0.6u}

* supplies, measured apart
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* bench reference follows wake
vwake_bench wake_bench 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {vdd})
xreference vdd 0 wake_bench iref raikol_bench_reference

* clock and controls of the sequencer, 2 ns edges through 1 kohm
vclock clock_src 0 PULSE(0 {vddd} 25n 2n 2n 23n 50n)
vreset reset_src 0 PWL(0 0 100n 0 102n {vddd})
vwake wake_src 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {vddd})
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
.model threshold adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p
asequencer [dwake dreset dclock] [dready den dshs dshr dsel dtx drst dpre dbias] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/raikol_sequencer.vvp"]
adrive [dbias dpre drst dtx dsel dshr dshs den dready] [bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in ready] level
.model level dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xdrivers vdd vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light: a packet inside the wake-up shutter's transfer and each lit row's, none in the fifth
* The shutter dumps what the photodiode gathered before wake-up, so the first row starts
* from the same photodiode state as every later one.
vlight light 0 PWL(0 0
+ {t_shutter + 5n} 0 {t_shutter + 7n} {light} {t_shutter + 25n} {light} {t_shutter + 27n} 0
+ {t_first + 0.705u} 0 {t_first + 0.707u} {light} {t_first + 0.725u} {light} {t_first + 0.727u} 0
+ {t_first + t_frame + 0.705u} 0 {t_first + t_frame + 0.707u} {light}
+ {t_first + t_frame + 0.725u} {light} {t_first + t_frame + 0.727u} 0
+ {t_first + 2 * t_frame + 0.705u} 0 {t_first + 2 * t_frame + 0.707u} {light}
+ {t_first + 2 * t_frame + 0.725u} {light} {t_first + 2 * t_frame + 0.727u} 0
+ {t_first + 3 * t_frame + 0.705u} 0 {t_first + 3 * t_frame + 0.707u} {light}
+ {t_first + 3 * t_frame + 0.725u} {light} {t_first + 3 * t_frame + 0.727u} 0)
xphotodiode pdn 0 light raikol_bench_pd

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

* The floating column settles near 0.3 V after a long power-down. It starts at VDD here, the
* highest level a shorter one can leave, so the precharge has the most to pull down.
.ic v(xchan.col)={vdd}

.save v(vdd) v(outr) v(outs) v(shs) v(bias_en) v(xchan.xpix.fd) i(vsupply) i(vdigital)
.options method=gear

.control
set num_threads=1
tran 1n 11.5u 0 2n
let supply = v(vdd)[0]
let half = supply / 2

* power-down, analog supply alone
meas tran supply_down avg i(vsupply) from=0.5u to=1.9u
meas tran digital_down avg i(vdigital) from=0.5u to=1.9u
let pd_current_na = -1e9 * supply_down
let digital_pd_current_na = -1e9 * digital_down

* CDS output of each row at the end of its ready cycle, before the next reset sample opens
meas tran t_bias when v(bias_en)=$&half rise=1
let cds = vector(5)
let hold = vector(5)
let signal = vector(5)
let row = 0
while row lt 5
  let edge = row + 1
  meas tran t_hold when v(shs)=$&half fall=$&edge
  let t_read = t_hold + 45n
  let t_before = t_hold - 20n
  let t_reset_sample = t_hold - 1.02u
  meas tran out_reset find v(outr) at=$&t_read
  meas tran out_signal find v(outs) at=$&t_read
  meas tran fd_reset find v(xchan.xpix.fd) at=$&t_reset_sample
  meas tran fd_signal find v(xchan.xpix.fd) at=$&t_before
  let cds[row] = out_reset - out_signal
  let hold[row] = t_hold
  let signal[row] = fd_reset - fd_signal
  let row = row + 1
end

* active power over rows 2 and 3, reference included
let t_from = hold[0]
let t_to = hold[2]
meas tran supply_active avg i(vsupply) from=$&t_from to=$&t_to
let power_uw = -1e6 * supply * supply_active

* wake-up: bias enable to the hold edge of the first row within 1 mV of a steady one
let steady = cds[3]
let wake_us = 1e6 * (hold[3] - t_bias)
let row = 2
while row ge 0
  if abs(cds[row] - steady) lt 1m
    let wake_us = 1e6 * (hold[row] - t_bias)
  else
    break
  end
  let row = row - 1
end

* gain against the dark row
let cds_gain = (cds[3] - cds[4]) / (signal[3] - signal[4])
let cds_lit_mv = 1000 * cds[3]
let cds_dark_mv = 1000 * cds[4]
let fd_signal_mv = 1000 * signal[3]
let first_row_error_mv = 1000 * (cds[0] - steady)

echo "pd_current_na = $&pd_current_na"
echo "digital_pd_current_na = $&digital_pd_current_na"
echo "power_uw = $&power_uw"
echo "wake_us = $&wake_us"
echo "cds_gain = $&cds_gain"
echo "cds_lit_mv = $&cds_lit_mv"
echo "cds_dark_mv = $&cds_dark_mv"
echo "fd_signal_mv = $&fd_signal_mv"
echo "first_row_error_mv = $&first_row_error_mv"
.endc
.end
