* Raikol bias: one a group of eight columns
* The reference input switch and stack, the cascode bias branch, the power-down clamps and the
* anti-eclipse floor's replica. NB, NC and FLOOR run across the group to every column's sink
* and buffers; each group takes its own 5 uA IREF from the chip's reference as a current, so
* the drop along the array's VSS reaches every group's mirror as common mode.
.subckt raikol_bias VDD VDD_PIX VSS IREF BIAS_EN NB NC FLOOR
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
XMreference_cascode1 NB NC reference_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1 as=1 pd=4.5 ps=4.5
XMreference_cascode2 NB NC reference_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1 as=1 pd=4.5 ps=4.5
XMreference1 reference_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMreference2 reference_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5

* cascode bias branch, ~1 uA twice
* gm/ID 15 row, L 2
XMtap cascode_feed NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.474 as=0.474 pd=3.19 ps=3.19
* gm/ID 10 row, L 2
XMfeed_diode cascode_feed cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.5 as=0.5 pd=2.5 ps=2.5
XMfeed_mirror NC cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.5 as=0.5 pd=2.5 ps=2.5
* gm/ID ~7 at L 4: NC sits ~0.15 V of tail above the cascode's Vgs
XMcascode_bias NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1975 as=0.1975 pd=1.79 ps=1.79

* power-down clamps
XMclamp_nb NB enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMclamp_nc NC enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMclamp_feed cascode_feed BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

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
XMfloor_off floor_tail enable_pix_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* W 0.42 / L 1 at ~2.4 uA: well above the diode's density; same W and L as its fingers, so
* their thresholds cancel
XMfloor_reference floor_top floor_top floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
* 32 fingers of W 0.42 / L 1 at ~0.125 uA: weak inversion; the clamp's gate sits one diode
* above the tail. One instance a finger, so that each has its own mismatch draw.
XMfloor_diode1 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode2 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode3 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode4 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode5 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode6 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode7 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode8 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode9 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode10 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode11 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode12 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode13 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode14 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode15 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode16 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode17 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode18 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode19 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode20 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode21 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode22 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode23 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode24 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode25 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode26 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode27 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode28 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode29 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode30 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode31 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMfloor_diode32 FLOOR FLOOR floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.105 pd=0.92 ps=0.92
* the column stack's mirror unit: 2.5 uA for both
XMfloor_sink floor_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
* an eighth of the cascode feed's W 2 / L 2 pfet: ~0.125 uA into the diode
XMfloor_feed FLOOR cascode_feed VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.1975 as=0.1975 pd=1.79 ps=1.79
* power-down: the clamps' gates to VSS
XMclamp_off FLOOR enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1659 as=0.105 pd=1.63 ps=0.92

* end dummies
* Extra fingers at the ends of the matched devices' diffusion, gates off. Both diffusions sit
* on the end device's net, so they carry no current, but LVS keeps them: only a dummy with its
* gate on that net too is dropped. The reference mirror's VSS-side dummy is dropped.
XMdummy_cascode1 NB VSS NB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.58 as=1 pd=8.79 ps=4.5
XMdummy_cascode2 NB VSS NB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1 as=1.58 pd=4.5 ps=8.79
XMdummy_mirror floor_tail VSS floor_tail VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=1.185 pd=3.5 ps=6.79
XMdummy_feed1 cascode_feed VDD cascode_feed VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.79 as=0.5 pd=4.79 ps=2.5
XMdummy_feed2 NC VDD NC VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.5 as=0.79 pd=2.5 ps=4.79
XMdummy_floor1 floor_top VSS floor_top VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMdummy_floor2 floor_tail VSS floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.1659 pd=0.92 ps=1.63
XMdummy_floor3 floor_tail VSS floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMdummy_floor4 floor_tail VSS floor_tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.105 as=0.1659 pd=0.92 ps=1.63

.ends raikol_bias
