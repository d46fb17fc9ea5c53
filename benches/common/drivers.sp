* Control drivers between the sequencer and the channel
.include ../../spice/raikol_rowdrv.sp

.subckt raikol_bench_drivers VDD VDD_PIX VDDD VSS BIAS_EN_IN PRE_IN RST_IN TX_IN SEL_IN SHR_IN SHS_IN EN_IN
+ BIAS_EN PRE RST_N TX SEL SHR SHS EN

* digital side
xbias_low BIAS_EN_IN VSS VSS VDDD VDDD bias_low sky130_fd_sc_hd__buf_2
xpre_low PRE_IN VSS VSS VDDD VDDD pre_low sky130_fd_sc_hd__buf_2
xtx_low TX_IN VSS VSS VDDD VDDD tx_low sky130_fd_sc_hd__buf_2
xsel_low SEL_IN VSS VSS VDDD VDDD sel_low sky130_fd_sc_hd__buf_2
xshr_low SHR_IN VSS VSS VDDD VDDD shr_low sky130_fd_sc_hd__buf_2
xshs_low SHS_IN VSS VSS VDDD VDDD shs_low sky130_fd_sc_hd__buf_2
xen_low EN_IN VSS VSS VDDD VDDD en_low sky130_fd_sc_hd__buf_2
xrst_low RST_IN VSS VSS VDDD VDDD rst_low sky130_fd_sc_hd__buf_2

* VDD side
* A high line sits at VDD whatever vddd is. The kit buffer's hvt input stage stays off at a
* 0.36 V supply difference, and with vddd at 0 V its output is low.
xbias bias_low VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xpre pre_low VSS VSS VDD VDD PRE sky130_fd_sc_hd__buf_2
xtx tx_low VSS VSS VDD VDD TX sky130_fd_sc_hd__buf_2
* row select on the pixel supply: its triode drop follows SEL's high level
xsel sel_low VSS VSS VDD_PIX VDD_PIX SEL sky130_fd_sc_hd__buf_2
xshr shr_low VSS VSS VDD VDD SHR sky130_fd_sc_hd__buf_2
xshs shs_low VSS VSS VDD VDD SHS sky130_fd_sc_hd__buf_2
xen en_low VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2

* reset line: level shifter to the pixel supply, slow final stage
xshift rst_low VSS VDD_PIX VDDD VDD_PIX rst_high sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
xfinal VDD_PIX VSS rst_high RST_N raikol_rowdrv

* routing, estimated
cbias BIAS_EN VSS 20f
cpre PRE VSS 20f
ctx TX VSS 20f
csel SEL VSS 20f
cshr SHR VSS 20f
cshs SHS VSS 20f
cen EN VSS 20f
crst RST_N VSS 20f
.ends raikol_bench_drivers
