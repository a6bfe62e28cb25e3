hydrofilter power-up with the enable current present from time zero
.include design/hydrofilter.spice
.param input_cm = 1.25
.param enable_current = 1u
.param ramp = 10u

* supply ramps from 0 at 1 us, code 8 on the pins: trim3 tied to the supply, the rest to vss
vsup vdd 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
rsourcep source_p inp 500
rsourcen source_n inn 500
vinp source_p 0 dc {input_cm}
vinn source_n 0 dc {input_cm}
ienable vdd ien dc {enable_current}
xdut vdd 0 inp inn outp outn ien 0 0 0 vdd hydrofilter
csamplep outp 0 1p
csamplen outn 0 1p
.include benches/core_probe.inc

.control
set bias_nodes = ( enx enb pcore rtop kick kp )
save outp outn vdd @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
foreach node $bias_nodes
  save xdut.xbias.$node
end
tran 10n 30u
let common = (v(outp) + v(outn)) / 2
let core = 7 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
meas tran ramp_cm avg common from=28u to=30u
meas tran ramp_core avg core from=28u to=30u
let worst = 0
foreach node $bias_nodes
  let above = vecmax(v(xdut.xbias.$node) - v(vdd))
  let below = vecmax(-v(xdut.xbias.$node))
  echo "$node above $&above below $&below"
  let worst = max(worst, max(above, below))
end
echo "ramp_excursion_v = $&worst"
print ramp_cm ramp_core

.endc
.end
