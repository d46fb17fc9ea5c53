* Raikol group: one raikol_bias and eight channels at a 13 um pitch
* COLk comes from the pixel array's column line k above; OUTRk and OUTSk go to the ADC.
* NB, NC and FLOOR run across the group from the bias to every strip.
.include raikol_bias.sp
.include raikol_sink.sp
.include raikol_sh.sp
.include raikol_buffers.sp

.subckt raikol_group VDD VDD_PIX VSS IREF BIAS_EN PRE SHR SHS EN
+ COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8
+ OUTR1 OUTR2 OUTR3 OUTR4 OUTR5 OUTR6 OUTR7 OUTR8
+ OUTS1 OUTS2 OUTS3 OUTS4 OUTS5 OUTS6 OUTS7 OUTS8
xbias VDD VDD_PIX VSS IREF BIAS_EN NB NC FLOOR raikol_bias
* strip 1
xsink1 VDD VSS PRE SHR COL1 NB NC FLOOR raikol_sink
xsh1 VDD_PIX VSS COL1 SHR SHS VR1 VS1 raikol_sh
xbuf1 VDD VDD_PIX VSS VR1 VS1 OUTR1 OUTS1 NB EN raikol_buffers
* strip 2
xsink2 VDD VSS PRE SHR COL2 NB NC FLOOR raikol_sink
xsh2 VDD_PIX VSS COL2 SHR SHS VR2 VS2 raikol_sh
xbuf2 VDD VDD_PIX VSS VR2 VS2 OUTR2 OUTS2 NB EN raikol_buffers
* strip 3
xsink3 VDD VSS PRE SHR COL3 NB NC FLOOR raikol_sink
xsh3 VDD_PIX VSS COL3 SHR SHS VR3 VS3 raikol_sh
xbuf3 VDD VDD_PIX VSS VR3 VS3 OUTR3 OUTS3 NB EN raikol_buffers
* strip 4
xsink4 VDD VSS PRE SHR COL4 NB NC FLOOR raikol_sink
xsh4 VDD_PIX VSS COL4 SHR SHS VR4 VS4 raikol_sh
xbuf4 VDD VDD_PIX VSS VR4 VS4 OUTR4 OUTS4 NB EN raikol_buffers
* strip 5
xsink5 VDD VSS PRE SHR COL5 NB NC FLOOR raikol_sink
xsh5 VDD_PIX VSS COL5 SHR SHS VR5 VS5 raikol_sh
xbuf5 VDD VDD_PIX VSS VR5 VS5 OUTR5 OUTS5 NB EN raikol_buffers
* strip 6
xsink6 VDD VSS PRE SHR COL6 NB NC FLOOR raikol_sink
xsh6 VDD_PIX VSS COL6 SHR SHS VR6 VS6 raikol_sh
xbuf6 VDD VDD_PIX VSS VR6 VS6 OUTR6 OUTS6 NB EN raikol_buffers
* strip 7
xsink7 VDD VSS PRE SHR COL7 NB NC FLOOR raikol_sink
xsh7 VDD_PIX VSS COL7 SHR SHS VR7 VS7 raikol_sh
xbuf7 VDD VDD_PIX VSS VR7 VS7 OUTR7 OUTS7 NB EN raikol_buffers
* strip 8
xsink8 VDD VSS PRE SHR COL8 NB NC FLOOR raikol_sink
xsh8 VDD_PIX VSS COL8 SHR SHS VR8 VS8 raikol_sh
xbuf8 VDD VDD_PIX VSS VR8 VS8 OUTR8 OUTS8 NB EN raikol_buffers
.ends raikol_group
