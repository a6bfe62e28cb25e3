hydrofilter start-up from the enable current
.include design/hydrofilter.spice
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})
vstep supply_step 0 0
.include benches/trim.inc

.control
* every inner node of the bias block
set bias_nodes = ( enx enb pcore rtop kick kp )
save outp outn vdd vsup#branch @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
foreach node $bias_nodes
  save xdut.xbias.$node
end
tran 10n 25u
let common = (v(outp) + v(outn)) / 2
let core = @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
let supply = -v(vdd) * i(vsup)
meas tran output_cm_v avg common from=23u to=25u
meas tran core_final avg core from=23u to=25u
meas tran power_w avg supply from=23u to=25u

* settled: output common mode within 2 mV and core current within 1 %
let common_error = abs(common - output_cm_v)
let core_error = abs(core / core_final - 1)
* A bias that never starts leaves the errors flat, so both measures find nothing and keep
* the end of the run, which reads as not settled.
let common_settled = 25u
let core_settled = 25u
meas tran common_settled when common_error=2m cross=last
meas tran core_settled when core_error=0.01 cross=last
let settle_us = 1e6 * (max(common_settled, core_settled) - 1u)
let power_mw = 1e3 * power_w
echo "settle_us = $&settle_us"
echo "power_mw = $&power_mw"

* worst swing of an inner bias node past vdd or vss
let bias_excursion_v = -vecmax(v(vdd))
foreach node $bias_nodes
  let above = vecmax(v(xdut.xbias.$node) - v(vdd))
  let below = vecmax(-v(xdut.xbias.$node))
  let bias_excursion_v = max(bias_excursion_v, max(above, below))
end
echo "bias_excursion_v = $&bias_excursion_v"
.endc
.end
