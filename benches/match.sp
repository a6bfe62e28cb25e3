hydrofilter channel gain and phase after the trim, for matching across channels
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
ac lin 3 1e6 3e6
let response = v(outp) - v(outn)
let gain = db(response)
let phase = 180 / pi * ph(response)
foreach k 0 1 2
  let megahertz = $k + 1
  let gain_db = gain[$k]
  let phase_deg = phase[$k]
  echo "gain_$&megahertz{mhz}_db = $&gain_db"
  echo "phase_$&megahertz{mhz}_deg = $&phase_deg"
end
set phase_3mhz = "$&phase_deg"

* phase at 3 MHz one code up (down from the top code), what a neighbour code costs
let neighbour = $trim_best + 1
if $trim_best = 15
  let neighbour = 14
end
set neighbour = "$&neighbour"
alter vtrim0 dc = $corner_vdd * ($neighbour % 2)
alter vtrim1 dc = $corner_vdd * (floor($neighbour / 2) % 2)
alter vtrim2 dc = $corner_vdd * (floor($neighbour / 4) % 2)
alter vtrim3 dc = $corner_vdd * floor($neighbour / 8)
ac lin 3 1e6 3e6
let phase = 180 / pi * ph(v(outp) - v(outn))
let code_step_deg = abs(phase[2] - $phase_3mhz)
echo "code_step_3mhz_deg = $&code_step_deg"
.endc
.end
