* Raikol reset-line final stage
* One at each end of a pixel row's RST_N line (960 pixels a side of the driver, 5.6 kohm and
* ~5 pF of met1 and reset-pfet gates). Powered from the pixel supply, as the reset pfet is.
.subckt raikol_rowdrv VDD_PIX VSS IN RST_N
* release: ~0.1 mA into the half row, a 40-120 ns rise at the middle of the row over the
* corners, so the reset pfet's channel charge returns to VDD_PIX
XMP RST_N IN VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast reset on: the line's own RC sets the fall
XMN RST_N IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends raikol_rowdrv
