hydrofilter common-mode loops kicked by a current step into each biquad's x nodes
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0

* 1 uA into both x nodes of each section in turn, every 4 us from 2 us
vkick1 kick1 0 dc 0 pwl(0 0 2u 0 2.01u 1u)
vkick2 kick2 0 dc 0 pwl(0 0 6u 0 6.01u 1u)
vkick3 kick3 0 dc 0 pwl(0 0 10u 0 10.01u 1u)
.include benches/trim.inc

.control
set outputs = ( $section_outputs )
set names = ( $section_names )
set stop = 10u
if $filter_sections = 3
  set stop = 14u
end
foreach output $outputs
  save xdut.{$output}_p xdut.{$output}_n
end
tran 2n $stop 0 2n

* each section's output common mode against its level before and after its own kick
set k = 0
foreach output $outputs
  let common = (v(xdut.{$output}_p) + v(xdut.{$output}_n)) / 2
  let kick = 2e-6 + 4e-6 * $k
  let settled = kick - 0.5e-6
  let late = kick + 3.5e-6
  let next_kick = kick + 4e-6
  meas tran before avg common from=$&settled to=$&kick
  meas tran after avg common from=$&late to=$&next_kick
  let excess = (after - before) / abs(after - before) * (common - after)
  meas tran peak max excess from=$&kick to=$&next_kick
  let overshoot = max(0, 100 * peak / abs(after - before))
  let next = $k + 1
  set k = "$&next"
  set name = $names[$k]
  echo "overshoot_{$name}_pct = $&overshoot"
end
.endc
.end
