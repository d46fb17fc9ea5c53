* Raikol 4T pixel
.subckt raikol_pixel VDD VSS PD RST_N TX SEL COL

* reset
* long L: ~1 pA into fd at ff_hot where L 0.15 leaks ~1 nA
XM1 fd RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transfer
XM2 fd TX PD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floating diffusion capacitance
* 2 x 2 um MIM, ~9 fF: the devices alone give 2.3 fF, too little against the
* reset-release kick and 1.5 us of reset leakage
XC1 fd VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* follower
* Regular Vt, not lvt: an lvt follower leaves the lvt row select at the edge of
* triode with FD at VDD, and dCOL/dFD sags 18 % there. This costs ~0.17 V of
* reset level (COL 0.72 V at ss_cold).
XM3 VDD fd follower VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.29 pd=4.58 ps=2.29

* row select
* lvt, W/L 3x the follower's: triode, ~4 mV drop
* L 0.25, not 0.15: the short-L halo raises Vt. Narrow: 1,079 of these load COL.
* Two rows share one column contact, so the column-side diffusion is halved.
XM4 follower SEL COL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.25 ad=0.87 as=0.87 pd=6.29 ps=6.29
.ends raikol_pixel
