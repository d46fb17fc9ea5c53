* Bench bias reference
* The system's reference current, enabled by ON (0..vdd), into a kit pfet diode and mirrored
* 1:1 from VDD into IREF, so both branches are counted in the supply current.
.subckt raikol_bench_reference VDD VSS ON IREF current=5u
Gref gate VSS ON VSS {current/vdd}
XMD gate gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM IREF gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends raikol_bench_reference
