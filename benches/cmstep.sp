hydrofilter output common mode after a 50 mV supply step
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 dc 0 pwl(0 0 2u 0 2.01u 50m)
.include benches/trim.inc

.control
save outp outn
tran 2n 6u 0 2n
let common = (v(outp) + v(outn)) / 2
meas tran before avg common from=1.5u to=2u
meas tran after avg common from=5.5u to=6u
let direction = (after - before) / abs(after - before)
let excess = direction * (common - after)
meas tran excess_peak max excess from=2u to=6u
let overshoot_pct = max(0, 100 * excess_peak / abs(after - before))
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
