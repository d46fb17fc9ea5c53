* Channel under its sequencer, with a bench photodiode and switched ADC loads
.include ../../spice/raikol_channel.sp
.include drivers.sp
.include reference.sp
.include photodiode.sp

* the including deck sets digital (the sequencer's supply) and t_wake
.param light = 0.91
.param cycle = 50n
* the third clock edge after wake: two synchroniser stages, then the registered outputs
.param t_start = {t_wake + 125n}
.param t_shutter = {t_start + 3 * cycle}
.param t_transfer = {t_start + 27 * cycle}
.param t_frame = {45 * cycle}

* supplies, measured apart
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here; this source measures its share
vpixel vdd_pix vdd 0
vdigital vddd 0 {digital}
vconverter vadc 0 {vdd}

* bench reference follows wake
vwake_bench wake_bench 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {vdd})
xreference vdd 0 wake_bench iref raikol_bench_reference

* clock and controls of the sequencer, 2 ns edges through 1 kohm
vclock clock_src 0 PULSE(0 {digital} 25n 2n 2n 23n {cycle})
vreset reset_src 0 PWL(0 0 100n 0 102n {digital})
vwake wake_src 0 PWL(0 0 {t_wake} 0 {t_wake + 2n} {digital})
rclock clock_src clock 1k
rreset reset_src reset_n 1k
rwake wake_src wake 1k
cclock clock 0 5f
creset reset_n 0 5f
cwake wake 0 5f

* sequencer
* The thresholds coincide: a gap between them passes X, and Icarus takes 0->X and X->1 as
* two clock edges.
aread [wake reset_n clock] [dwake dreset dclock] threshold
.model threshold adc_bridge in_low={0.5 * digital} in_high={0.5 * digital} rise_delay=10p fall_delay=10p
asequencer [dwake dreset dclock] [dready den dshs dshr dsel dtx drst dpre dbias] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/raikol_sequencer.vvp"]
adrive [dbias dpre drst dtx dsel dshr dshs den dready] [bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in ready] level
.model level dac_bridge out_low=0 out_high={digital} t_rise=1n t_fall=1n
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light: a packet inside the wake-up shutter's transfer and inside rows 0, 2 and 4, 60 ns after
* TX rises, when the slowest TX edge at the far column has opened the transfer gate
* Lit and dark rows alternate, so each ADC sample starts from the far extreme that the row
* before left on the ADC capacitor.
* The shutter dumps what the photodiode gathered before wake-up, so row 0 starts from the same
* photodiode state as the rows after a dark one.
vlight light 0 PWL(0 0
+ {t_shutter + 60n} 0 {t_shutter + 62n} {light} {t_shutter + 80n} {light} {t_shutter + 82n} 0
+ {t_transfer + 60n} 0 {t_transfer + 62n} {light} {t_transfer + 80n} {light} {t_transfer + 82n} 0
+ {t_transfer + 2 * t_frame + 60n} 0 {t_transfer + 2 * t_frame + 62n} {light}
+ {t_transfer + 2 * t_frame + 80n} {light} {t_transfer + 2 * t_frame + 82n} 0
+ {t_transfer + 4 * t_frame + 60n} 0 {t_transfer + 4 * t_frame + 62n} {light}
+ {t_transfer + 4 * t_frame + 80n} {light} {t_transfer + 4 * t_frame + 82n} 0)
xphotodiode pdn 0 light raikol_bench_pd

xchan vdd vdd_pix 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

* ADC: kit transmission gates onto 1 pF MIMs, closed while ready is high
xready_buffer ready 0 0 vadc vadc sample sky130_fd_sc_hd__buf_2
xready_invert sample 0 0 vadc vadc sample_n sky130_fd_sc_hd__inv_2
xswitch_reset_n outr sample adc_reset 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_reset_p outr sample_n adc_reset vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_signal_n outs sample adc_signal 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_signal_p outs sample_n adc_signal vadc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset adc_reset 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal adc_signal 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* buffer output wiring to the ADC
cwire_reset outr 0 20f
cwire_signal outs 0 20f

* The floating column settles near 0.3 V after a long power-down. It starts at VDD here, the
* highest level a shorter one can leave, so the precharge has the most to pull down. The ADC
* capacitors start empty.
.ic v(xchan.col)={vdd} v(adc_reset)=0 v(adc_signal)=0
