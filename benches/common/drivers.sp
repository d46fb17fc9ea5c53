* Control drivers between the sequencer and the channel, with the row lines they drive
.include ../../spice/raikol_rowdrv.sp

* The channel under test sits at the far end of each line, where the edges are slowest.
* Row lines (SEL, RST_N, TX) cross one side of the pixel array: 960 columns at 13 um, 1,920
* pixels at 6.5 um, 12,480 um of met1 0.14 um wide at 0.28 um pitch. Each is driven from both
* ends, so the bench models one half, 6,240 um and 960 pixels, whose open end is the middle of
* the row. Sample lines (SHR, SHS) cross the readout row along the same 12,480 um, driven from
* one end on met2 2 um wide. Each line is eight sections of the kit's metal resistor, the
* estimated wire capacitance and the gates of the cells that the section crosses (kit devices,
* their channel terminals at VSS or VDD_PIX, which holds the gate capacitance on over most of
* the swing). The README derives the edge that each line gives.

* met1 row line, one eighth of a half row: 780 um, 120 pixels
* wire 0.255 fF/um: area 0.026 fF/um2 x 0.14, fringe, and sidewall to a line on each side at
* 0.14 um spacing (0.113 fF/um each)
.subckt raikol_bench_row_section A B VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.14 l=780
Cwire B VSS 199f
.ends raikol_bench_row_section

* SEL: 120 row selects (lvt W 6 L 0.3, as in raikol_pixel) a section
.subckt raikol_bench_sel_section A B VSS
x1 A B VSS raikol_bench_row_section
XMload VSS B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.3 m=120 ad=1.26 as=0.84 pd=10.82 ps=6.28
.ends raikol_bench_sel_section

* RST_N: 120 reset pfets (W 0.42 L 1 in the pixel supply's n-well) a section
.subckt raikol_bench_rst_section A B VSS VDD_PIX
x1 A B VSS raikol_bench_row_section
XMload VDD_PIX B VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=120 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends raikol_bench_rst_section

* TX: 120 transfer gates (W 0.42 L 0.5) a section
.subckt raikol_bench_tx_section A B VSS
x1 A B VSS raikol_bench_row_section
XMload VSS B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=120 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends raikol_bench_tx_section

* met2 sample line, one eighth of a side: 1,560 um, 120 columns
* per column: the sample switch's two natives (W 2 L 0.9) and its pull-up gate circuit (taken
* as one W 0.42 L 1 gate), 13 um of wire at ~0.15 fF/um (area, fringe, a neighbour line)
.subckt raikol_bench_sample_section A B VSS
R1 A B sky130_fd_pr__res_generic_m2 w=2 l=1560
Cwire B VSS 234f
XMnative VSS B VSS VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 m=240 ad=0.5 as=0.5 pd=2.5 ps=2.5
XMpull VSS B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=120 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends raikol_bench_sample_section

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
xen en_low VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
* The lines' final stages draw through these 0 V sources, so a bench can charge one column
* with its share of the lines (1/960: each line serves 960 columns, or half a row of 1,920)
vlines_vdd VDD vdd_lines 0
vlines_pix VDD_PIX vdd_pix_lines 0
* sample lines on the pixel supply: SHS's high level sets the channel charge that the signal
* switch leaves on VS, so a VDD step between the two hold edges moved the CDS output
* 16x: its ~0.1 kohm output adds little to the sample line's own 0.8 kohm
xshr shr_low VSS VSS vdd_pix_lines vdd_pix_lines shr_near sky130_fd_sc_hd__buf_16
xshs shs_low VSS VSS vdd_pix_lines vdd_pix_lines shs_near sky130_fd_sc_hd__buf_16
* 8x: the half row's 5.6 kohm sets the edge
xtx tx_low VSS VSS vdd_lines vdd_lines tx_near sky130_fd_sc_hd__buf_8
* row select on the pixel supply: its triode drop follows SEL's high level
xsel sel_low VSS VSS vdd_pix_lines vdd_pix_lines sel_near sky130_fd_sc_hd__buf_8

* reset line: level shifter to the pixel supply, slow final stage
xshift rst_low VSS VDD_PIX VDDD VDD_PIX rst_high sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
xfinal vdd_pix_lines VSS rst_high rst_near raikol_rowdrv

* lines
xsel1 sel_near sel1 VSS raikol_bench_sel_section
xsel2 sel1 sel2 VSS raikol_bench_sel_section
xsel3 sel2 sel3 VSS raikol_bench_sel_section
xsel4 sel3 sel4 VSS raikol_bench_sel_section
xsel5 sel4 sel5 VSS raikol_bench_sel_section
xsel6 sel5 sel6 VSS raikol_bench_sel_section
xsel7 sel6 sel7 VSS raikol_bench_sel_section
xsel8 sel7 SEL VSS raikol_bench_sel_section
xrst1 rst_near rst1 VSS VDD_PIX raikol_bench_rst_section
xrst2 rst1 rst2 VSS VDD_PIX raikol_bench_rst_section
xrst3 rst2 rst3 VSS VDD_PIX raikol_bench_rst_section
xrst4 rst3 rst4 VSS VDD_PIX raikol_bench_rst_section
xrst5 rst4 rst5 VSS VDD_PIX raikol_bench_rst_section
xrst6 rst5 rst6 VSS VDD_PIX raikol_bench_rst_section
xrst7 rst6 rst7 VSS VDD_PIX raikol_bench_rst_section
xrst8 rst7 RST_N VSS VDD_PIX raikol_bench_rst_section
xtx1 tx_near tx1 VSS raikol_bench_tx_section
xtx2 tx1 tx2 VSS raikol_bench_tx_section
xtx3 tx2 tx3 VSS raikol_bench_tx_section
xtx4 tx3 tx4 VSS raikol_bench_tx_section
xtx5 tx4 tx5 VSS raikol_bench_tx_section
xtx6 tx5 tx6 VSS raikol_bench_tx_section
xtx7 tx6 tx7 VSS raikol_bench_tx_section
xtx8 tx7 TX VSS raikol_bench_tx_section
xshr1 shr_near shr1 VSS raikol_bench_sample_section
xshr2 shr1 shr2 VSS raikol_bench_sample_section
xshr3 shr2 shr3 VSS raikol_bench_sample_section
xshr4 shr3 shr4 VSS raikol_bench_sample_section
xshr5 shr4 shr5 VSS raikol_bench_sample_section
xshr6 shr5 shr6 VSS raikol_bench_sample_section
xshr7 shr6 shr7 VSS raikol_bench_sample_section
xshr8 shr7 SHR VSS raikol_bench_sample_section
xshs1 shs_near shs1 VSS raikol_bench_sample_section
xshs2 shs1 shs2 VSS raikol_bench_sample_section
xshs3 shs2 shs3 VSS raikol_bench_sample_section
xshs4 shs3 shs4 VSS raikol_bench_sample_section
xshs5 shs4 shs5 VSS raikol_bench_sample_section
xshs6 shs5 shs6 VSS raikol_bench_sample_section
xshs7 shs6 shs7 VSS raikol_bench_sample_section
xshs8 shs7 SHS VSS raikol_bench_sample_section

* routing, estimated
cbias BIAS_EN VSS 20f
cpre PRE VSS 20f
cen EN VSS 20f
.ends raikol_bench_drivers
