hydrofilter input-referred noise, 1 kHz to 5 MHz
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
ac lin 1 1e3 1e3

* seven core diode fingers, at the operating point of the corner that the ac run just solved
let bias_core_ua = 7e6 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
set bias_core = "$&bias_core_ua"
let dc_gain = mag(v(outp) - v(outn))
set dc_gain = "$&dc_gain"
noise v(outp, outn) vinp lin 5000 1e3 5e6 10000
let input_uvrms = 1e6 * onoise_total / $dc_gain
echo "input_uvrms = $&input_uvrms"
echo "bias_core_ua = $bias_core"

* per-device totals for the contributor list
let dc_gain = $dc_gain
set filetype = ascii
write noise_integrated.raw
.endc
.end
