buffer block bench: gain, output conductance, headroom, HD3 and noise from its nets
.include design/bias.spice
.include design/buffer.spice

* supplies, the block on its own source for idd
vsup vdd 0 {vdd}
vblk vddb 0 {vdd}

* bias block, enabled by its bench current
xbias vdd 0 ien nbias pbias bias
ienable vdd ien dc 1u

* input level: biquad2's feedback pair, eight PMOS units diode-connected at the 48 uA
* that it carries in the whole filter at tt
xmc cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=3 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
icm cm 0 48u

* differential drive, 200 mVpp, through 1 kohm per side for biquad2's output impedance
* The resistors are noiseless so that the noise figure is the buffer's alone.
vin d 0 dc 0 ac 1 sin(0 0.1 1meg)
ep ip cm d 0 0.5
en in cm d 0 -0.5
rsp ip inp 1k noisy=0
rsn in inn 1k noisy=0

xdut vddb 0 inp inn outp outn pbias buffer

* ADC sampling capacitors
clp outp 0 1p
cln outn 0 1p

* test current into outp for the output impedance, off unless the ac run turns it on
iout 0 outp dc 0 ac 0

* source probes
* One 8/1 unit per side on voltage copies of pbias and its output, so the probes load
* nothing and read the same VDSAT and gm once the buffer is extracted and renamed.
eprobe_pbias probe_pbias 0 pbias 0 1
eprobe_outp probe_outp 0 outp 0 1
eprobe_outn probe_outn 0 outn 0 1
xprobe_source_p probe_outp probe_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_source_n probe_outn probe_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* operating point
op
let out_cm = (v(outp)+v(outn))/2
let in_cm = v(cm)
let idd = -i(vblk)*1e6
let vsg = v(outp)-v(inp)
let vsd = v(vddb)-v(outp)
let vdsat = abs(@m.xprobe_source_p.msky130_fd_pr__pfet_01v8[vdsat])
let gm_source = 6*@m.xprobe_source_p.msky130_fd_pr__pfet_01v8[gm]*1e3
let gds_source = 6*@m.xprobe_source_p.msky130_fd_pr__pfet_01v8[gds]*1e3
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
echo "idd_ua = $&idd"
echo "vsg_follower_v = $&vsg"
echo "vsd_source_v = $&vsd"
echo "vdsat_source_v = $&vdsat"
echo "gm_source_ms = $&gm_source"
set gds_source = $&gds_source

* small signal
ac dec 40 1e4 1e9
let h = db(v(outp)-v(outn))
meas ac gain_100k find h at=1e5
let hn = h - gain_100k
meas ac f3_hz when hn=-3
let gain = gain_100k
let f3db = f3_hz/1e6
let follow = real(v(outp)/v(inp))
meas ac follow_100k find follow at=1e5
let cin = imag((v(ip)-v(inp))/1e3/v(inp))/(2*pi*frequency)*1e15
meas ac cin_1m find cin at=1e6
echo "gain_db = $&gain"
echo "f3db_mhz = $&f3db"
echo "cin_ff = $&cin_1m"
set follow = $&follow_100k

* output impedance with the input held: at 100 kHz the follower's own gain is gm times
* zout, so gm is that gain over zout, and what is left of 1/zout is the output conductance
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1e5 1e5
let zout = real(v(outp))
let gm = $follow/zout*1e3
let gout = (1-$follow)/zout*1e3
let gds = gout-$gds_source
let zout_kohm = zout/1e3
echo "zout_kohm = $&zout_kohm"
echo "gm_ms = $&gm"
echo "gout_ms = $&gout"
echo "gds_ms = $&gds"
alter @iout[acmag] = 0
alter @vin[acmag] = 1

* noise from 1 kHz to 5 MHz, referred to the differential input
noise v(outp,outn) vin dec 20 1k 5meg
let noise_uv = inoise_total*1e6
echo "input_noise_uvrms = $&noise_uv"

* HD3 at 200 mVpp differential, seven whole periods from 2.5 us, taken by the post script
save v(outp) v(outn)
tran 1n 10u 2u 1n
let out = v(outp) - v(outn)
wrdata buffer_hd3.txt out

* headroom at 0.12 V peak per side, the largest swing biquad2 can hand over
alter @vin[sin] = [ 0 0.24 1meg ]
save v(outp) v(outn) v(vdd) @m.xprobe_source_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_source_n.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 10u 2u 1n
let vdsat_p = abs(@m.xprobe_source_p.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_n = abs(@m.xprobe_source_n.msky130_fd_pr__pfet_01v8[vdsat])
let margin_p = v(vdd) - v(outp) - vdsat_p
let margin_n = v(vdd) - v(outn) - vdsat_n
let vsd_margin = min(vecmin(margin_p), vecmin(margin_n))
echo "vsd_margin_v = $&vsd_margin"
let out = v(outp) - v(outn)
wrdata buffer_hd3_large.txt out
.endc
.end
