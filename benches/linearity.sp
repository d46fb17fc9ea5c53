Raikol linearity: CDS output against the floating-diffusion signal
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* Twelve frames of 2.25 us: two that settle the photodiode and the bias, then floating-diffusion
* signals of 0, 25, 50 and 100 to 400 mV in 50 mV steps. frames.txt goes to raikol.linearity.
.param light_full = 0.97
.param trial = 0

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* frame controls in the sequencer's order and counts (README, readout sequence): RESET 4
* cycles, SAMPLE_R 10, the idle GAP cycle, TRANSFER 4, SAMPLE_S 16, HOLD 1 with SEL still high,
* READY 8, IDLE 1; 45 cycles of 50 ns a frame. 2 ns edges through 1 kohm into the drivers.
vbias_in bias_src 0 {vddd}
ven_in en_src 0 {vddd}
vpre_in pre_src 0 0
vsel_in sel_src 0 PULSE(0 {vddd} 0.1u 2n 2n 1.8u 2.25u)
vrst_in rst_src 0 PULSE(0 {vddd} 0.1u 2n 2n 0.2u 2.25u)
vshr_in shr_src 0 PULSE(0 {vddd} 0.1u 2n 2n 0.7u 2.25u)
vtx_in tx_src 0 PULSE(0 {vddd} 0.85u 2n 2n 0.2u 2.25u)
vshs_in shs_src 0 PULSE(0 {vddd} 0.85u 2n 2n 1.0u 2.25u)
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

* light, handed over inside each transfer, 60 ns after TX rises, when the slowest TX edge at
* the far column has opened the transfer gate
vlight light 0 PWL(0 0
+ 5.410u 0 5.412u {0.0000*light_full} 5.430u {0.0000*light_full} 5.432u 0
+ 7.660u 0 7.662u {(0.0595+0.8929*trial)*light_full} 7.680u {(0.0595+0.8929*trial)*light_full} 7.682u 0
+ 9.910u 0 9.912u {0.1190*light_full} 9.930u {0.1190*light_full} 9.932u 0
+ 12.160u 0 12.162u {0.2381*light_full} 12.180u {0.2381*light_full} 12.182u 0
+ 14.410u 0 14.412u {0.3571*light_full} 14.430u {0.3571*light_full} 14.432u 0
+ 16.660u 0 16.662u {0.4762*light_full} 16.680u {0.4762*light_full} 16.682u 0
+ 18.910u 0 18.912u {0.5952*light_full} 18.930u {0.5952*light_full} 18.932u 0
+ 21.160u 0 21.162u {0.7143*light_full} 21.180u {0.7143*light_full} 21.182u 0
+ 23.410u 0 23.412u {0.8333*light_full} 23.430u {0.8333*light_full} 23.432u 0
+ 25.660u 0 25.662u {0.9524*light_full} 25.680u {0.9524*light_full} 25.682u 0)
xphotodiode pdn 0 light raikol_bench_pd

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

.save v(outr) v(outs) v(xchan.xpix.fd)
.options method=gear

.control
set num_threads=1
* a short first pass whose third frame takes the last frame's light, then the whole record with
* the light scaled so the last frame's floating-diffusion signal is 405 mV
alterparam trial = 1
reset
tran 1n 8.7u 0 2n
meas tran trial_reset find v(xchan.xpix.fd) at=7.53u
meas tran trial_signal find v(xchan.xpix.fd) at=8.58u
let light_scaled = 0.97 * 0.405 / (trial_reset - trial_signal)
alterparam light_full = $&light_scaled
alterparam trial = 0
reset
tran 1n 27.1u 0 2n
echo "frame signal output" > frames.txt
* FD just before each hold edge; the outputs late in the ADC's READY window (90 %)
let held_reset = vector(10)
let frame = 2
while frame le 11
  let start = 0.1u + 2.25u * frame
  let t_reset = start + 0.68u
  let t_signal = start + 1.73u
  let t_output = start + 2.16u
  meas tran fd_reset find v(xchan.xpix.fd) at=$&t_reset
  meas tran fd_signal find v(xchan.xpix.fd) at=$&t_signal
  meas tran out_reset find v(outr) at=$&t_output
  meas tran out_signal find v(outs) at=$&t_output
  let signal = fd_reset - fd_signal
  let output = out_reset - out_signal
  echo "$&frame $&signal $&output" >> frames.txt
  let held_reset[frame - 2] = out_reset
  let frame = frame + 1
end
* the held reset output over the frames: with the idle cycle, no frame's transfer reaches it
let reset_spread_mv = 1000 * (maximum(held_reset) - minimum(held_reset))
echo "reset_spread_mv = $&reset_spread_mv"
.endc
.end
