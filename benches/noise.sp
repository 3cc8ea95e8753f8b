* ------------------------------------------------------------------------------
* noise.sp      noise figure at f0 from .noise
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- drive
* One source drives both sides so that .noise refers everything to the
* differential EMF behind the two 50 ohm resistors.
v_drive  drive  0  dc 0  ac 1
e_src_p  src_p  0  drive  0   0.5
e_src_n  src_n  0  drive  0  -0.5
b_temp   kelvin 0  v = temper + 273.15
r_temp   kelvin 0  1meg

.control
option num_threads=1
op
let kelvin = v(kelvin)
noise v(outp, outn) v_drive lin 161 2.36g 2.52g
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let peak = vecmax(gain)
let at_peak = gain ge peak
let f0_ghz = mean(frequency * at_peak) / mean(at_peak) / 1e9
let source_density = 4 * 1.380649e-23 * op1.kelvin * 100
let nf_all = 10 * log10(inoise_spectrum ^ 2 / source_density)
let nf_db = mean(nf_all * at_peak) / mean(at_peak)
echo "noise_f0_ghz = $&f0_ghz"
echo "nf_db = $&nf_db"
.endc

.end
