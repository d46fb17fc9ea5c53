* Raikol column line with its deselected rows
.subckt raikol_column VDD VSS PIX BOT

* ladder, PIX end first
* met2 0.3 um wide, 1,080 rows at 3 um: 3,240 um, 648 um a section
* R = 0.125 ohm/sq x 648 / 0.3 = 270 ohm a section, 1.35 kohm in all
* Estimated wire load a um of line, from the kit's met2 extraction rules:
*   area to substrate   0.3 um x 17.5 aF/um2           5 aF/um
*   fringe, both edges  2 x 37.8 aF/um                 76 aF/um
*   two quiet met2 neighbours at 0.3 um  2 x 50 aF/um  100 aF/um
*   three met1 row lines crossing below, 0.14 um wide,
*     overlap 0.13 um2 x 134 aF/um2 + fringe ~143 aF = 160 aF a row  53 aF/um
*   met3 supply grid above, half covered  0.15 um2 x 86 + 44 aF/um     57 aF/um
*   sum 291 aF/um x 3,240 um = 0.94 pF, 0.19 pF a section
R1 PIX line1 sky130_fd_pr__res_generic_m2 w=0.3 l=648
C1 line1 VSS 0.19p
R2 line1 line2 sky130_fd_pr__res_generic_m2 w=0.3 l=648
C2 line2 VSS 0.19p
R3 line2 line3 sky130_fd_pr__res_generic_m2 w=0.3 l=648
C3 line3 VSS 0.19p
R4 line3 line4 sky130_fd_pr__res_generic_m2 w=0.3 l=648
C4 line4 VSS 0.19p
R5 line4 BOT sky130_fd_pr__res_generic_m2 w=0.3 l=648
C5 BOT VSS 0.19p

* 1,079 deselected rows, lumped at the far end
* Each device is the pixel's size x 1,079, one finger a row, with the pixel's
* own junction areas x 1,079. Row select off, follower gate high: their
* leakage and junction load on the column.
XM1 VDD VDD idle VSS sky130_fd_pr__nfet_01v8 W=2158 L=0.25 nf=1079 ad=625.82 as=312.91 pd=4941.82 ps=2470.91
XM2 idle VSS PIX VSS sky130_fd_pr__nfet_01v8_lvt W=6474 L=0.25 nf=1079 ad=938.73 as=938.73 pd=6786.91 ps=6786.91
.ends raikol_column
