hydrofilter recovery after a full-scale burst, against a run without it
.include benches/harness.inc

* small 1 MHz tone, 20 mVpp differential, with a 1 us burst of 1.6 Vpp differential on top
.param burst_amplitude = 0.4
.param burst_start = 6u
.param burst_length = 1u
.param burst_edge = 10n
.csparam burst_level_v = {burst_amplitude}
.csparam burst_from = {burst_start}
.csparam burst_to = {burst_start + burst_length}
vinp source_p burst_p dc 0 ac 0.5 sin(0 5m 1e6)
vinn source_n burst_n dc 0 ac 0.5 180 sin(0 -5m 1e6)
vgate gate 0 dc 0 pwl(0 0 {burst_start} 0 {burst_start + burst_edge} 1 {burst_start + burst_length - burst_edge} 1 {burst_start + burst_length} 0)
vfrequency burst_frequency 0 dc 3e6
vlevel burst_level 0 dc {burst_amplitude}
bburstp burst_p 0 v = {input_cm} + v(burst_level) * v(gate) * sin(2 * pi * v(burst_frequency) * (time - {burst_start}))
bburstn burst_n 0 v = {input_cm} - v(burst_level) * v(gate) * sin(2 * pi * v(burst_frequency) * (time - {burst_start}))
ienable vdd ien dc {enable_current} pwl(0 0 1u 0 1.1u {enable_current})
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn

* run without the burst
alter vlevel dc = 0
tran 1n 10u 0 1n
linearize outp outn
set clean = $curplot

* recovered once the output stays within 2 mV differential and 10 mV common mode of that run
alter vlevel dc = burst_level_v
foreach megahertz 3 12
  alter vfrequency dc = $megahertz * 1e6
  tran 1n 10u 0 1n
  linearize outp outn
  let differential_error = abs((v(outp) - v(outn)) - ({$clean}.v(outp) - {$clean}.v(outn))) / 2m
  let common_error = abs((v(outp) + v(outn)) - ({$clean}.v(outp) + {$clean}.v(outn))) / 20m
  let error = (differential_error + common_error + abs(differential_error - common_error)) / 2
  wrdata overload_{$megahertz}mhz.txt differential_error common_error

* An error still over its bound at the end of the run reads as the whole time after the burst.
  let recovered = 10u
  meas tran recovered when error=1 cross=last from=$&burst_from
  if error[length(error) - 1] >= 1
    let recovered = 10u
  end
  let recovery_us = 1e6 * (recovered - burst_to)
  echo "recovery_$megahertz{mhz}_us = $&recovery_us"
end
.endc
.end
