hydrofilter HD3 at 1 MHz, 200 mVpp differential
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn vdd probe_out1p probe_out1n
save @m.xprobe_sink1p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_sink1n.msky130_fd_pr__nfet_01v8[vdsat]
foreach k $pmos_sections
  save probe_x{$k}p probe_x{$k}n probe_out{$k}p probe_out{$k}n probe_src{$k}p probe_src{$k}n
  save @m.xprobe_input{$k}p.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_input{$k}n.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xprobe_sink{$k}p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_sink{$k}n.msky130_fd_pr__nfet_01v8[vdsat]
end
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata hd3_out.txt out

* saturation margins over the cycle, VDS less VDSAT of each probe
let first_p = v(probe_out1p) - @m.xprobe_sink1p.msky130_fd_pr__nfet_01v8[vdsat]
let first_n = v(probe_out1n) - @m.xprobe_sink1n.msky130_fd_pr__nfet_01v8[vdsat]
meas tran first_low_p min first_p from=2u to=6u
meas tran first_low_n min first_n from=2u to=6u
let first_sink_margin_v = min(first_low_p, first_low_n)

* the PMOS sections' input pairs and follower sinks, worst of them
let m1_margin_v = 1e3
let second_sink_margin_v = 1e3
foreach k $pmos_sections
  let margin_p = v(probe_src{$k}p) - v(probe_x{$k}p) - abs(@m.xprobe_input{$k}p.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_n = v(probe_src{$k}n) - v(probe_x{$k}n) - abs(@m.xprobe_input{$k}n.msky130_fd_pr__pfet_01v8[vdsat])
  meas tran low_p min margin_p from=2u to=6u
  meas tran low_n min margin_n from=2u to=6u
  let m1_margin_v = min(m1_margin_v, min(low_p, low_n))
  let sink_p = v(probe_out{$k}p) - @m.xprobe_sink{$k}p.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_n = v(probe_out{$k}n) - @m.xprobe_sink{$k}n.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran sink_low_p min sink_p from=2u to=6u
  meas tran sink_low_n min sink_n from=2u to=6u
  let second_sink_margin_v = min(second_sink_margin_v, min(sink_low_p, sink_low_n))
end
echo "m1_margin_v = $&m1_margin_v"
echo "first_sink_margin_v = $&first_sink_margin_v"
echo "second_sink_margin_v = $&second_sink_margin_v"
.endc
.end
