hydrofilter passes 1 MHz and rejects 20 MHz, from enable
.include benches/harness.inc
vinp source_p tone_p dc 0 ac 0.5 sin(0 25m 1e6)
vinn source_n tone_n dc 0 ac 0.5 180 sin(0 -25m 1e6)
vstopp tone_p 0 dc {input_cm} sin({input_cm} 25m 20e6)
vstopn tone_n 0 dc {input_cm} sin({input_cm} -25m 20e6)
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn
tran 1n 12u 0 1n
let out = v(outp) - v(outn)
wrdata function_out.txt out
.endc
.end
