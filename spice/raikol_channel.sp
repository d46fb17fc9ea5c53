* Raikol column readout channel
.include raikol_pixel.sp
.include raikol_column.sp
.include raikol_bias.sp
.include raikol_sink.sp
.include raikol_sh.sp
.include raikol_buffers.sp

.subckt raikol_channel VDD VDD_PIX VSS IREF BIAS_EN PRE RST_N TX SEL SHR SHS EN PDN OUTR OUTS
xpix VDD_PIX VSS PDN RST_N TX SEL PIX raikol_pixel
xcol VDD_PIX VSS PIX COL raikol_column
* the channel's own bias; in an array, one raikol_bias serves a group of eight
xbias VDD VDD_PIX VSS IREF BIAS_EN NB NC FLOOR raikol_bias
xsink VDD VSS PRE SHR COL NB NC FLOOR raikol_sink
xsh VDD_PIX VSS COL SHR SHS VR VS raikol_sh
xbuf VDD VDD_PIX VSS VR VS OUTR OUTS NB EN raikol_buffers
.ends raikol_channel
