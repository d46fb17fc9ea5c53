* Raikol bench photodiode charge model
* The photodiode is represented by the charge it hands over at transfer: LIGHT (a bench
* voltage) draws 250 nA per volt out of PD, and the bench pulses it for 20 ns just after TX
* opens, so the charge leaves the floating diffusion through the transfer gate. A pulse of
* V volts moves 5 fC x V. Between transfers PD rests at the transfer gate's channel level.
.subckt raikol_bench_pd PD VSS LIGHT

* transfer node, 1 x 1 um junction
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

* photo charge
GLIGHT PD VSS LIGHT VSS 250n
.ends raikol_bench_pd
