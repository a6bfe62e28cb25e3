hydrofilter HD3 at 1 MHz against the input amplitude
.include benches/harness.inc
.csparam input_cm = {input_cm}
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.0125 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.0125 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
save outp outn

* one run and one waveform for each differential amplitude in mVpp
foreach mvpp 50 100 200 500 1000
  let peak = $mvpp / 4000
  let trough = -peak
  alter @vinp[sin] = [ $&input_cm $&peak 1e6 ]
  alter @vinn[sin] = [ $&input_cm $&trough 1e6 ]
  tran 1n 6u 0 1n
  let out = v(outp) - v(outn)
  wrdata hd3_{$mvpp}mvpp.txt out
end
.endc
.end
