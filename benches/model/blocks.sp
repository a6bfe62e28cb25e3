hydrofilter blocks held at their operating point: admittances, transconductor sweeps, noise currents
.include design/hydrofilter.spice
.param enable_current = 1u
vsup vdd 0 {vdd}
vtrim0 trim0 0 {vdd * trim_bit0}
vtrim1 trim1 0 {vdd * trim_bit1}
vtrim2 trim2 0 {vdd * trim_bit2}
vtrim3 trim3 0 {vdd * trim_bit3}
ienable vdd ien dc {enable_current}
xdut vdd 0 inp inn outp outn ien trim0 trim1 trim2 trim3 hydrofilter
csamplep outp 0 1p
csamplen outn 0 1p

* node holds
* Each node pair is held at the whole filter's operating point by ideal sources, and one
* source per pair moves it differentially (ac drive or dc sweep). The current through the
* holds is what the network draws from each node, and v(sense_*) is its differential part.
vsweep_u1 sweep_u1 0 dc 0 ac 0
ehold_u1p inp hold_u1p sweep_u1 0 0.5
vhold_u1p hold_u1p 0 dc {op_u1p}
ehold_u1n inn hold_u1n sweep_u1 0 -0.5
vhold_u1n hold_u1n 0 dc {op_u1n}
hsense_u1p sense_u1 sense_u1_n vhold_u1p 1
hsense_u1n sense_u1_n 0 vhold_u1n -1

vsweep_x1 sweep_x1 0 dc 0 ac 0
ehold_x1p xdut.xbq1.xp hold_x1p sweep_x1 0 0.5
vhold_x1p hold_x1p 0 dc {op_x1p}
ehold_x1n xdut.xbq1.xn hold_x1n sweep_x1 0 -0.5
vhold_x1n hold_x1n 0 dc {op_x1n}
hsense_x1p sense_x1 sense_x1_n vhold_x1p 1
hsense_x1n sense_x1_n 0 vhold_x1n -1

vsweep_y1 sweep_y1 0 dc 0 ac 0
ehold_y1p xdut.mid_p hold_y1p sweep_y1 0 0.5
vhold_y1p hold_y1p 0 dc {op_y1p}
ehold_y1n xdut.mid_n hold_y1n sweep_y1 0 -0.5
vhold_y1n hold_y1n 0 dc {op_y1n}
hsense_y1p sense_y1 sense_y1_n vhold_y1p 1
hsense_y1n sense_y1_n 0 vhold_y1n -1

vsweep_x2 sweep_x2 0 dc 0 ac 0
ehold_x2p xdut.xbq2.xp hold_x2p sweep_x2 0 0.5
vhold_x2p hold_x2p 0 dc {op_x2p}
ehold_x2n xdut.xbq2.xn hold_x2n sweep_x2 0 -0.5
vhold_x2n hold_x2n 0 dc {op_x2n}
hsense_x2p sense_x2 sense_x2_n vhold_x2p 1
hsense_x2n sense_x2_n 0 vhold_x2n -1

vsweep_y2 sweep_y2 0 dc 0 ac 0
ehold_y2p xdut.pre_p hold_y2p sweep_y2 0 0.5
vhold_y2p hold_y2p 0 dc {op_y2p}
ehold_y2n xdut.pre_n hold_y2n sweep_y2 0 -0.5
vhold_y2n hold_y2n 0 dc {op_y2n}
hsense_y2p sense_y2 sense_y2_n vhold_y2p 1
hsense_y2n sense_y2_n 0 vhold_y2n -1

vsweep_out sweep_out 0 dc 0 ac 0
ehold_outp outp hold_outp sweep_out 0 0.5
vhold_outp hold_outp 0 dc {op_outp}
ehold_outn outn hold_outn sweep_out 0 -0.5
vhold_outn hold_outn 0 dc {op_outn}
hsense_outp sense_out sense_out_n vhold_outp 1
hsense_outn sense_out_n 0 vhold_outn -1

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* operating point against the whole filter's
op
let bias_core_ua = 7e6 * @m.xdut.xbias.xmn1a.msky130_fd_pr__nfet_01v8[id]
let hold_u1_ua = 1e6 * v(sense_u1)
let hold_x1_ua = 1e6 * v(sense_x1)
let hold_y1_ua = 1e6 * v(sense_y1)
let hold_x2_ua = 1e6 * v(sense_x2)
let hold_y2_ua = 1e6 * v(sense_y2)
let hold_out_ua = 1e6 * v(sense_out)
print bias_core_ua hold_u1_ua hold_x1_ua hold_y1_ua hold_x2_ua hold_y2_ua hold_out_ua

* admittances, one pair driven at a time, at 1 kHz and 5 MHz
foreach drive u1 x1 y1 x2 y2 out
  alter vsweep_$drive acmag = 1
  ac lin 1 1e3 1e3
  wrdata admittance.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out)
  ac lin 1 5e6 5e6
  wrdata admittance.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out)
  alter vsweep_$drive acmag = 0
end

* noise current of each held node, every other node held too
foreach node x1 y1 x2 y2 out
  alter vsweep_$node acmag = 1
  noise v(sense_$node) vsweep_$node dec 10 1e3 1e8
  setplot previous
  wrdata noise.txt onoise_spectrum
  alter vsweep_$node acmag = 0
end

* transconductor curves, one pair swept at a time
foreach drive u1 x1 y1 x2 y2 out
  dc vsweep_$drive -0.6 0.6 0.01
  wrdata sweep.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out)
end
.endc
.end
