* Raikol sample-and-hold
.subckt raikol_sh VDD VSS COL SHR SHS VR VS
* ad, as, pd, ps as drawn in layout/raikol_core.py

* An open native still conducts with its gate at 0 V once COL nears VSS (ff, 85 C).
* Each switch is a T of two natives whose middle node is pulled to VDD while open, so the
* native beside the hold node sees a source at VDD or at its own held level and stays off.
* A column floor clamp would have to sit within 0.1 V of the lowest signal level instead.

* reset sample switch
* L 0.9: at L 0.5 an off native leaks ~25 nA/um at 0.5 V, ff, 85 C
XMR1 COL SHR MIDR VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.79 as=0.5 pd=4.79 ps=2.5
* hold side: ~3.8 kohm at ss_cold, 0.9 V
* W 2, not 4: its leak into a held level of 0.3 V (ff, 85 C, 1.62 V) moved VS 1.7 mV in 400 ns
XMR2 MIDR SHR VR VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
* pull-up while open, 6-18 uA at 0.5 V
XMR3 MIDR SHR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

* signal sample switch
XMS1 COL SHS MIDS VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.79 as=0.5 pd=4.79 ps=2.5
XMS2 MIDS SHS VS VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.5 as=0.79 pd=2.5 ps=4.79
XMS3 MIDS SHS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1659 as=0.1659 pd=1.63 ps=1.63

* hold capacitors, 4 x 0.25 pF units each, drawn ABBA over BAAB in this order
* 11 x 11 um: 2 fF/um2 x 121 + 0.19 fF/um x 44 = 0.250 pF
XCR1 VR VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS1 VS VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS2 VS VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR2 VR VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS3 VS VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR3 VR VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR4 VR VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS4 VS VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* hold-node wiring comes from the extracted layout
.ends raikol_sh
