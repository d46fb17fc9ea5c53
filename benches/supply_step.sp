Raikol supply rejection: VDD and VDD_PIX steps between the two hold edges
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* A dark frame, then a lit frame (a 342 to 491 mV column step over the corners), in the
* readout bench's order. In each frame a supply steps up 20 mV with a 5 ns ramp after the
* reset sample has held (SHR falls at 1.0 / 3.7 us) and 0.3 us after the transfer, so the
* signal sample tracks it for 0.5 us before it holds (SHS falls at 2.05 / 4.75 us, 1.05 us
* after SHR as in the sequencer's row). The outputs are read 0.4 us later on their 1 pF loads,
* and the supply steps back 50 ns after the read. Passes: no step (the reference), VDD with
* VDD_PIX quiet, VDD_PIX with VDD quiet, and VDD after both holds (what reaches the CDS output
* without passing through a sample). The drivers and the bench reference sit on the supplies
* that benches/common/drivers.sp and the system give them: SEL, RST_N, SHR and SHS on VDD_PIX,
* the other lines and IREF's mirror on VDD.
.param light = 1.1
.param vdd_step = 0
.param pix_step = 0
* step start in each frame: between the holds, or (late) after both
.param step_a = 1.55u
.param step_b = 4.25u
.param ramp = 5n

* supplies: VDD and VDD_PIX from separate sources, each measured apart
vsupply vdd 0 PWL(0 {vdd} {step_a} {vdd} {step_a + ramp} {vdd + vdd_step}
+ 2.5u {vdd + vdd_step} {2.5u + ramp} {vdd}
+ {step_b} {vdd} {step_b + ramp} {vdd + vdd_step} 5.2u {vdd + vdd_step})
vpixel vdd_pix 0 PWL(0 {vdd} {step_a} {vdd} {step_a + ramp} {vdd + pix_step}
+ 2.5u {vdd + pix_step} {2.5u + ramp} {vdd}
+ {step_b} {vdd} {step_b + ramp} {vdd + pix_step} 5.2u {vdd + pix_step})
vdigital vddd 0 {vddd}

* bench reference on VDD, on throughout
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* sequence, 2 ns edges through 1 kohm into the drivers
* photodiode reset, then frame A (dark) and frame B (lit), SEL high throughout
* TX rises one 50 ns cycle after SHR falls, as the sequencer does it
vbias_in bias_src 0 PWL(0 0 20n 0 22n {vddd})
vpre_in pre_src 0 0
vsel_in sel_src 0 PWL(0 0 300n 0 302n {vddd})
vrst_in rst_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 300n 0 302n {vddd} 500n {vddd} 502n 0
+ 3000n 0 3002n {vddd} 3200n {vddd} 3202n 0)
vtx_in tx_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 1050n 0 1052n {vddd} 1250n {vddd} 1252n 0
+ 3750n 0 3752n {vddd} 3950n {vddd} 3952n 0)
vshr_in shr_src 0 PWL(0 0 300n 0 302n {vddd} 1000n {vddd} 1002n 0
+ 3000n 0 3002n {vddd} 3700n {vddd} 3702n 0)
vshs_in shs_src 0 PWL(0 0 1050n 0 1052n {vddd} 2050n {vddd} 2052n 0
+ 3750n 0 3752n {vddd} 4750n {vddd} 4752n 0)
rbias_in bias_src bias_in 1k
ren_in bias_src en_in 1k
rpre_in pre_src pre_in 1k
rsel_in sel_src sel_in 1k
rrst_in rst_src rst_in 1k
rtx_in tx_src tx_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light, handed over inside frame B's transfer, 60 ns after TX rises, when the slowest TX edge
* at the far column has opened the transfer gate
vlight light 0 PWL(0 0 3810n 0 3812n {light} 3830n {light} 3832n 0)
xphotodiode pdn 0 light raikol_bench_pd

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

.save v(outr) v(outs) v(xchan.col)
.options method=gear

.control
set num_threads=1
* pass 0: no step; 1: VDD; 2: VDD_PIX; 3: VDD after both holds
* Every pass keeps the same fixed 1 ns maximum step: against 0.5 ns the CDS shifts moved
* 0.0001 mV and the rejections 0.1 % (ss_cold).
let step_v = 0.02
let cds = vector(8)
let column_step_mv = vector(1)
let pass = 0
while pass lt 4
  if pass eq 1
    alterparam vdd_step = 20m
  end
  if pass eq 2
    alterparam vdd_step = 0
    alterparam pix_step = 20m
  end
  if pass eq 3
    alterparam pix_step = 0
    alterparam vdd_step = 20m
    alterparam step_a = 2.2u
    alterparam step_b = 4.9u
  end
  reset
  tran 1n 5.2u 0 1n
  meas tran dark_r find v(outr) at=2.45u
  meas tran dark_s find v(outs) at=2.45u
  meas tran lit_r find v(outr) at=5.15u
  meas tran lit_s find v(outs) at=5.15u
  meas tran col_reset find v(xchan.col) at=3.69u
  meas tran col_signal find v(xchan.col) at=4.74u
  let cds[2 * pass] = dark_r - dark_s
  let cds[2 * pass + 1] = lit_r - lit_s
  if pass eq 0
    let column_step_mv[0] = 1000 * (col_reset - col_signal)
  end
  let pass = pass + 1
end

* CDS shift against the reference pass, mV
let vdd_dark_mv = 1000 * (cds[2] - cds[0])
let vdd_lit_mv = 1000 * (cds[3] - cds[1])
let pix_dark_mv = 1000 * (cds[4] - cds[0])
let pix_lit_mv = 1000 * (cds[5] - cds[1])
let late_dark_mv = 1000 * (cds[6] - cds[0])
let late_lit_mv = 1000 * (cds[7] - cds[1])
* worse of dark and lit, signed
let vdd_cds_shift_mv = vdd_dark_mv
if abs(vdd_lit_mv) gt abs(vdd_dark_mv)
  let vdd_cds_shift_mv = vdd_lit_mv
end
let pix_cds_shift_mv = pix_dark_mv
if abs(pix_lit_mv) gt abs(pix_dark_mv)
  let pix_cds_shift_mv = pix_lit_mv
end
let vdd_after_holds_mv = late_dark_mv
if abs(late_lit_mv) gt abs(late_dark_mv)
  let vdd_after_holds_mv = late_lit_mv
end
* rejection: CDS shift per volt of step
let vdd_rejection = vdd_cds_shift_mv / (1000 * step_v)
let vdd_pix_rejection = pix_cds_shift_mv / (1000 * step_v)
let vdd_pix_rejection_dark = pix_dark_mv / (1000 * step_v)
let vdd_pix_rejection_lit = pix_lit_mv / (1000 * step_v)

echo "vdd_dark_mv = $&vdd_dark_mv"
echo "vdd_lit_mv = $&vdd_lit_mv"
echo "vdd_cds_shift_mv = $&vdd_cds_shift_mv"
echo "vdd_rejection = $&vdd_rejection"
echo "pix_dark_mv = $&pix_dark_mv"
echo "pix_lit_mv = $&pix_lit_mv"
echo "vdd_pix_rejection = $&vdd_pix_rejection"
echo "vdd_pix_rejection_dark = $&vdd_pix_rejection_dark"
echo "vdd_pix_rejection_lit = $&vdd_pix_rejection_lit"
echo "vdd_after_holds_mv = $&vdd_after_holds_mv"
echo "column_step_mv = $&column_step_mv"
.endc
.end
