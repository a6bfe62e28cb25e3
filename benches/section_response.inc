* Q, f0 and DC gain of one section at code 8, from inp, inn to the output pair that the deck
* names in section_output before it includes this file
.control
save {$section_output}_p {$section_output}_n inp inn
ac dec 100 1e4 1e8
let response = (v({$section_output}_p) - v({$section_output}_n)) / (v(inp) - v(inn))
let magnitude = mag(response)
let response_real = real(response)
meas ac f0 when response_real=0
meas ac peak find magnitude at=f0
let q_block = peak / magnitude[0]
let f0_block_mhz = f0 / 1e6
let gain_block_db = db(magnitude[0])
echo "q_block = $&q_block"
echo "f0_block_mhz = $&f0_block_mhz"
echo "gain_block_db = $&gain_block_db"
.endc
