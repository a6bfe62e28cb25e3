hydrofilter HD3 at 1 MHz, 200 mVpp differential
.include design/hydrofilter.spice
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.include benches/probes.inc

.control
save outp outn vdd xdut.xbq2.xp xdut.xbq2.xn xdut.mid_p xdut.mid_n xdut.pre_p xdut.pre_n
save @m.xprobe_input_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_input_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xprobe_first_sink_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_first_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_second_sink_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_second_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata hd3_out.txt out

* saturation margins over the cycle, VDS less VDSAT of each probe
let margin_p = v(vdd) - v(xdut.xbq2.xp) - abs(@m.xprobe_input_p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vdd) - v(xdut.xbq2.xn) - abs(@m.xprobe_input_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low_p min margin_p from=2u to=6u
meas tran low_n min margin_n from=2u to=6u
let m1_margin_v = min(low_p, low_n)
echo "m1_margin_v = $&m1_margin_v"

let first_p = v(xdut.mid_p) - @m.xprobe_first_sink_p.msky130_fd_pr__nfet_01v8[vdsat]
let first_n = v(xdut.mid_n) - @m.xprobe_first_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
meas tran first_low_p min first_p from=2u to=6u
meas tran first_low_n min first_n from=2u to=6u
let first_sink_margin_v = min(first_low_p, first_low_n)
echo "first_sink_margin_v = $&first_sink_margin_v"

let second_p = v(xdut.pre_p) - @m.xprobe_second_sink_p.msky130_fd_pr__nfet_01v8[vdsat]
let second_n = v(xdut.pre_n) - @m.xprobe_second_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
meas tran second_low_p min second_p from=2u to=6u
meas tran second_low_n min second_n from=2u to=6u
let second_sink_margin_v = min(second_low_p, second_low_n)
echo "second_sink_margin_v = $&second_sink_margin_v"
.endc
.end
