Raikol model block run: the floating diffusion's reset level and transfer-gate kicks
* A dark frame of the pixel on its column and sink, its controls through the kit drivers:
* a photodiode reset (reset and transfer together, as at wake-up), then a transfer with no
* light. The model bench reads the floating diffusion
* after the reset is released, and its steps at the transfer gate's rising and falling
* edges.

vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference
vbias_in bias_in 0 {vddd}
ven_in en_in 0 {vddd}
vidle idle 0 0
vsel_src sel_src 0 PWL(0 0 300n 0 302n {vddd})
vrst_src rst_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0)
vtx_src tx_src 0 PWL(0 0 50n 0 52n {vddd} 250n {vddd} 252n 0
+ 1000n 0 1002n {vddd} 1200n {vddd} 1202n 0)
rsel_in sel_src sel_in 1k
rrst_in rst_src rst_in 1k
rtx_in tx_src tx_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in idle rst_in tx_in sel_in idle idle en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers
vlight light 0 0
xphotodiode pdn 0 light raikol_bench_pd

xpix vdd_pix 0 pdn rst_n tx sel pix raikol_pixel
xcol vdd_pix 0 pix bot raikol_column
xbias vdd vdd_pix 0 iref bias_en nb nc floor raikol_bias
xsink vdd 0 pre shr bot nb nc floor raikol_sink
xsh vdd_pix 0 bot shr shs vr vs raikol_sh
