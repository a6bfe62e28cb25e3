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
.include benches/core_probe.inc
csamplep outp 0 1p
csamplen outn 0 1p

* node holds
* Each node pair is held at the whole filter's operating point by ideal sources. One source
* per pair moves it differentially and one moves both sides together (ac drive or dc sweep).
* The current through the holds is what the network draws from each node. v(sense_*) is its
* differential part and v(common_*) the common-mode current of one side. The second biquad's
* replica gate (cm) is held as well, since its 1.25 us filter is far slower than the signal.
* The elink and elift sources, at zero gain except in the co-sweeps, move a follower's source
* with its gate, so that its own vgs stays put while the rest of that node is swept.
vsweep_u1 sweep_u1 0 dc 0 ac 0
vshift_u1 shift_u1 0 dc 0 ac 0
ehold_u1p inp moved_u1p sweep_u1 0 0.5
eshift_u1p moved_u1p hold_u1p shift_u1 0 1
vhold_u1p hold_u1p 0 dc {op_u1p}
ehold_u1n inn moved_u1n sweep_u1 0 -0.5
eshift_u1n moved_u1n hold_u1n shift_u1 0 1
vhold_u1n hold_u1n 0 dc {op_u1n}
hsense_u1p sense_u1 sense_u1_n vhold_u1p 1
hsense_u1n sense_u1_n 0 vhold_u1n -1
hcommon_u1p common_u1 common_u1_n vhold_u1p 0.5
hcommon_u1n common_u1_n 0 vhold_u1n 0.5

vsweep_x1 sweep_x1 0 dc 0 ac 0
vshift_x1 shift_x1 0 dc 0 ac 0
ehold_x1p xdut.xbq1.xp moved_x1p sweep_x1 0 0.5
eshift_x1p moved_x1p hold_x1p shift_x1 0 1
vhold_x1p hold_x1p 0 dc {op_x1p}
ehold_x1n xdut.xbq1.xn moved_x1n sweep_x1 0 -0.5
eshift_x1n moved_x1n hold_x1n shift_x1 0 1
vhold_x1n hold_x1n 0 dc {op_x1n}
hsense_x1p sense_x1 sense_x1_n vhold_x1p 1
hsense_x1n sense_x1_n 0 vhold_x1n -1
hcommon_x1p common_x1 common_x1_n vhold_x1p 0.5
hcommon_x1n common_x1_n 0 vhold_x1n 0.5

vsweep_y1 sweep_y1 0 dc 0 ac 0
vshift_y1 shift_y1 0 dc 0 ac 0
ehold_y1p xdut.mid_p moved_y1p sweep_y1 0 0.5
eshift_y1p moved_y1p linked_y1p shift_y1 0 1
elink_y1p linked_y1p lifted_y1p sweep_x1 0 0
elift_y1p lifted_y1p hold_y1p shift_x1 0 0
vhold_y1p hold_y1p 0 dc {op_y1p}
ehold_y1n xdut.mid_n moved_y1n sweep_y1 0 -0.5
eshift_y1n moved_y1n linked_y1n shift_y1 0 1
elink_y1n linked_y1n lifted_y1n sweep_x1 0 0
elift_y1n lifted_y1n hold_y1n shift_x1 0 0
vhold_y1n hold_y1n 0 dc {op_y1n}
hsense_y1p sense_y1 sense_y1_n vhold_y1p 1
hsense_y1n sense_y1_n 0 vhold_y1n -1
hcommon_y1p common_y1 common_y1_n vhold_y1p 0.5
hcommon_y1n common_y1_n 0 vhold_y1n 0.5

vsweep_x2 sweep_x2 0 dc 0 ac 0
vshift_x2 shift_x2 0 dc 0 ac 0
ehold_x2p xdut.xbq2.xp moved_x2p sweep_x2 0 0.5
eshift_x2p moved_x2p hold_x2p shift_x2 0 1
vhold_x2p hold_x2p 0 dc {op_x2p}
ehold_x2n xdut.xbq2.xn moved_x2n sweep_x2 0 -0.5
eshift_x2n moved_x2n hold_x2n shift_x2 0 1
vhold_x2n hold_x2n 0 dc {op_x2n}
hsense_x2p sense_x2 sense_x2_n vhold_x2p 1
hsense_x2n sense_x2_n 0 vhold_x2n -1
hcommon_x2p common_x2 common_x2_n vhold_x2p 0.5
hcommon_x2n common_x2_n 0 vhold_x2n 0.5

vsweep_y2 sweep_y2 0 dc 0 ac 0
vshift_y2 shift_y2 0 dc 0 ac 0
ehold_y2p xdut.pre_p moved_y2p sweep_y2 0 0.5
eshift_y2p moved_y2p linked_y2p shift_y2 0 1
elink_y2p linked_y2p lifted_y2p sweep_x2 0 0
elift_y2p lifted_y2p hold_y2p shift_x2 0 0
vhold_y2p hold_y2p 0 dc {op_y2p}
ehold_y2n xdut.pre_n moved_y2n sweep_y2 0 -0.5
eshift_y2n moved_y2n linked_y2n shift_y2 0 1
elink_y2n linked_y2n lifted_y2n sweep_x2 0 0
elift_y2n lifted_y2n hold_y2n shift_x2 0 0
vhold_y2n hold_y2n 0 dc {op_y2n}
hsense_y2p sense_y2 sense_y2_n vhold_y2p 1
hsense_y2n sense_y2_n 0 vhold_y2n -1
hcommon_y2p common_y2 common_y2_n vhold_y2p 0.5
hcommon_y2n common_y2_n 0 vhold_y2n 0.5

vsweep_out sweep_out 0 dc 0 ac 0
vshift_out shift_out 0 dc 0 ac 0
ehold_outp outp moved_outp sweep_out 0 0.5
eshift_outp moved_outp linked_outp shift_out 0 1
elink_outp linked_outp lifted_outp sweep_y2 0 0
elift_outp lifted_outp hold_outp shift_y2 0 0
vhold_outp hold_outp 0 dc {op_outp}
ehold_outn outn moved_outn sweep_out 0 -0.5
eshift_outn moved_outn linked_outn shift_out 0 1
elink_outn linked_outn lifted_outn sweep_y2 0 0
elift_outn lifted_outn hold_outn shift_y2 0 0
vhold_outn hold_outn 0 dc {op_outn}
hsense_outp sense_out sense_out_n vhold_outp 1
hsense_outn sense_out_n 0 vhold_outn -1
hcommon_outp common_out common_out_n vhold_outp 0.5
hcommon_outn common_out_n 0 vhold_outn 0.5

vshift_cm2 shift_cm2 0 dc 0 ac 0
eshift_cm2 xdut.xbq2.cm hold_cm2 shift_cm2 0 1
vhold_cm2 hold_cm2 0 dc {op_cm2}
hcommon_cm2 common_cm2 0 vhold_cm2 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* operating point against the whole filter's
* Converged as tightly as the whole filter's operating point in filter.sp (reltol 1e-5, vntol
* 1 nV), so that the blocks' inner nodes sit where the filter's do.
option reltol=1e-5 vntol=1e-9 abstol=1e-15
op
let bias_core_ua = 7e6 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
let hold_u1_ua = 1e6 * v(sense_u1)
let hold_x1_ua = 1e6 * v(sense_x1)
let hold_y1_ua = 1e6 * v(sense_y1)
let hold_x2_ua = 1e6 * v(sense_x2)
let hold_y2_ua = 1e6 * v(sense_y2)
let hold_out_ua = 1e6 * v(sense_out)
let common_u1_ua = 1e6 * v(common_u1)
let common_x1_ua = 1e6 * v(common_x1)
let common_y1_ua = 1e6 * v(common_y1)
let common_x2_ua = 1e6 * v(common_x2)
let common_y2_ua = 1e6 * v(common_y2)
let common_out_ua = 1e6 * v(common_out)
let common_cm2_ua = 1e6 * v(common_cm2)
print bias_core_ua hold_u1_ua hold_x1_ua hold_y1_ua hold_x2_ua hold_y2_ua hold_out_ua
print common_u1_ua common_x1_ua common_y1_ua common_x2_ua common_y2_ua common_out_ua common_cm2_ua

* differential admittances, one pair driven at a time, at 1 kHz and 5 MHz
foreach drive u1 x1 y1 x2 y2 out
  alter vsweep_$drive acmag = 1
  ac lin 1 1e3 1e3
  wrdata admittance.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out)
  ac lin 1 5e6 5e6
  wrdata admittance.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out)
  alter vsweep_$drive acmag = 0
end

* common-mode admittances
foreach drive u1 x1 y1 x2 y2 out cm2
  alter vshift_$drive acmag = 1
  ac lin 1 1e3 1e3
  wrdata common_admittance.txt v(common_u1) v(common_x1) v(common_y1) v(common_x2) v(common_y2) v(common_out) v(common_cm2)
  ac lin 1 5e6 5e6
  wrdata common_admittance.txt v(common_u1) v(common_x1) v(common_y1) v(common_x2) v(common_y2) v(common_out) v(common_cm2)
  alter vshift_$drive acmag = 0
end

* noise current of each held node, every other node held too
foreach node x1 y1 x2 y2 out
  alter vsweep_$node acmag = 1
  noise v(sense_$node) vsweep_$node dec 10 1e3 1e8
  setplot previous
  wrdata noise.txt onoise_spectrum
  alter vsweep_$node acmag = 0
end

* transconductor curves, one pair swept at a time, differentially
foreach drive u1 x1 y1 x2 y2 out
  dc vsweep_$drive -1 1 0.01
  wrdata sweep.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out) v(common_u1) v(common_x1) v(common_y1) v(common_x2) v(common_y2) v(common_out) v(common_cm2)
end

* follower sources moved with their gates
alter elink_y1p gain = 0.5
alter elink_y1n gain = -0.5
alter elift_y1p gain = 1
alter elift_y1n gain = 1
alter elink_y2p gain = 0.5
alter elink_y2n gain = -0.5
alter elift_y2p gain = 1
alter elift_y2n gain = 1
alter elink_outp gain = 0.5
alter elink_outn gain = -0.5
alter elift_outp gain = 1
alter elift_outn gain = 1
foreach drive x1 x2 y2
  dc vsweep_$drive -1 1 0.01
  wrdata cosweep.txt v(sense_u1) v(sense_x1) v(sense_y1) v(sense_x2) v(sense_y2) v(sense_out) v(common_u1) v(common_x1) v(common_y1) v(common_x2) v(common_y2) v(common_out) v(common_cm2)
end
alter elink_y1p gain = 0
alter elink_y1n gain = 0
alter elift_y1p gain = 0
alter elift_y1n gain = 0
alter elink_y2p gain = 0
alter elink_y2n gain = 0
alter elift_y2p gain = 0
alter elift_y2n gain = 0
alter elink_outp gain = 0
alter elink_outn gain = 0
alter elift_outp gain = 0
alter elift_outn gain = 0

* replica curve, from its gate into the second biquad's x sinks
dc vshift_cm2 -0.3 0.3 0.01
wrdata replica_sweep.txt v(common_x2)
.endc
.end
