* cutoff trim search, shared by every testbench
* The code is searched at 1.8 V and 27 C on the corner's own process and passives, the
* way a part is trimmed once at test, and the testbench then measures at the corner's
* own supply and temperature with that code. Values are kept in set variables because
* vectors made with let vanish when the next analysis opens a new plot.
.control
op
let filter_sections = v(sections)
set filter_sections = "$&filter_sections"

* the sections' output nets and names, and the sections in the second biquad's topology
set section_outputs = ( mid pre )
set section_names = ( first second )
set pmos_sections = ( 2 )
if $filter_sections = 3
  set section_outputs = ( mid mid2 pre )
  set section_names = ( first second third )
  set pmos_sections = ( 2 3 )
end
let corner_vdd = v(vdd)
let corner_temp = v(thermometer)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"
alter vsup dc = 1.8
option temp = 27

* successive approximation, highest code under 5 MHz
set code = 0
foreach weight 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alter vtrim0 dc = 1.8 * ($trial % 2)
  alter vtrim1 dc = 1.8 * (floor($trial / 2) % 2)
  alter vtrim2 dc = 1.8 * (floor($trial / 4) % 2)
  alter vtrim3 dc = 1.8 * floor($trial / 8)
  ac dec 40 1e4 4e7
  let relative = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
  meas ac trim_f3 when relative=-3
  if trim_f3 < 5e6
    set code = $trial
  end
end

* that code or the next, whichever lands closer to 5 MHz
let upper = min($code + 1, 15)
set upper = "$&upper"
set trim_best = $code
set trim_error = 1e12
foreach candidate $code $upper
  alter vtrim0 dc = 1.8 * ($candidate % 2)
  alter vtrim1 dc = 1.8 * (floor($candidate / 2) % 2)
  alter vtrim2 dc = 1.8 * (floor($candidate / 4) % 2)
  alter vtrim3 dc = 1.8 * floor($candidate / 8)
  ac dec 40 1e4 4e7
  let relative = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
  meas ac trim_f3 when relative=-3
  let miss = abs(trim_f3 - 5e6)
  if miss < $trim_error
    set trim_best = $candidate
    set trim_error = "$&miss"
  end
end
echo "trim_code = $trim_best"

* back to the corner
alter vsup dc = $corner_vdd
alter vtrim0 dc = $corner_vdd * ($trim_best % 2)
alter vtrim1 dc = $corner_vdd * (floor($trim_best / 2) % 2)
alter vtrim2 dc = $corner_vdd * (floor($trim_best / 4) % 2)
alter vtrim3 dc = $corner_vdd * floor($trim_best / 8)
option temp = $corner_temp
.endc
