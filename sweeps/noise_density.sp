hydrofilter input-referred noise density, 1 kHz to 20 MHz
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
ac lin 1 1e3 1e3
let dc_gain = mag(v(outp) - v(outn))
set dc_gain = "$&dc_gain"
echo "dc_gain = $dc_gain"

* integrated over the band of benches/noise.sp
noise v(outp, outn) vinp lin 5000 1e3 5e6 10000
let input_uvrms = 1e6 * onoise_total / $dc_gain
echo "input_uvrms = $&input_uvrms"

* Every point of the density is divided by the DC gain, not by the gain at its own
* frequency, so above the cutoff it reads as output noise scaled to the input.
noise v(outp, outn) vinp dec 40 1e3 20e6
setplot previous
let density_nv = 1e9 * onoise_spectrum / $dc_gain
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_nv
.endc
.end
