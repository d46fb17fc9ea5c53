* Raikol column sink: the column stack, the wake precharge and the anti-eclipse clamp
* NB, NC and the clamp's gate (FLOOR) come from the group's raikol_bias.
.subckt raikol_sink VDD VSS PRE SHR COL NB NC FLOOR
* ad, as, pd, ps as drawn in layout/raikol_core.py

* Mirror unit: W 3 / L 2 (gm/ID 15 row, L 2) under a W 4 / L 1 cascode (gm/ID 18 row,
* L 1), 2.5 uA each. I_COL = IREF x column units / reference units, here 2 / 2. Change
* the ratio by repeating or removing whole units on either side. A plain pair of W 3 / L 2
* on NB carries 5 uA at Vds >= 0.15 V, which is what the buffer sinks use.

* column stack, 2 units
* Drawn with COL in one diffusion between the two cascodes, each tail shared with a shorted
* dummy; the mirror units share their tail, a shorted dummy at each end.
XMcolumn_cascode1 COL NC column_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1 as=1 pd=4.5 ps=4.5
XMcolumn_cascode2 COL NC column_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1 as=1 pd=4.5 ps=4.5
XMcolumn1 column_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMcolumn2 column_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5

* wake precharge
* weak, long: 3 pF from 1.5 V to 0.3 V in ~160 ns at ss_cold
XMprecharge COL PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

* anti-eclipse clamp
* While the reset sample tracks, the clamp holds COL at a floor below the lowest normal reset
* level, so that a pixel whose floating diffusion spills before the reset sample still reads
* bright. The clamp is four pixel followers (nfet_01v8, L 0.25) in parallel, so that its
* gate-source voltage follows the follower's over process and temperature. Its gate sits a
* margin below VDD_PIX, where a reset pixel's follower gate sits. The margin is the difference
* of two gate-source voltages at one source node: a moderate-inversion overdrive and a
* weak-inversion ratio of ~600 in current density, so it grows with temperature as the clamp's
* subthreshold slope does. The floor sits 0.21 V below the nominal reset level at ss, -20 C,
* 0.24 V at tt, 0.26-0.27 V at 85 C. The clamp draws 4-6 nA from a nominal pixel and 12-14 nA
* from one whose reset level is 40 mV low (5 sigma of the pixel follower, the clamp and the
* floor reference), under the 35 nA that moves the reset sample 0.5 mV at the column's
* ~70 uS; and a clamped reset sample over a column at VSS still reads more than a full frame.

* clamp, drain on VDD through the switch: four pixel followers as two fingers of W 3.2 /
* L 0.25, in weak inversion at I_B, so that its current falls e-fold for about every U_T that
* COL stands above the floor
XMclamp1 clamp_drain FLOOR COL VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.25 ad=1.264 as=0.8 pd=7.19 ps=3.7
XMclamp2 clamp_drain FLOOR COL VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.25 ad=1.264 as=0.8 pd=7.19 ps=3.7
* on while SHR is high; minimum size, to load the sample line little. lvt: with I_B through
* it at ss_cold it leaves the clamp 0.22 V of drain-source voltage (a regular one, 0.1 V)
XMclamp_switch VDD SHR clamp_drain VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

.ends raikol_sink
