Raikol model block run: the pixel follower's large-signal law
* The selected pixel drives the column line into a voltage source at its bottom (BOT, the
* sink end). The floating diffusion is forced; reset and transfer are off. For each FD level
* the model bench sweeps BOT and reads the current and the follower's source node, so that
* the law I_SF(v_fd, v_source) and the series resistance (row select in triode and the
* line) can be fitted apart. The model bench writes the .control section with the levels.

vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vselect sel 0 {vdd}
vreset rst_n 0 {vdd}
vtransfer tx 0 0
rphotodiode pdn 0 1g

xpix vdd_pix 0 pdn rst_n tx sel pix raikol_pixel
xcol vdd_pix 0 pix bot raikol_column
vfd xpix.fd 0 {vdd}
vbot bot 0 0
