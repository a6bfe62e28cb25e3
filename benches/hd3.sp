hydrofilter HD3 at 1 MHz, 200 mVpp differential
.include design/hydrofilter.spice
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn vdd xdut.xbq2.xp xdut.xbq2.xn
save @m.xdut.xbq2.xm1p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbq2.xm1n.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata hd3_out.txt out

* saturation margin of the second biquad's input pair over the cycle
let margin_p = v(vdd) - v(xdut.xbq2.xp) - abs(@m.xdut.xbq2.xm1p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vdd) - v(xdut.xbq2.xn) - abs(@m.xdut.xbq2.xm1n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low_p min margin_p from=2u to=6u
meas tran low_n min margin_n from=2u to=6u
let m1_margin_v = min(low_p, low_n)
echo "m1_margin_v = $&m1_margin_v"
.endc
.end
