hydrofilter common-mode loops kicked by a current step into each biquad's x nodes
.include design/hydrofilter.spice
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0

* 1 uA into both x nodes of the first biquad at 2 us, of the second at 6 us
ikickfirstp 0 xdut.xbq1.xp dc 0 pwl(0 0 2u 0 2.01u 1u)
ikickfirstn 0 xdut.xbq1.xn dc 0 pwl(0 0 2u 0 2.01u 1u)
ikicksecondp 0 xdut.xbq2.xp dc 0 pwl(0 0 6u 0 6.01u 1u)
ikicksecondn 0 xdut.xbq2.xn dc 0 pwl(0 0 6u 0 6.01u 1u)
.include benches/trim.inc

.control
save xdut.mid_p xdut.mid_n xdut.pre_p xdut.pre_n
tran 2n 10u 0 2n
let first = (v(xdut.mid_p) + v(xdut.mid_n)) / 2
let second = (v(xdut.pre_p) + v(xdut.pre_n)) / 2

meas tran first_before avg first from=1.5u to=2u
meas tran first_after avg first from=5.5u to=6u
let excess = (first_after - first_before) / abs(first_after - first_before) * (first - first_after)
meas tran first_peak max excess from=2u to=6u
let overshoot_first_pct = max(0, 100 * first_peak / abs(first_after - first_before))

meas tran second_before avg second from=5.5u to=6u
meas tran second_after avg second from=9.5u to=10u
let excess = (second_after - second_before) / abs(second_after - second_before) * (second - second_after)
meas tran second_peak max excess from=6u to=10u
let overshoot_second_pct = max(0, 100 * second_peak / abs(second_after - second_before))
echo "overshoot_first_pct = $&overshoot_first_pct"
echo "overshoot_second_pct = $&overshoot_second_pct"
.endc
.end
