Raikol output noise estimate
.include benches/common/track.sp

* An estimate from .noise: ngspice has no periodic noise analysis and its devices are silent
* in transient. The channel sits in track at the signal level (row selected, signal switch
* closed) and the track-mode noise at OUTS is integrated over 1 kHz to 1 GHz, which the hold
* folds into one sample. The reset and signal samples are taken as uncorrelated, so the
* differential CDS output carries sqrt(2) times one sample. The reset kT/C of the floating
* diffusion cancels in CDS, so the floating diffusion is held at its signal level through a
* noiseless resistor.

* floating diffusion at the signal level, 400 mV below the supply
vsignal fd_level 0 dc {vdd - 0.4} ac 1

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
