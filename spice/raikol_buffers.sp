* Raikol output buffers
.subckt raikol_buffers VDD VDD_PIX VSS VR VS OUTR OUTS NB EN
* ad, as, pd, ps as drawn in layout/raikol_core.py

* drain cascode of both followers
* A follower's gate-drain overlap ties its gate to its drain. With the drains on VDD, a 20 mV
* VDD step after the reset sample had held moved VR 0.12 mV (tt), since VS still tracked, and
* the followers' drain conductance at two output levels moved a lit frame's CDS 0.14 mV more
* (design review R16, supply_step). Here the drains sit one native Vgs below VDD_PIX, which
* drives only these gates, and VDD reaches them at 0.056-0.067 V/V (DC, 20 uA, four corners).
* Native, W 20 / L 0.9: drains at 1.30 V (ss_cold) to 1.74 V (ff_hot),
* 0.6 V or more above the outputs' reset level. An lvt's body effect put them at 0.90 V at
* ss_cold; a native at L 0.5 sits in triode at ff_hot.
* Drawn as two fingers of W 10, one at the east end of each follower row, sharing VD with the
* followers' last pair: the 13 um strip has no width for a row of its own.
XMC1 VD VDD_PIX VDD VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.5 as=3.95 pd=10.5 ps=20.79
XMC2 VD VDD_PIX VDD VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.5 as=3.95 pd=10.5 ps=20.79

* reset follower
* native, WL 36 um2: the two followers' threshold mismatch is most of the CDS offset, 3.0 of
* 3.06 mV sigma at W 20 (ss_cold, 40 runs); W 40 takes it down by sqrt 2
* Drawn as four fingers of W 10 a side in two rows, VR's pairs at the top left and bottom right
* (common centroid), each row with a shorted dummy at one end and a cascode finger at the other.
* A VS step after the reset sample's hold edge reaches the held VR through their coupling:
* VR crosses VS once, shielded, and runs on met4 over VSS to the lower row (0.40 fF as drawn).
XMR1 VD VR OUTR VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.9 ad=10 as=10 pd=42 ps=42
* enable on the drain side: the mirror source stays at VSS like its reference
XMR2 OUTR EN SINKR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.58 as=1.58 pd=8.79 ps=8.79
* 10 uA from NB: four units of the sink's mirror, twice its reference
* The ADC load is switched onto OUTR holding the far extreme: the pull-down slews 1 pF
* Drawn as two rows of units in the order R S S R, with shorted dummies of L 0.5 at the ends:
* four units of L 2 fill the strip's width.
XMR3 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMR4 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMR5 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMR6 SINKR NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5

* signal follower
XMS1 VD VS OUTS VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.9 ad=10 as=10 pd=42 ps=42
XMS2 OUTS EN SINKS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.58 as=1.58 pd=8.79 ps=8.79
XMS3 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS4 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS5 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XMS6 SINKS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
.ends raikol_buffers
