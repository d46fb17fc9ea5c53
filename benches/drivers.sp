Raikol control lines: edges at the far column and the RST_N release
.include benches/common/drivers.sp

* The kit buffers, the kit level shifter and raikol_rowdrv drive the row and sample lines of
* benches/common/drivers.sp; the edges are read where the channel sits, at the far end. The
* RST_N release (RST_N rising) is slowed so the reset pfet's channel charge returns to VDD.

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* every line pulsed once, 2 ns edges through 1 kohm
vpulse_in pulse_src 0 PWL(0 0 100n 0 102n {vddd} 600n {vddd} 602n 0)
rsel_in pulse_src sel_in 1k
rrst_in pulse_src rst_in 1k
rtx_in pulse_src tx_in 1k
rshr_in pulse_src shr_in 1k
rshs_in pulse_src shs_in 1k
vidle idle 0 0
xdrivers vdd vdd_pix vddd 0 idle idle rst_in tx_in sel_in shr_in shs_in idle
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* the channel's own reset pfet, with its floating diffusion
xreset fd rst_n vdd_pix vdd_pix sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd fd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2

.save v(vdd) v(rst_n) v(sel) v(tx) v(shr) v(shs)
.control
set num_threads=1
tran 0.2n 1200n
let supply = v(vdd)[0]
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let half = 0.5 * supply
* RST_N: on (falling) at the request, released (rising) at its end
meas tran t_on when v(rst_n)=$&half fall=1
meas tran t_release_start when v(rst_n)=$&low_level rise=1
meas tran t_release_end when v(rst_n)=$&high_level rise=1
meas tran t_on_start when v(rst_n)=$&high_level fall=1
meas tran t_on_end when v(rst_n)=$&low_level fall=1
let release_ns = 1e9 * (t_release_end - t_release_start)
let reset_on_ns = 1e9 * (t_on - 101n)
let rst_n_fall_ns = 1e9 * (t_on_end - t_on_start)
echo "release_ns = $&release_ns"
echo "reset_on_ns = $&reset_on_ns"
echo "rst_n_fall_ns = $&rst_n_fall_ns"
* the other lines, 10-90 % both ways; the larger is the line's edge
meas tran sel_rise_start when v(sel)=$&low_level rise=1
meas tran sel_rise_end when v(sel)=$&high_level rise=1
meas tran sel_fall_start when v(sel)=$&high_level fall=1
meas tran sel_fall_end when v(sel)=$&low_level fall=1
let sel_rise_ns = 1e9 * (sel_rise_end - sel_rise_start)
let sel_fall_ns = 1e9 * (sel_fall_end - sel_fall_start)
let sel_edge_ns = sel_rise_ns > sel_fall_ns ? sel_rise_ns : sel_fall_ns
echo "sel_edge_ns = $&sel_edge_ns"
meas tran tx_rise_start when v(tx)=$&low_level rise=1
meas tran tx_rise_end when v(tx)=$&high_level rise=1
meas tran tx_fall_start when v(tx)=$&high_level fall=1
meas tran tx_fall_end when v(tx)=$&low_level fall=1
let tx_rise_ns = 1e9 * (tx_rise_end - tx_rise_start)
let tx_fall_ns = 1e9 * (tx_fall_end - tx_fall_start)
let tx_edge_ns = tx_rise_ns > tx_fall_ns ? tx_rise_ns : tx_fall_ns
echo "tx_edge_ns = $&tx_edge_ns"
meas tran shr_rise_start when v(shr)=$&low_level rise=1
meas tran shr_rise_end when v(shr)=$&high_level rise=1
meas tran shr_fall_start when v(shr)=$&high_level fall=1
meas tran shr_fall_end when v(shr)=$&low_level fall=1
let shr_rise_ns = 1e9 * (shr_rise_end - shr_rise_start)
let shr_fall_ns = 1e9 * (shr_fall_end - shr_fall_start)
let shr_edge_ns = shr_rise_ns > shr_fall_ns ? shr_rise_ns : shr_fall_ns
echo "shr_edge_ns = $&shr_edge_ns"
meas tran shs_rise_start when v(shs)=$&low_level rise=1
meas tran shs_rise_end when v(shs)=$&high_level rise=1
meas tran shs_fall_start when v(shs)=$&high_level fall=1
meas tran shs_fall_end when v(shs)=$&low_level fall=1
let shs_rise_ns = 1e9 * (shs_rise_end - shs_rise_start)
let shs_fall_ns = 1e9 * (shs_fall_end - shs_fall_start)
let shs_edge_ns = shs_rise_ns > shs_fall_ns ? shs_rise_ns : shs_fall_ns
echo "shs_edge_ns = $&shs_edge_ns"
let rst_n_edge_ns = release_ns > rst_n_fall_ns ? release_ns : rst_n_fall_ns
echo "rst_n_edge_ns = $&rst_n_edge_ns"
.endc
.end
