* Raikol reset-line final stage
.subckt raikol_rowdrv VDD_PIX VSS IN RST_N
* long L: ~3 uA into the row load, a 42-112 ns release over the corners
XMP RST_N IN VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.45 L=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* fast reset on
XMN RST_N IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* row line load, 10 x 10 um MIM (~0.2 pF)
XC RST_N VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends raikol_rowdrv
