* Raikol bench photodiode charge model
* The photodiode is represented by the charge it hands over at transfer: LIGHT (a bench
* voltage) draws 250 nA per volt out of PD, and the bench pulses it for 20 ns just after TX
* opens, so the charge leaves the floating diffusion through the transfer gate. A pulse of
* V volts moves 5 fC x V. Between transfers PD rests at the transfer gate's channel level.
.subckt raikol_bench_pd PD VSS LIGHT

* transfer node, 0.5 x 0.5 um junction: small, so the charge it shares with the floating
* diffusion when TX stays in triode (ff, 85 C) hardly depends on the previous frame
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

* photo charge
GLIGHT PD VSS LIGHT VSS 250n
.ends raikol_bench_pd

* The pixel's own photodiode junction, 27.75 um2 of n diffusion (about 23 fF), for benches
* whose photodiode fills and spills. A pixel keeps the p-well implant out of its photodiode,
* hence the kit's native-region junction; the p-well junction of this area also stalls the
* transient once the node nears 0 V with 100 nA through it.
.subckt raikol_bench_pd_pixel PD VSS LIGHT
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5_nvt area=27.75 perim=21.1
GLIGHT PD VSS LIGHT VSS 250n
.ends raikol_bench_pd_pixel
