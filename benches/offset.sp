hydrofilter differential output offset, no input signal
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn
tran 20n 15u
let out = v(outp) - v(outn)
meas tran output_v avg out from=13u to=15u
let output_mv = 1000 * output_v
echo "output_mv = $&output_mv"
.endc
.end
