* Control drivers between the sequencer and the channel
* Kit cells on the digital supply, a kit level shifter and the VDD-powered reset stage for
* RST_N. Each line carries an estimated 20 fF of routing.
.include ../../spice/raikol_rowdrv.sp

.subckt raikol_bench_drivers VDD VDDD VSS BIAS_EN_IN PRE_IN RST_IN TX_IN SEL_IN SHR_IN SHS_IN EN_IN
+ BIAS_EN PRE RST_N TX SEL SHR SHS EN
xbias BIAS_EN_IN VSS VSS VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
xpre PRE_IN VSS VSS VDDD VDDD PRE sky130_fd_sc_hd__buf_2
xtx TX_IN VSS VSS VDDD VDDD TX sky130_fd_sc_hd__buf_2
xsel SEL_IN VSS VSS VDDD VDDD SEL sky130_fd_sc_hd__buf_2
xshr SHR_IN VSS VSS VDDD VDDD SHR sky130_fd_sc_hd__buf_2
xshs SHS_IN VSS VSS VDDD VDDD SHS sky130_fd_sc_hd__buf_2
xen EN_IN VSS VSS VDDD VDDD EN sky130_fd_sc_hd__buf_2

* reset line: buffer, level shifter to VDD, slow final stage
xrst RST_IN VSS VSS VDDD VDDD rst_low sky130_fd_sc_hd__buf_2
xshift rst_low VSS VDD VDDD VDD rst_high sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
xfinal VDD VSS rst_high RST_N raikol_rowdrv

* routing
cbias BIAS_EN VSS 20f
cpre PRE VSS 20f
ctx TX VSS 20f
csel SEL VSS 20f
cshr SHR VSS 20f
cshs SHS VSS 20f
cen EN VSS 20f
crst RST_N VSS 20f
.ends raikol_bench_drivers
