hydrofilter ac response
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

* each section's f0, where it is 90 degrees off its DC phase, and its Q from its gain there
set outputs = ( $section_outputs )
let previous = v(inp) - v(inn)
set k = 1
foreach output $outputs
  let stage = (v(xdut.{$output}_p) - v(xdut.{$output}_n)) / previous
  let stage_real = real(stage)
  let stage_mag = mag(stage)
  meas ac f0_$k when stage_real=0
  meas ac peak_$k find stage_mag at=f0_$k
  let section_q = peak_$k / stage_mag[0]
  echo "q$k = $&section_q"
  let previous = v(xdut.{$output}_p) - v(xdut.{$output}_n)
  let next = $k + 1
  set k = "$&next"
end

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
* sixth order: the high-Q section's f0 against the other two, at every code
if $filter_sections = 3
  set spread = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vtrim0 dc = $corner_vdd * ($code % 2)
    alter vtrim1 dc = $corner_vdd * (floor($code / 2) % 2)
    alter vtrim2 dc = $corner_vdd * (floor($code / 4) % 2)
    alter vtrim3 dc = $corner_vdd * floor($code / 8)
    ac dec 200 1e6 2e7
    let previous = v(inp) - v(inn)
    set k = 1
    foreach output $outputs
      let stage_real = real((v(xdut.{$output}_p) - v(xdut.{$output}_n)) / previous)
      meas ac section_f0_$k when stage_real=0
      let previous = v(xdut.{$output}_p) - v(xdut.{$output}_n)
      let next = $k + 1
      set k = "$&next"
    end
    let against_first = 100 * abs(section_f0_2 / section_f0_1 - 1)
    let against_third = 100 * abs(section_f0_2 / section_f0_3 - 1)
    let worst = max($spread, max(against_first, against_third))
    set spread = "$&worst"
  end
  echo "f0_spread_pct = $spread"
end
.endc
.end
