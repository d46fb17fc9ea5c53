* Raikol output buffers
.subckt raikol_buffers VDD VSS VR VS OUTR OUTS NB EN
* ad, as, pd, ps as drawn in layout/raikol_core.py

* reset follower
* native: ~0.15 V shift at ss_cold, WL 18 um2 for ~1.4 mV sigma
XMR1 VDD VR OUTR VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 ad=6.45 as=5 pd=32.58 ps=22
* enable on the drain side: the mirror source stays at VSS like its reference
XMR2 OUTR EN SINKR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.58 as=1.58 pd=8.79 ps=8.79
* 10 uA from NB: four units of the sink's mirror, twice its reference
* The ADC load is switched onto OUTR holding the far extreme: the pull-down slews 1 pF
XMR3 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5
XMR4 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMR5 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMR6 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=1.185 as=0.75 pd=6.79 ps=3.5

* signal follower
XMS1 VDD VS OUTS VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 ad=5 as=5 pd=22 ps=22
XMS2 OUTS EN SINKS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.58 as=1.58 pd=8.79 ps=8.79
XMS3 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS4 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS5 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS6 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
.ends raikol_buffers
