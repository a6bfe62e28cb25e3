hydrofilter start-up from the enable current
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})

* short disables for the second run: the enable current is taken back out of ien for 0.2,
* 0.5, 1 and 2 us, each time after the filter has settled again
vdisable disable 0 dc 0 pwl(0 0 8u 0 8.01u 1 8.19u 1 8.2u 0 14u 0 14.01u 1 14.49u 1 14.5u 0
+ 20u 0 20.01u 1 20.99u 1 21u 0 27u 0 27.01u 1 28.99u 1 29u 0)
vdisabled disabled 0 dc 0
bdisable ien vdd i = v(disabled) * v(disable) * {enable_current}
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

* wake-up after each short disable, against the settled state at the end of the run
* A window whose error never reaches its bound counts as settled at once, one still over
* it at the window's end as the whole window.
set first_settle = "$&settle_us"
alter vdisabled dc = 1
tran 10n 38u
let common = (v(outp) + v(outn)) / 2
let core = @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
meas tran common_final avg common from=36u to=38u
meas tran core_final avg core from=36u to=38u
let common_error = abs(common - common_final)
let core_error = abs(core / core_final - 1)
let wakeup_us = $first_settle
compose starts values 8.2e-6 14.5e-6 21e-6 29e-6
compose ends values 14e-6 20e-6 27e-6 36e-6
foreach k 0 1 2 3
  let start = starts[$k]
  let end = ends[$k]
  let common_settled = start
  let core_settled = start
  meas tran common_settled when common_error=2m cross=last from=$&start to=$&end
  meas tran core_settled when core_error=0.01 cross=last from=$&start to=$&end
  let settled = max(common_settled, core_settled)
  meas tran common_left find common_error at=$&end
  meas tran core_left find core_error at=$&end
  if common_left >= 2m | core_left >= 0.01
    let settled = end
  end
  let wakeup_us = max(wakeup_us, 1e6 * (settled - start))
end
echo "wakeup_us = $&wakeup_us"
.endc
.end
