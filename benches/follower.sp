hydrofilter follower body factor n = gs / gm3, from the follower's own gain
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
set outputs = ( $section_outputs )
set names = ( $section_names )
ac lin 1 1e3 1e3
set k = 1
foreach output $outputs
  let n = mag((v(xdut.xbq{$k}.xp) - v(xdut.xbq{$k}.xn)) / (v(xdut.{$output}_p) - v(xdut.{$output}_n)))
  set name = $names[$k]
  echo "n_$name = $&n"
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
