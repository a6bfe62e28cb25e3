biquad1 block: Q, f0 and DC gain from the preamplifier into the second biquad
.include design/bias.spice
.include design/biquad2.spice
.include design/buffer.spice
vsup vdd 0 {vdd}

* bias block, enabled by its bench current
xbias vdd 0 ien nbias pbias bias
ienable vdd ien dc 1u

* preamplifier, 500 ohm a side from a 1.25 V common mode
vinp source_p 0 dc 1.25 ac 0.5
vinn source_n 0 dc 1.25 ac 0.5 180
rsourcep source_p inp 500
rsourcen source_n inn 500

* code 8, trim3 alone at vdd
vtrim3 trim3 0 {vdd}
xdut vdd 0 inp inn mid_p mid_n nbias 0 0 0 trim3 biquad1

* second biquad, buffer and ADC sampling capacitors as the load
xbq2 vdd 0 mid_p mid_n pre_p pre_n nbias 0 0 0 trim3 biquad2
xbuf vdd 0 pre_p pre_n outp outn pbias buffer
clp outp 0 1p
cln outn 0 1p

.control
set section_output = mid
.endc
.include benches/section_response.inc
.end
