Raikol whole channel with its sequencer, from power-down
.param t_wake = 2u
.param digital = {vddd}
.include benches/common/sequenced.sp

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

.save v(vdd) v(wake) v(shs) v(adc_reset) v(adc_signal) v(xchan.xpix.fd) i(vsupply) i(vdigital)
.save i(v.xdrivers.vlines_vdd) i(v.xdrivers.vlines_pix)
.save v(outr_ref) v(outs_ref) v(xref.xpix.fd)
* the wake-up waveform for the datasheet's plots
.save v(bias_en) v(pre) v(rst_n) v(tx) v(sel) v(shr) v(ready) v(outr) v(outs)
.options method=gear

.control
set num_threads=1
tran 1n 14.2u 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10
let digital_half = v(wake)[length(v(wake)) - 1] / 2

* power-down, analog supply alone
meas tran supply_down avg i(vsupply) from=0.5u to=1.9u
meas tran digital_down avg i(vdigital) from=0.5u to=1.9u
let pd_current_na = -1e9 * supply_down
let digital_pd_current_na = -1e9 * digital_down

* reference frame
meas tran reference_r find v(outr_ref) at=7.75u
meas tran reference_s find v(outs_ref) at=7.75u
meas tran reference_fd_reset find v(xref.xpix.fd) at=4.22u
meas tran reference_fd_signal find v(xref.xpix.fd) at=7.43u
let cds_reference = reference_r - reference_s
let fd_reference = reference_fd_reset - reference_fd_signal

* each row: hold edge, the ADC's reads at 20, 50 and 90 % of its 400 ns READY window, FD signal
meas tran t_wake_in when v(wake)=$&digital_half rise=1
let hold = vector(5)
let cds = vector(5)
let spread = vector(5)
let error = vector(5)
let signal = vector(5)
let row = 0
while row lt 5
  let edge = row + 1
  meas tran t_hold when v(shs)=$&half fall=$&edge
  meas tran t_ready when v(ready)=$&digital_half rise=$&edge
  let t_early = t_ready + 80n
  let t_middle = t_ready + 200n
  let t_late = t_ready + 360n
  let t_before = t_hold - 20n
  * FD's reset level 5 ns before TX starts to rise at the far column
  let tx_edge = row + 2
  meas tran t_tx when v(tx)=$&tenth rise=$&tx_edge
  let t_reset_level = t_tx - 5n
  meas tran reset_early find v(adc_reset) at=$&t_early
  meas tran signal_early find v(adc_signal) at=$&t_early
  meas tran reset_middle find v(adc_reset) at=$&t_middle
  meas tran signal_middle find v(adc_signal) at=$&t_middle
  meas tran reset_late find v(adc_reset) at=$&t_late
  meas tran signal_late find v(adc_signal) at=$&t_late
  meas tran fd_reset find v(xchan.xpix.fd) at=$&t_reset_level
  meas tran fd_signal find v(xchan.xpix.fd) at=$&t_before
  let reads = vector(3)
  let reads[0] = reset_early - signal_early
  let reads[1] = reset_middle - signal_middle
  let reads[2] = reset_late - signal_late
  let hold[row] = t_hold
  let cds[row] = reads[2]
  let spread[row] = maximum(reads) - minimum(reads)
  let signal[row] = fd_reset - fd_signal
  let error[row] = maximum(abs(reads - cds_reference * signal[row] / fd_reference))
  let row = row + 1
end

* ADC reads: agreement inside the window, and the steady lit rows against the reference
* The bench photodiode's lag moves a row's FD signal by a few mV with the row before, so the
* reference's CDS is scaled to each row's own FD signal.
let adc_spread_mv = 1000 * maximum(spread)
let adc_error_mv = 1000 * max(error[2], error[4])

* wake-up: wake input to the hold edge of the first lit row within 1 mV of the reference
* When no lit row qualifies, the figure runs past the last row, to the next lit one.
let wake_us = 1e6 * (hold[4] + 2 * 45 * 50n - t_wake_in)
let row = 4
while row ge 0
  if error[row] lt 1m
    let wake_us = 1e6 * (hold[row] - t_wake_in)
  end
  let row = row - 2
end
let first_row_error_mv = 1000 * (cds[0] - cds_reference * signal[0] / fd_reference)

* active power over rows 2 and 3 (the reference has supplies of its own)
let t_from = hold[2]
let t_to = hold[4]
meas tran supply_active avg i(vsupply) from=$&t_from to=$&t_to
* the row and sample lines serve 960 columns: the channel carries 1/960 of their drivers' draw
meas tran lines_vdd avg i(v.xdrivers.vlines_vdd) from=$&t_from to=$&t_to
meas tran lines_pix avg i(v.xdrivers.vlines_pix) from=$&t_from to=$&t_to
let lines_active = lines_vdd + lines_pix
let power_uw = -1e6 * supply * (supply_active + lines_active * (1 - 1 / 960))

* gain: steady lit row against steady dark row
let cds_gain = (cds[4] - cds[3]) / (signal[4] - signal[3])
let cds_lit_mv = 1000 * cds[4]
let cds_dark_mv = 1000 * cds[3]
let cds_reference_mv = 1000 * cds_reference
let fd_signal_mv = 1000 * signal[4]
let fd_first_mv = 1000 * signal[0]
let fd_reference_mv = 1000 * fd_reference

echo "pd_current_na = $&pd_current_na"
echo "digital_pd_current_na = $&digital_pd_current_na"
echo "power_uw = $&power_uw"
echo "wake_us = $&wake_us"
echo "first_row_error_mv = $&first_row_error_mv"
echo "adc_spread_mv = $&adc_spread_mv"
echo "adc_error_mv = $&adc_error_mv"
echo "cds_gain = $&cds_gain"
echo "cds_lit_mv = $&cds_lit_mv"
echo "cds_dark_mv = $&cds_dark_mv"
echo "cds_reference_mv = $&cds_reference_mv"
echo "fd_signal_mv = $&fd_signal_mv"
echo "fd_first_mv = $&fd_first_mv"
echo "fd_reference_mv = $&fd_reference_mv"

* waveform for doc/datasheet_plots.py: the sequencer's lines at the channel and the two outputs
set wr_singlescale
set wr_vecnames
wrdata wake.txt wake bias_en pre rst_n tx sel shr shs ready outr outs
.endc
.end
