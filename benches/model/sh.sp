Raikol model block run: sample switch conductance, hold capacitance and hold pedestal
* The column is a voltage source. With SHS high a unit AC current into VS sees the hold
* capacitance and the T-switch's conductance to the column (and the same into VR with SHR
* high). A transient then opens each switch through the kit drivers, as the channel does,
* and the model bench reads the step that the opening leaves on the held level.

vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vbias_in bias_in 0 {vddd}
ven_in en_in 0 {vddd}
vidle idle 0 0
vshr_in shr_src 0 PWL(0 {vddd} 200n {vddd} 202n 0)
vshs_in shs_src 0 PWL(0 {vddd} 200n {vddd} 202n 0)
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in idle idle idle idle shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr col nb nc floor raikol_sink
xsh vdd_pix 0 col shr shs vr vs raikol_sh
xbuf vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

vcolumn col 0 0.8
iprobe_signal 0 vs dc 0 ac 0
iprobe_reset 0 vr dc 0 ac 0
