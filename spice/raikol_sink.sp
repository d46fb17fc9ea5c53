* Column current sink, cascode bias and wake precharge
.subckt raikol_sink VDD VSS IREF BIAS_EN PRE COL NB NC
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

.ends raikol_sink
