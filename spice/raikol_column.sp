* Raikol column line with its deselected rows
.subckt raikol_column VDD_PIX VSS PIX BOT

* ladder, PIX end first
* met2 0.5 um wide, 1,080 rows at the 6.5 um pixel pitch: 7,020 um, 1,404 um a section
* R = 0.125 ohm/sq x 1,404 / 0.5 = 351 ohm a section, 1.76 kohm in all
* Estimated wire load a row (6.5 um of line), from the kit's Magic extraction rules applied
* to one row of the pixel's wiring. No metal runs above the line.
*   to substrate: area 0.5 um x 17.5 aF/um2 and fringe 2 x 37.8 aF/um,
*     less what the lines around it shield: 57 aF/um                        369 aF
*   column lines of the next columns, 6.0 um away: 2 x 50 / (6.0 + 0.3) aF/um  103 aF
*   five met1 row lines crossing below (SEL, TX, RST_N, VDD_PIX, VSS), 49 aF each 245 aF
*   column contact, half a via stack to li                                    10 aF
*   sum 727 aF x 1,080 = 0.785 pF, 0.157 pF a section
R1 PIX line1 sky130_fd_pr__res_generic_m2 w=0.5 l=1404
C1 line1 VSS 0.157p
R2 line1 line2 sky130_fd_pr__res_generic_m2 w=0.5 l=1404
C2 line2 VSS 0.157p
R3 line2 line3 sky130_fd_pr__res_generic_m2 w=0.5 l=1404
C3 line3 VSS 0.157p
R4 line3 line4 sky130_fd_pr__res_generic_m2 w=0.5 l=1404
C4 line4 VSS 0.157p
R5 line4 BOT sky130_fd_pr__res_generic_m2 w=0.5 l=1404
C5 BOT VSS 0.157p

* 1,079 deselected rows, lumped at the far end
* Each device is the pixel's size x 1,079, one finger a row, with the pixel's own junction
* areas x 1,079. Row select off, follower gate high: their leakage and junction load on the
* column. The row selects' gate overlap and column junctions are about 60 % of the
* capacitance at the sink.
XM1 VDD_PIX VDD_PIX idle VSS sky130_fd_pr__nfet_01v8 W=1726.4 L=0.25 nf=1079 ad=500.66 as=362.54 pd=4078.62 ps=2179.58
XM2 idle VSS PIX VSS sky130_fd_pr__nfet_01v8_lvt W=6474 L=0.3 nf=1079 ad=1359.54 as=906.36 pd=11674.78 ps=6776.12
.ends raikol_column
