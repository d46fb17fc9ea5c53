* Raikol 4T pixel
.subckt raikol_pixel VDD_PIX VSS PD RST_N TX SEL COL

* Pitch 6.5 um square. Rows are mirrored in pairs so that two row selects share one column
* contact. Columns repeat without mirroring, so the column lines stay 6 um apart.
* area sum, kit rules in parentheses                                       um2
*   readout strip, full width, 6.5 x 1.40                                  9.10
*     shared column contact 0.28 (licon 0.17, licon.11 0.055), half 0.14
*     row select L 0.30, then 0.42 of diffusion to the follower gate
*     (lvtn.3b 0.415), follower L 0.25, supply contact 0.29 (licon.5c)
*     row select W 6.0 and a 0.5 gap to the next (difftap.3 0.27)
*     beside the follower: FD and SEL poly contacts, substrate tap
*   reset pfet n-well 0.84 x 2.23 (nwell.1, diff/tap.8 0.18, butted
*     n-tap 0.29) with 0.34 to n+ (diff/tap.9), 2.91 x 0.77 above the strip 2.24
*   transfer gate and FD above the strip, 0.9 x 0.31                       0.28
*   photodiode isolation, 0.27 to the strip and half of 0.27 to the
*     three neighbouring photodiodes                                       2.88
*   photodiode, n diffusion on the substrate                              27.75
*   total                                                                 42.25
* wiring
*   five met1 row lines at 0.28 pitch fill the strip: SEL, TX, RST_N, VDD_PIX, VSS
*   column line, met2 0.5 wide, centred on the boundary between columns:
*     shades 2 x 0.115 x 4.7 = 1.1 um2 of photodiode
*   open photodiode 26.7 um2, fill factor 63 %

* reset
* long L: ~1 pA into fd at ff_hot where L 0.15 leaks ~1 nA
XM1 fd RST_N VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transfer
XM2 fd TX PD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floating diffusion capacitance
* MIM over the reset well and the readout strip, clear of the photodiode and the column
* line: 2.6 x 1.5 um, ~9 fF, on a 2.88 x 1.78 um VSS plate (capm.3 0.14). FD is the top
* plate through via3 and met4; its stack drops to met3 1.2 um clear of the plates (capm.2b).
XC1 fd VSS sky130_fd_pr__cap_mim_m3_1 W=2.6 L=1.5
* FD wiring: 3 um of li, via stack to met4
CWF fd VSS 0.6f

* follower
* Regular Vt: an lvt follower leaves the lvt row select at the edge of triode with FD at
* VDD_PIX, and dCOL/dFD sags 18 to 24 % there.
* W/L 6.4: wider raises the reset column level but sags more at ss_hot, narrower the reverse
XM3 VDD_PIX fd follower VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.25 ad=0.464 as=0.336 pd=3.78 ps=2.02

* row select
* lvt, W/L 20, 3.1x the follower's: triode, 4 to 6 mV drop
* One finger: split into narrower fingers it sags more. Its W sets the pitch and most of the
* column capacitance, since 1,079 of these load COL. L 0.3 sags less than 0.25.
* The shared node has no contact, and two rows share one column contact.
XM4 follower SEL COL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.3 ad=1.26 as=0.84 pd=10.82 ps=6.28
.ends raikol_pixel
