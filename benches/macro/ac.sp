hydrofilter macro, cutoff and 20 MHz rejection of the whole extraction
.include benches/harness.inc
xdut vdd 0 inp inn outp outn ien trim0 trim1 trim2 trim3 hydrofilter
vsections sections 0 2
vinp source_p 0 dc {input_cm} ac 0.5
vinn source_n 0 dc {input_cm} ac 0.5 180
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

* The macro is one flat extraction whose inner nets are renamed, so only its ports are read.
.control
ac dec 100 1e3 1e8
let response = db(v(outp) - v(outn))
let relative = response - response[0]
meas ac f3db when relative=-3
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
meas ac passband find response at=1e6
meas ac stopband find response at=2e7
let rejection_db = passband - stopband
echo "rejection_db = $&rejection_db"
.endc
.end
