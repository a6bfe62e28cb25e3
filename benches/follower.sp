hydrofilter follower body factor n = gs / gm3, from the follower's own gain
.include design/hydrofilter.spice
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

* At 1 kHz no capacitor carries current, so each follower's gain from x to its output is
* gm3 over the whole conductance at its output, 1/n. Node voltages only, since the drawn
* biquad's devices are renamed by the extraction.
.control
ac lin 1 1e3 1e3
let n_first = mag((v(xdut.xbq1.xp) - v(xdut.xbq1.xn)) / (v(xdut.mid_p) - v(xdut.mid_n)))
let n_second = mag((v(xdut.xbq2.xp) - v(xdut.xbq2.xn)) / (v(xdut.pre_p) - v(xdut.pre_n)))
echo "n_first = $&n_first"
echo "n_second = $&n_second"
.endc
.end
