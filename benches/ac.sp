hydrofilter ac response
.include design/hydrofilter.spice
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
ac dec 100 1e3 1e8
let response = db(v(outp) - v(outn))
let relative = response - response[0]
meas ac dc_gain_db find response at=1e3
meas ac f3db when relative=-3
meas ac peaking_db max relative
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
wrdata ac_response.txt response

* group delay at 100 kHz and its largest deviation over the passband
let group_delay = -deriv(cph(v(outp) - v(outn))) / (2 * pi)
meas ac group_delay_s find group_delay at=1e5
let deviation = abs(group_delay - group_delay_s)
meas ac deviation_s max deviation from=1e5 to=4e6
let group_delay_ns = 1e9 * group_delay_s
let group_delay_deviation_ns = 1e9 * deviation_s
echo "group_delay_ns = $&group_delay_ns"
echo "group_delay_deviation_ns = $&group_delay_deviation_ns"
wrdata ac_group_delay.txt group_delay

* biquad Q from the frequency where each stage is 90 degrees off its DC phase
let first = (v(xdut.mid_p) - v(xdut.mid_n)) / (v(inp) - v(inn))
let second = (v(xdut.pre_p) - v(xdut.pre_n)) / (v(xdut.mid_p) - v(xdut.mid_n))
let first_real = real(first)
let second_real = real(second)
let first_mag = mag(first)
let second_mag = mag(second)
meas ac f0_first when first_real=0
meas ac f0_second when second_real=0
meas ac peak_first find first_mag at=f0_first
meas ac peak_second find second_mag at=f0_second
let q1 = peak_first / first_mag[0]
let q2 = peak_second / second_mag[0]
echo "q1 = $&q1"
echo "q2 = $&q2"

* bias core at this operating point, seven diode fingers
let bias_core_ua = 7e6 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
echo "bias_core_ua = $&bias_core_ua"

* untrimmed cutoff, mid code at the corner
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $corner_vdd
ac dec 100 1e3 1e8
let relative = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
meas ac f3db_untrimmed when relative=-3
let f3db_untrimmed_mhz = f3db_untrimmed / 1e6
echo "f3db_untrimmed_mhz = $&f3db_untrimmed_mhz"
.endc
.end
