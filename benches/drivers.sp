Raikol reset-line driver: release edge of RST_N
.include benches/common/drivers.sp

* The kit buffer, the kit level shifter and raikol_rowdrv drive a reset pfet the size of the
* pixel's. The release (RST_N rising) is slowed so the pfet's channel charge returns to VDD.

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* reset request, 2 ns edges through 1 kohm
vreset_in reset_src 0 PWL(0 0 100n 0 102n {vddd} 400n {vddd} 402n 0)
rreset_in reset_src rst_in 1k
vidle idle 0 0
xdrivers vdd vdd_pix vddd 0 idle idle rst_in idle idle idle idle idle
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* reset pfet of the pixel, with its floating diffusion
xreset fd rst_n vdd_pix vdd_pix sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd fd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2

.save v(vdd) v(rst_n)
.control
set num_threads=1
tran 0.5n 800n
let supply = v(vdd)[0]
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let half = 0.5 * supply
meas tran t_on when v(rst_n)=$&half fall=1
meas tran t_release_start when v(rst_n)=$&low_level rise=1
meas tran t_release_end when v(rst_n)=$&high_level rise=1
let release_ns = 1e9 * (t_release_end - t_release_start)
let reset_on_ns = 1e9 * (t_on - 101n)
echo "release_ns = $&release_ns"
echo "reset_on_ns = $&reset_on_ns"
.endc
.end
