Raikol group: crosstalk from one lit column to its dark neighbours
.include spice/raikol_group.sp
.include spice/raikol_pixel.sp
.include spice/raikol_column.sp
.include benches/common/drivers.sp
.include benches/common/reference.sp
.include benches/common/photodiode.sp

* The group wakes and reads one row with the sequencer's timing, twice: a dark frame, then the
* same frame with column 5 lit. Column 5's signal hold node is strapped beside column 6's; the
* strips are mirrored so that the strap faces column 6's own signal node, which still tracks when
* column 5 falls, and not its held reset node. Each dark column's CDS output (OUTR - OUTS) is read
* at the end of the ADC window in both frames. The light is fixed, and the lit column falls 343 to
* 491 mV over the corners (lit_step_mv); crosstalk_mv is the largest move between the frames,
* scaled to a 400 mV step, since every path from the lit column to its neighbours is a
* capacitance or the shared bias, each linear in the step.
.param light = 0

* supplies
vsupply vdd 0 {vdd}
* pixel supply, tied to VDD here
vpixel vdd_pix vdd 0
vdigital vddd 0 {vddd}

* bench reference, on throughout
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* wake at 20 ns: PRE, the photodiodes emptied, the bias wait, then one row of 45 cycles at 20 MHz;
* 2 ns edges through 1 kohm into the drivers
vbias_in bias_src 0 PWL(0 0 20n 0 22n {vddd})
ven_in en_src 0 PWL(0 0 20n 0 22n {vddd})
vpre_in pre_src 0 PWL(0 0 20n 0 22n {vddd} 170n {vddd} 172n 0)
vrst_in rst_src 0 PWL(0 0 170n 0 172n {vddd} 370n {vddd} 372n 0 620n 0 622n {vddd} 820n {vddd} 822n 0)
vtx_in tx_src 0 PWL(0 0 170n 0 172n {vddd} 370n {vddd} 372n 0 1370n 0 1372n {vddd} 1570n {vddd} 1572n 0)
vsel_in sel_src 0 PWL(0 0 620n 0 622n {vddd} 2420n {vddd} 2422n 0)
vshr_in shr_src 0 PWL(0 0 620n 0 622n {vddd} 1320n {vddd} 1322n 0)
vshs_in shs_src 0 PWL(0 0 1370n 0 1372n {vddd} 2370n {vddd} 2372n 0)
rbias_in bias_src bias_in 1k
ren_in en_src en_in 1k
rpre_in pre_src pre_in 1k
rsel_in sel_src sel_in 1k
rrst_in rst_src rst_in 1k
rtx_in tx_src tx_in 1k
rshr_in shr_src shr_in 1k
rshs_in shs_src shs_in 1k
xdrivers vdd vdd_pix vddd 0 bias_in pre_in rst_in tx_in sel_in shr_in shs_in en_in
+ bias_en pre rst_n tx sel shr shs en raikol_bench_drivers

* light on column 5 only, 60 ns after TX rises, when the slowest TX edge has opened the gate
vlight light 0 PWL(0 0 1430n 0 1432n {light} 1450n {light} 1452n 0)
vdark dark 0 0

* a pixel and a column line a column
xphotodiode1 pdn1 0 dark raikol_bench_pd
xpix1 vdd_pix 0 pdn1 rst_n tx sel pix1 raikol_pixel
xcol1 vdd_pix 0 pix1 col1 raikol_column
xphotodiode2 pdn2 0 dark raikol_bench_pd
xpix2 vdd_pix 0 pdn2 rst_n tx sel pix2 raikol_pixel
xcol2 vdd_pix 0 pix2 col2 raikol_column
xphotodiode3 pdn3 0 dark raikol_bench_pd
xpix3 vdd_pix 0 pdn3 rst_n tx sel pix3 raikol_pixel
xcol3 vdd_pix 0 pix3 col3 raikol_column
xphotodiode4 pdn4 0 dark raikol_bench_pd
xpix4 vdd_pix 0 pdn4 rst_n tx sel pix4 raikol_pixel
xcol4 vdd_pix 0 pix4 col4 raikol_column
xphotodiode5 pdn5 0 light raikol_bench_pd
xpix5 vdd_pix 0 pdn5 rst_n tx sel pix5 raikol_pixel
xcol5 vdd_pix 0 pix5 col5 raikol_column
xphotodiode6 pdn6 0 dark raikol_bench_pd
xpix6 vdd_pix 0 pdn6 rst_n tx sel pix6 raikol_pixel
xcol6 vdd_pix 0 pix6 col6 raikol_column
xphotodiode7 pdn7 0 dark raikol_bench_pd
xpix7 vdd_pix 0 pdn7 rst_n tx sel pix7 raikol_pixel
xcol7 vdd_pix 0 pix7 col7 raikol_column
xphotodiode8 pdn8 0 dark raikol_bench_pd
xpix8 vdd_pix 0 pdn8 rst_n tx sel pix8 raikol_pixel
xcol8 vdd_pix 0 pix8 col8 raikol_column

xgroup vdd vdd_pix 0 iref bias_en pre shr shs en
+ col1 col2 col3 col4 col5 col6 col7 col8
+ outr1 outr2 outr3 outr4 outr5 outr6 outr7 outr8
+ outs1 outs2 outs3 outs4 outs5 outs6 outs7 outs8 raikol_group

* ADC sampling loads, 1 pF each
xload_reset1 outr1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal1 outs1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset2 outr2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal2 outs2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset3 outr3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal3 outs3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset4 outr4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal4 outs4 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset5 outr5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal5 outs5 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset6 outr6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal6 outs6 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset7 outr7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal7 outs7 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_reset8 outr8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal8 outs8 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.save v(outr1) v(outs1) v(outr2) v(outs2) v(outr3) v(outs3) v(outr4) v(outs4) v(outr5) v(outs5) v(outr6) v(outs6) v(outr7) v(outs7) v(outr8) v(outs8) v(col5)
.options method=gear

.control
set num_threads=1
* dark frame: each column's CDS, kept in a list, since vectors do not outlive the next run
tran 1n 2.82u 0 1n
set darks = ( )
foreach k 1 2 3 4 5 6 7 8
  meas tran dark_reset find v(outr{$k}) at=2.8u
  meas tran dark_signal find v(outs{$k}) at=2.8u
  let dark_cds = dark_reset - dark_signal
  set darks = ( $darks $&dark_cds )
end
* the same frame with the light
alterparam light = 1.1
reset
tran 1n 2.82u 0 1n
compose dark values $darks
meas tran lit_reset find v(col5) at=1.3u
meas tran lit_signal find v(col5) at=2.35u
let lit_step_mv = 1000 * (lit_reset - lit_signal)
* every dark column's move, column 5 (lit) left out
let largest_move_mv = 0
foreach k 1 2 3 4 6 7 8
  meas tran column_reset find v(outr{$k}) at=2.8u
  meas tran column_signal find v(outs{$k}) at=2.8u
  let index = $k - 1
  let move_mv = 1000 * (column_reset - column_signal - dark[index])
  let largest_move_mv = max(largest_move_mv, abs(move_mv))
  echo "move{$k}_mv = $&move_mv"
end
let crosstalk_mv = largest_move_mv * 400 / lit_step_mv
echo "lit_step_mv = $&lit_step_mv"
echo "largest_move_mv = $&largest_move_mv"
echo "crosstalk_mv = $&crosstalk_mv"
.endc
.end
