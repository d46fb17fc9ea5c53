* Raikol sample-and-hold
.subckt raikol_sh VDD_PIX VSS COL SHR SHS VR VS
* ad, as, pd, ps as drawn in layout/raikol_core.py

* An open native still conducts with its gate at 0 V once COL nears VSS (ff, 85 C).
* Each switch is a T of two natives whose middle node is pulled to VDD_PIX while open, so the
* native beside the hold node sees a source at VDD_PIX or at its own held level and stays off.
* A column floor clamp would have to sit within 0.1 V of the lowest signal level instead.

* The pull-ups and their gate circuits run from VDD_PIX, the sample lines' own supply. On VDD,
* with VDD off and a row selected, the column reached MIDR through the open natives and
* forward-biased each pull-up's drain into VDD's n-well (9 uA at tt).

* reset sample switch; both switches are one island, sharing COL in its middle
* L 0.9: at L 0.5 an off native leaks ~25 nA/um at 0.5 V, ff, 85 C
XMR1 COL SHR MIDR VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.5 pd=2.5 ps=2.5
* hold side: ~3.8 kohm at ss_cold, 0.9 V
* W 2, not 4: its leak into a held level of 0.3 V (ff, 85 C, 1.62 V) moved VS 1.7 mV in 400 ns
XMR2 MIDR SHR VR VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
* pull-up while open, 6-18 uA at 0.5 V; shares its VDD_PIX contact with the signal side's
XMR3 MIDR PUR VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92

* pull-up gate, break before make
* The sample line reaches the far column with a 20-35 ns edge, and a native conducts until its
* gate is within about 0.1 V of VSS (held level 0.3 V, ff, 85 C). PUR is NAND(LOWR, OFFR): the
* pull-up turns on once OFFR, charged through the limiter after the line falls, nears VDD_PIX (40-90 ns
* after the line's 90 % point), and turns off as soon as the line rises past the lvt detector's
* threshold (0.53-0.60 V), without waiting for the delay node to discharge.
* discharges the delay node while the line is high; minimum size, least line load
XMR4 OFFR SHR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* limiter, 1.0-2.9 uA
XMR5 LIMR VSS VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=6 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
* limiter onto the delay node while the line is low
XMR6 OFFR SHR LIMR VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* NAND: pfets of minimum length turn the pull-up off fast, the L 1 stack turns it on slowly
* hvt: in power-down both pfets are off with VDD_PIX across them; regular ones leaked 3.7 nA
* each (ff, 85 C), hvt 0.07 nA. W 1 keeps the turn-off and the NAND's threshold of W 0.42 regular.
XMR7 PUR OFFR VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.25 as=0.395 pd=1.5 ps=2.79
XMR8 PUR OFFR STACKR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
* delay node, 0.1 pF of gate
XMR9 VSS OFFR VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMR10 VSS OFFR VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMR11 STACKR LOWR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMR12 PUR LOWR VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.25 as=0.395 pd=1.5 ps=2.79
* fast line detector: lvt for the lowest threshold of the 1.8 V devices, 2 fF on the line
* L 0.25: off with VDD_PIX across it in power-down, L 0.15 leaked 0.5 nA (ff, 85 C), L 0.25
* 0.03 nA; the lvt's threshold falls with length, so the slow corners detect the line sooner.
XMR13 LOWR SHR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.25 ad=0.395 as=0.395 pd=2.79 ps=2.79
* its load, from the limiter
XMR14 LOWR SHR LIMR VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92

* signal sample switch
XMS1 COL SHS MIDS VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.5 pd=2.5 ps=2.5
XMS2 MIDS SHS VS VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
XMS3 MIDS PUS VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMS4 OFFS SHS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMS5 LIMS VSS VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=6 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
XMS6 OFFS SHS LIMS VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMS7 PUS OFFS VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.25 as=0.395 pd=1.5 ps=2.79
XMS8 PUS OFFS STACKS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1659 as=0.105 pd=1.63 ps=0.92
XMS9 VSS OFFS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMS10 VSS OFFS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMS11 STACKS LOWS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.105 as=0.105 pd=0.92 ps=0.92
XMS12 PUS LOWS VDD_PIX VDD_PIX sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.25 as=0.395 pd=1.5 ps=2.79
XMS13 LOWS SHS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.25 ad=0.395 as=0.395 pd=2.79 ps=2.79
XMS14 LOWS SHS LIMS VDD_PIX sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1659 as=0.105 pd=1.63 ps=0.92

* hold capacitors, 4 x 0.25 pF units each, drawn in one column in this order from the top
* 10.4 x 11.64 um, the strip's width less each node's strap and shield:
* 2 fF/um2 x 121.1 + 0.19 fF/um x 44.1 = 0.250 pF
XCR1 VR VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCS1 VS VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCS2 VS VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCR2 VR VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCS3 VS VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCR3 VR VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCR4 VR VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
XCS4 VS VSS sky130_fd_pr__cap_mim_m3_1 W=10.4 L=11.64
* hold-node wiring comes from the extracted layout
.ends raikol_sh
