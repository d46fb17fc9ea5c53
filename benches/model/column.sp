Raikol model block run: the column's capacitance, and the floating diffusion's coupling
* Both sample switches are open: the model holds the hold capacitors on their own nodes
* behind the switch conductance. A unit AC current into BOT reads the admittance at 1 MHz.
* First with the follower off (FD at 0 V) and BOT set through 10 H from a voltage source, so
* that the line's resistance and the follower's conductance do not hide part of the
* capacitance: C at each column level. Then with the feed opened and the follower at the
* signal level, the floating diffusion held through 1 Gohm: its share of the column's swing
* (the follower's gate-source capacitance over the diffusion's). The model bench sets the
* levels.

vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
renable control_high en 1k
rselect control_high sel 1k
rreset control_high rst_n 1k
rtransfer control_low tx 1k
rprecharge control_low pre 1k
rsample_signal control_low shs 1k
rsample_reset control_low shr 1k
rphotodiode pdn 0 1g

xpix vdd_pix 0 pdn rst_n tx sel pix raikol_pixel
xcol vdd_pix 0 pix bot raikol_column
xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr bot nb nc floor raikol_sink
xsh vdd_pix 0 bot shr shs vr vs raikol_sh
xbuf vdd vdd_pix 0 vr vs outr outs nb en raikol_buffers
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

vfd fd_level 0 {vdd}
rhold fd_level xpix.fd 1g noisy=0
iprobe 0 bot dc 0 ac 1
vlevel level 0 0.8
rfeed level feed 1
lfeed feed bot 10
