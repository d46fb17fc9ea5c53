Raikol column operating point: conductance and capacitance at the sink
.include spice/raikol_channel.sp
.include benches/common/reference.sp

* The settling budget and the behavioural model take gm and C at the column bottom (BOT,
* the net COL of the channel) with the pixel selected at the signal level and the signal
* switch tracking. A small AC current into COL gives the admittance g + jwC, read at
* 1 MHz, near the settling band: below ~100 kHz the resistor that holds the floating
* diffusion stops it following the column through the follower's gate, which it does in
* the real circuit.

* supplies
vsupply vdd 0 {vdd}

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* static controls through 1 kohm
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
renable control_high en 1k
rselect control_high sel 1k
rsample_signal control_high shs 1k
rsample_reset control_low shr 1k
rreset control_high rst_n 1k
rtransfer control_low tx 1k
rprecharge control_low pre 1k

* floating diffusion at the signal level, 400 mV below the supply
vsignal fd_level 0 {vdd - 0.4}
rhold fd_level xchan.xpix.fd 1g
cpd pdn 0 1f

* probe current into the column bottom
iprobe 0 xchan.col dc 0 ac 1

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

.control
set num_threads=1
op
let column_v = v(xchan.col)
echo "column_v = $&column_v"
ac lin 1 1meg 1meg
let admittance = 1 / v(xchan.col)
let g_column_us = 1e6 * real(admittance)
let c_column_pf = 1e12 * imag(admittance) / (2 * pi * 1meg)
let tau_ns = 1e3 * c_column_pf / g_column_us
echo "g_column_us = $&g_column_us"
echo "c_column_pf = $&c_column_pf"
echo "tau_ns = $&tau_ns"
.endc
.end
