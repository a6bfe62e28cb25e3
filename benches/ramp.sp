hydrofilter power-up with the enable current present from time zero
.include benches/harness.inc

* supply ramps from 0 at 1 us, code 8 on the pins
* With reference = 1 the supply is up from the start and the enable steps at 1 us instead,
* which is the normal start-up that the ramps are compared with.
.param reference = 1
.param ramp = 10u
vstep supply_step 0 pwl(0 {vdd * (reference - 1)} 1u {vdd * (reference - 1)} {1u + ramp} 0)
vinp source_p 0 dc {input_cm}
vinn source_n 0 dc {input_cm}
ienable vdd ien pwl(0 {enable_current * (1 - reference)} 1u {enable_current * (1 - reference)} 1.1u {enable_current})
.include benches/core_probe.inc

.control
set bias_nodes = ( enx enb pcore rtop kick kp )
save outp outn vdd @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
foreach node $bias_nodes
  save xdut.xbias.$node
end

* reference start-up
tran 10n 25u
let common = (v(outp) + v(outn)) / 2
let core = 7 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
meas tran reference_cm avg common from=23u to=25u
meas tran reference_core avg core from=23u to=25u
set reference_cm = "$&reference_cm"
set reference_core = "$&reference_core"

* 10 us and 1 us ramps from 0 with the enable present throughout
* Worst values are kept in set variables, because each tran opens a new plot.
set excursion = 0
set cm_error = 0
set core_error = 0
alterparam reference = 0
foreach ramp 10u 1u
  alterparam ramp = $ramp
  reset
  save outp outn vdd @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
  foreach node $bias_nodes
    save xdut.xbias.$node
  end
  tran 10n 25u
  let common = (v(outp) + v(outn)) / 2
  let core = 7 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
  meas tran final_cm avg common from=23u to=25u
  meas tran final_core avg core from=23u to=25u
  let worst = max($cm_error, 1e3 * abs(final_cm - $reference_cm))
  set cm_error = "$&worst"
  let worst = max($core_error, 100 * abs(final_core / $reference_core - 1))
  set core_error = "$&worst"
  foreach node $bias_nodes
    let above = vecmax(v(xdut.xbias.$node) - v(vdd))
    let below = vecmax(-v(xdut.xbias.$node))
    let worst = max($excursion, max(above, below))
    set excursion = "$&worst"
  end
end
echo "ramp_excursion_v = $excursion"
echo "ramp_cm_error_mv = $cm_error"
echo "ramp_core_error_pct = $core_error"
.endc
.end
