Raikol column operating point: conductance and capacitance at the sink
.include benches/common/track.sp

* The settling budget and the behavioural model take gm and C at the column bottom (BOT,
* the net COL of the channel) with the pixel selected at the signal level and the signal
* switch tracking. A small AC current into COL gives the admittance g + jwC, read at
* 1 MHz, near the settling band: below ~100 kHz the resistor that holds the floating
* diffusion stops it following the column through the follower's gate, which it does in
* the real circuit.

* floating diffusion at the signal level, 400 mV below the supply
vsignal fd_level 0 {vdd - 0.4}

* probe current into the column bottom
iprobe 0 xchan.col dc 0 ac 1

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
