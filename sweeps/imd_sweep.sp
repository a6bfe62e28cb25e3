hydrofilter two-tone intermodulation across the passband
.include benches/harness.inc
.csparam input_cm = {input_cm}
vinp source_p tone_p dc 0 ac 0.5 sin(0 0.025 0.9e6)
vinn source_n tone_n dc 0 ac 0.5 180 sin(0 -0.025 0.9e6)
vtwop tone_p 0 dc {input_cm} sin({input_cm} 0.025 1.1e6)
vtwon tone_n 0 dc {input_cm} sin({input_cm} -0.025 1.1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn

* two tones 200 kHz apart, 100 mVpp differential each, centred from 1 to 4 MHz
foreach kilohertz 1000 1500 2000 2500 3000 3500 4000
  let low = ($kilohertz - 100) * 1e3
  let high = ($kilohertz + 100) * 1e3
  alter @vinp[sin] = [ 0 0.025 $&low ]
  alter @vinn[sin] = [ 0 -0.025 $&low ]
  alter @vtwop[sin] = [ $&input_cm 0.025 $&high ]
  alter @vtwon[sin] = [ $&input_cm -0.025 $&high ]
  tran 2n 15u 0 2n
  let out = v(outp) - v(outn)
  wrdata imd_{$kilohertz}khz.txt out
end
.endc
.end
