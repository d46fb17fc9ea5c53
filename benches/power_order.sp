Raikol supply order: VDD and VDD_PIX ramped up and down in either order, in power-down
.include spice/raikol_channel.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* The sequencer's inputs sit in power-down (every control input at 0 V), with vddd on from
* the start or at 0 V. Each supply ramps over 1 us; the second starts 2 us after the first
* has reached its level. Order A: VDD up at 1 us, VDD_PIX at 4 us, then VDD down at 8 us and
* VDD_PIX at 11 us. Order B swaps the two supplies. So each order holds one supply alone on
* the way up and the other on the way down.
* A junction between the domains is a p+ diffusion in an n-well of one supply on a net that
* the other can reach, or an n+ diffusion on such a net over the substrate. Forward bias is
* v(p+) - v(n-well), or -v(n+) for the substrate at VSS. Watched:
*   VDD n-well:     the sink's pfets (the clamp gate's feed, which the floor reference
*                   reaches from VDD_PIX) and the VDD-side kit buffers, whose inputs come
*                   from vddd
*   VDD_PIX n-well: the pixel's reset pfet (FD, which TX couples from VDD), the reset final
*                   stage and the row-select buffer (RST_N, SEL), the level shifter's output,
*                   and the sample-and-hold pull-ups (MIDR, MIDS: the natives tie them to COL
*                   and the hold nodes)
*   substrate:      every n+ node of the column path, the hold nodes and the outputs
* 0.3 V forward at 85 C passes ~1e-10 A/um2 through a kit n+/p junction (~e^(0.3/0.031)
* above its saturation current), below any cell's leakage and far from a parasitic bipolar's
* turn-on (~0.6 V).
* Power-down is printed too. A 1 us fall outruns the nodes held on their own capacitance (FD,
* RST_N on its row-line load, MIDR, the sink's enable_n), which then discharge through their
* own well's junction whichever supply falls first; that is no junction between the domains.
.param order_a = 1
.param digital_on = 1
.param t1 = 1u
.param t2 = 4u
.param t3 = 8u
.param t4 = 11u
.param ramp = 1u

vsupply vdd 0 PWL(0 0 {order_a ? t1 : t2} 0 {(order_a ? t1 : t2) + ramp} {vdd}
+ {order_a ? t3 : t4} {vdd} {(order_a ? t3 : t4) + ramp} 0 14u 0)
vpixel vdd_pix 0 PWL(0 0 {order_a ? t2 : t1} 0 {(order_a ? t2 : t1) + ramp} {vdd}
+ {order_a ? t4 : t3} {vdd} {(order_a ? t4 : t3) + ramp} 0 14u 0)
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

.save v(vdd) v(vdd_pix) v(xchan.xsh.midr) v(xchan.xsh.mids)
.save v(xchan.xbias.cascode_feed) v(xchan.floor) v(xchan.xbias.enable_n) v(bias_en) v(pre) v(tx) v(shr) v(shs) v(en)
.save v(xchan.xpix.fd) v(rst_n) v(sel) v(xdrivers.rst_high)
.save v(xchan.col) v(xchan.pix) v(xchan.xpix.follower) v(xchan.xcol.idle) v(pdn) v(xchan.vr)
.save v(xchan.vs) v(outr) v(outs) v(xchan.xbuf.vd) v(xchan.nb) v(xchan.nc)
.options method=gear

.control
set num_threads=1
* forward bias, V: power-up (0 to 7.5 us) and power-down (7.5 to 14 us), largest of four passes
let forward = vector(2)
let forward[0] = -1
let forward[1] = -1
let pass = 0
while pass lt 4
  if pass eq 1
    alterparam order_a = 0
  end
  if pass eq 2
    alterparam order_a = 1
    alterparam digital_on = 0
  end
  if pass eq 3
    alterparam order_a = 0
  end
  reset
  tran 2n 14u 0 10n
  let up = time lt 7.5u
  let down = time ge 7.5u
  * p+ in a VDD n-well, p+ in a VDD_PIX n-well, n+ over the substrate
  foreach junction v(xchan.xbias.cascode_feed)-v(vdd) v(xchan.floor)-v(vdd) v(xchan.xbias.enable_n)-v(vdd) v(bias_en)-v(vdd) v(pre)-v(vdd) v(tx)-v(vdd) v(shr)-v(vdd) v(shs)-v(vdd) v(en)-v(vdd) v(xchan.xsh.midr)-v(vdd_pix) v(xchan.xsh.mids)-v(vdd_pix) v(xchan.xpix.fd)-v(vdd_pix) v(rst_n)-v(vdd_pix) v(sel)-v(vdd_pix) v(xdrivers.rst_high)-v(vdd_pix) -v(xchan.col) -v(xchan.pix) -v(xchan.xpix.follower) -v(xchan.xcol.idle) -v(pdn) -v(xchan.xpix.fd) -v(xchan.vr) -v(xchan.vs) -v(xchan.xsh.midr) -v(xchan.xsh.mids) -v(outr) -v(outs) -v(xchan.xbuf.vd) -v(xchan.nb) -v(xchan.nc)
    let bias = $junction
    let peak_up = vecmax(bias * up - 10 * down)
    let peak_down = vecmax(bias * down - 10 * up)
    if peak_up gt forward[0]
      let forward[0] = peak_up
      set worst_up = "$junction, pass $&pass"
    end
    if peak_down gt forward[1]
      let forward[1] = peak_down
      set worst_down = "$junction, pass $&pass"
    end
  end
  let pass = pass + 1
end
echo "largest on power-up: $worst_up"
echo "largest on power-down: $worst_down"
let power_up_forward_v = forward[0]
let power_down_forward_v = forward[1]
echo "power_up_forward_v = $&power_up_forward_v"
echo "power_down_forward_v = $&power_down_forward_v"
.endc
.end
