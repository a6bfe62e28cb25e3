biquad6c block: Q, f0 and DC gain from its real source into the buffer
.include design/bias.spice
.include design/buffer.spice
vsup vdd 0 {vdd}

* bias block, enabled by its bench current
xbias vdd 0 ien nbias pbias bias
ienable vdd ien dc 1u

* input level: the first section's output, which the second section passes on, from its
* feedback pair, six PMOS fingers diode-connected at the five bias units that they carry
xmlevel mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsink mid nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* differential drive through the second section's output resistance, about 1 / gm3 of its
* w=6 follower on ten bias units
vin drive 0 dc 0 ac 1
ep sp mid drive 0 0.5
en sn mid drive 0 -0.5
rsp sp inp 2.7k
rsn sn inn 2.7k

* code 8, trim3 alone at vdd
vtrim3 trim3 0 {vdd}
xdut vdd 0 inp inn pre_p pre_n nbias 0 0 0 trim3 biquad6c

* buffer and ADC sampling capacitors as the load
xbuf vdd 0 pre_p pre_n outp outn pbias buffer
clp outp 0 1p
cln outn 0 1p

.control
set section_output = pre
.endc
.include benches/section_response.inc
.end
