hydrofilter follower current swing, 200 mVpp differential at 5 MHz
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 5e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 5e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

* Each section's follower carries its sink's bias and C2's signal current, which grows with
* frequency and is largest in the high-Q section. A probe follower of the same length, biased
* through copies of the section's x and output nets, follows that follower's current over the
* cycle; the swing over the mean does not depend on the probe's width. The swing is half the
* peak-to-peak current over the mean, worst of the two sides, after 2 us to settle.
.control
set k = 1
foreach name $section_names
  save @m.xprobe_follower{$k}p.msky130_fd_pr__nfet_01v8[id] @m.xprobe_follower{$k}n.msky130_fd_pr__nfet_01v8[id]
  let next = $k + 1
  set k = "$&next"
end
tran 1n 4u 0 1n
set k = 1
let swing_worst_pct = 0
foreach name $section_names
  let ip = @m.xprobe_follower{$k}p.msky130_fd_pr__nfet_01v8[id]
  let in = @m.xprobe_follower{$k}n.msky130_fd_pr__nfet_01v8[id]
  meas tran ip_max max ip from=2u to=4u
  meas tran ip_min min ip from=2u to=4u
  meas tran ip_avg avg ip from=2u to=4u
  meas tran in_max max in from=2u to=4u
  meas tran in_min min in from=2u to=4u
  meas tran in_avg avg in from=2u to=4u
  let swing = 100 * max((ip_max - ip_min) / (2 * ip_avg), (in_max - in_min) / (2 * in_avg))
  echo "swing_{$name}_pct = $&swing"
  let swing_worst_pct = max(swing_worst_pct, swing)
  let next = $k + 1
  set k = "$&next"
end
echo "swing_worst_pct = $&swing_worst_pct"
.endc
.end
