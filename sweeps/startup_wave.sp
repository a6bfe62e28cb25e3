hydrofilter start-up from the enable current, with its waveform
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
tran 10n 25u
let common = (v(outp) + v(outn)) / 2
let core = @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
meas tran output_cm_v avg common from=23u to=25u
meas tran core_final avg core from=23u to=25u

* settled as in benches/startup.sp, 2 mV on the output common mode and 1 % on the core
let common_error = abs(common - output_cm_v)
let core_error = abs(core / core_final - 1)
let common_settled = 25u
let core_settled = 25u
meas tran common_settled when common_error=2m cross=last
meas tran core_settled when core_error=0.01 cross=last
let settle_us = 1e6 * (max(common_settled, core_settled) - 1u)
echo "settle_us = $&settle_us"
echo "output_cm_v = $&output_cm_v"

* seven core diode fingers, as in benches/noise.sp
let core_ua = 7e6 * core
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt common core_ua
.endc
.end
