Raikol output noise estimate
.include spice/raikol_channel.sp
.include benches/common/reference.sp

* An estimate from .noise: ngspice has no periodic noise analysis and its devices are silent
* in transient. The channel sits in track at the signal level (row selected, signal switch
* closed) and the track-mode noise at OUTS is integrated over 1 kHz to 1 GHz, which the hold
* folds into one sample. The reset and signal samples are taken as uncorrelated, so the
* differential CDS output carries sqrt(2) times one sample. The reset kT/C of the floating
* diffusion cancels in CDS, so the floating diffusion is held at its signal level through a
* noiseless resistor.

* supplies
vsupply vdd 0 {vdd}

* bench reference
vreference_on reference_on 0 {vdd}
xreference vdd 0 reference_on iref raikol_bench_reference

* static controls through 1 kohm
vhigh control_high 0 {vdd}
vlow control_low 0 0
rbias control_high bias_en 1k
renable control_high en 1k
rselect control_high sel 1k
rsample_signal control_high shs 1k
rsample_reset control_low shr 1k
rreset control_high rst_n 1k
rtransfer control_low tx 1k
rprecharge control_low pre 1k

* floating diffusion at the signal level, 400 mV below the supply
vsignal fd_level 0 dc {vdd - 0.4} ac 1
rhold fd_level xchan.xpix.fd 1g noisy=0
cpd pdn 0 1f

* ADC sampling loads, 1 pF each
xload_reset outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_signal outs 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xchan vdd 0 iref bias_en pre rst_n tx sel shr shs en pdn outr outs raikol_channel

* KLU gives wrong .noise results here
.options sparse

.control
set num_threads=1
noise v(outs) vsignal dec 20 1k 1g
setplot noise2
let sample_uv = 1e6 * onoise_total
let output_uv = sqrt(2) * sample_uv
echo "sample_uv = $&sample_uv"
echo "output_uv = $&output_uv"
.endc
.end
