Raikol whole channel with the sequencer's supply at the other end of its range
.param t_wake = 1u
* vddd at the other end of 1.62-1.98 V from VDD
.param digital = {vdd > 1.8 ? 1.62 : 1.98}
.include benches/common/sequenced.sp

.save v(vdd) v(vddd) v(shs) v(tx) v(adc_reset) v(adc_signal) v(xchan.xpix.fd) i(vsupply)
.options method=gear

.control
set num_threads=1
tran 1n 13.2u 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10

* steady dark row 3 and lit row 4, read late in the ADC window
let cds = vector(2)
let signal = vector(2)
let index = 0
while index lt 2
  let edge = index + 4
  meas tran t_hold when v(shs)=$&half fall=$&edge
  let t_read = t_hold + 360n
  let t_before = t_hold - 20n
  * FD's reset level 5 ns before TX starts to rise at the far column
  let tx_edge = index + 5
  meas tran t_tx when v(tx)=$&tenth rise=$&tx_edge
  let t_reset_level = t_tx - 5n
  meas tran out_reset find v(adc_reset) at=$&t_read
  meas tran out_signal find v(adc_signal) at=$&t_read
  meas tran fd_reset find v(xchan.xpix.fd) at=$&t_reset_level
  meas tran fd_signal find v(xchan.xpix.fd) at=$&t_before
  let cds[index] = out_reset - out_signal
  let signal[index] = fd_reset - fd_signal
  let index = index + 1
end
let cds_gain = (cds[1] - cds[0]) / (signal[1] - signal[0])
let cds_lit_mv = 1000 * cds[1]
let fd_signal_mv = 1000 * signal[1]
meas tran digital_level find v(vddd) at=1u
echo "cds_gain = $&cds_gain"
echo "cds_lit_mv = $&cds_lit_mv"
echo "fd_signal_mv = $&fd_signal_mv"
echo "digital_v = $&digital_level"
.endc
.end
