hydrofilter supply current and output level with no enable current
.include benches/harness.inc
vinp source_p 0 dc {input_cm}
vinn source_n 0 dc {input_cm}
ienable vdd ien dc 0
vstep supply_step 0 0

.control
save outp outn vsup#branch
tran 10n 20u
let supply = -i(vsup)
let common = (v(outp) + v(outn)) / 2
meas tran supply_a avg supply from=18u to=20u
meas tran powerdown_cm_v avg common from=18u to=20u
let powerdown_na = 1e9 * supply_a
echo "powerdown_na = $&powerdown_na"
.endc
.end
