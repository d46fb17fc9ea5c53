* Column current sink, cascode bias, wake precharge and anti-eclipse clamp
.subckt raikol_sink VDD VDD_PIX VSS IREF BIAS_EN PRE SHR COL NB NC
* ad, as, pd, ps as drawn in layout/raikol_core.py

* enable complement
XMinvert_p enable_n BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.395 as=0.395 pd=2.79 ps=2.79
XMinvert_n enable_n BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92

* reference input switch
* lvt: stays in triode at ss_cold with its source at NB
XMinput IREF BIAS_EN NB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.58 as=1.58 pd=8.79 ps=8.79

* Mirror unit: W 3 / L 2 (gm/ID 15 row, L 2) under a W 4 / L 1 cascode (gm/ID 18 row,
* L 1), 2.5 uA each. I_COL = IREF x column units / reference units, here 2 / 2. Change
* the ratio by repeating or removing whole units on either side. A plain pair of W 3 / L 2
* on NB carries 5 uA at Vds >= 0.15 V, which is what the buffer sinks use.

* reference stack, 2 units
XMreference_cascode1 NB NC reference_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.58 as=1.58 pd=8.79 ps=8.79
XMreference_cascode2 NB NC reference_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.58 as=1.58 pd=8.79 ps=8.79
XMreference1 reference_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMreference2 reference_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5

* column stack, 2 units
XMcolumn_cascode1 COL NC column_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.58 as=1 pd=8.79 ps=4.5
XMcolumn_cascode2 COL NC column_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.58 as=1 pd=8.79 ps=4.5
XMcolumn1 column_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMcolumn2 column_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5

* cascode bias branch, ~1 uA twice
* gm/ID 15 row, L 2
XMtap cascode_feed NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.474 as=0.474 pd=3.19 ps=3.19
* gm/ID 10 row, L 2
XMfeed_diode cascode_feed cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.79 as=0.5 pd=4.79 ps=2.5
XMfeed_mirror NC cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.79 as=0.5 pd=4.79 ps=2.5
* gm/ID ~7 at L 4: NC sits ~0.15 V of tail above the cascode's Vgs
XMcascode_bias NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1975 as=0.1975 pd=1.79 ps=1.79

* power-down clamps
XMclamp_nb NB enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMclamp_nc NC enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMclamp_feed cascode_feed BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

* wake precharge
* weak, long: 3 pF from 1.5 V to 0.3 V in ~160 ns at ss_cold
XMprecharge COL PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1659 as=0.105 pd=1.63 ps=0.92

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

* floor reference, from VDD_PIX through a switch that BIAS_EN closes
* In power-down, and with VDD at 0 V, the switch opens and the tail is held at VSS. Left on
* VDD_PIX, the tail rose to a threshold below it, the diode's fingers, reversed, leaked from it
* into the clamp's gate, and with VDD off that gate forward-biased the feed's drain in VDD's
* n-well.
* enable complement on VDD_PIX, so that it holds whenever BIAS_EN is low, VDD on or off
XMpix_invert_p enable_pix_n BIAS_EN VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
XMpix_invert_n enable_pix_n BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* hvt: off with VDD_PIX across it in power-down, where a regular pfet of this width would
* leak some 35 nA at ff_hot (the sample-and-hold's W 0.42 NAND pfets leaked 3.7 nA each);
* W 4 / L 0.15 drops ~2.5 mV at 2.4 uA, which lowers the floor as much
XMfloor_switch floor_top enable_pix_n VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.58 as=1.58 pd=8.79 ps=8.79
* holds the tail at VSS in power-down, so that the diode's fingers see no voltage
XMfloor_off floor_tail enable_pix_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
* W 0.42 / L 1 at ~2.4 uA: well above the diode's density; same W and L as its fingers, so
* their thresholds cancel
XMfloor_reference floor_top floor_top floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* 32 fingers of W 0.42 / L 1 at ~0.125 uA: weak inversion; the clamp's gate sits one diode
* above the tail. One instance a finger, so that each has its own mismatch draw.
XMfloor_diode1 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode2 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode3 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode4 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode5 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode6 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode7 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode8 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode9 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode10 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode11 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode12 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode13 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode14 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode15 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode16 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode17 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode18 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode19 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode20 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode21 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode22 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode23 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode24 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode25 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode26 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode27 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode28 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode29 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode30 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode31 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode32 clamp_gate clamp_gate floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
* the sink's mirror unit: 2.5 uA for both
XMfloor_sink floor_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=1.185 pd=6.79 ps=6.79
* an eighth of the cascode feed's W 2 / L 2 pfet: ~0.125 uA into the diode
XMfloor_feed clamp_gate cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.1975 as=0.1975 pd=1.79 ps=1.79
* clamp, drain on VDD through the switch: four pixel followers as two fingers of W 3.2 /
* L 0.25, in weak inversion at I_B, so that its current falls e-fold for about every U_T that
* COL stands above the floor
XMclamp1 clamp_drain clamp_gate COL VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.25 ad=1.264 as=0.8 pd=7.19 ps=3.7
XMclamp2 clamp_drain clamp_gate COL VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.25 ad=1.264 as=0.8 pd=7.19 ps=3.7
* on while SHR is high; minimum size, to load the sample line little. lvt: with I_B through
* it at ss_cold it leaves the clamp 0.22 V of drain-source voltage (a regular one, 0.1 V)
XMclamp_switch VDD SHR clamp_drain VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
* power-down: clamp gate to VSS
XMclamp_off clamp_gate enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92

.ends raikol_sink
