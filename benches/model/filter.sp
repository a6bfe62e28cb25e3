hydrofilter on transistors beside the behavioural model: response, operating point, noise, HD3
.include design/hydrofilter.spice
.include benches/harness.inc
.include benches/core_probe.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0
.include benches/trim.inc

.control
* operating point at the corner and code, for the block holds
* The operating point, the response and the noise are converged with reltol 1e-5 and vntol
* 1 nV rather than ngspice's defaults (1e-3, 1 uV): the block deck checks that each held node
* carries under 10 nA, and at an output (about 0.4 mS) the defaults left up to 35 uV between
* outp and outn of a symmetric circuit. The response and the noise that the model is compared
* with are taken at the same point. reltol 1e-6 and tighter sent the cold corners' operating
* point to ngspice's transient op, which the model bench refuses. The transient returns to
* the defaults.
option reltol=1e-5 vntol=1e-9 abstol=1e-15
op
let bias_core_ua = 7e6 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]
let op_u1p = v(inp)
let op_u1n = v(inn)
let op_x1p = v(xdut.xbq1.xp)
let op_x1n = v(xdut.xbq1.xn)
let op_y1p = v(xdut.mid_p)
let op_y1n = v(xdut.mid_n)
let op_x2p = v(xdut.xbq2.xp)
let op_x2n = v(xdut.xbq2.xn)
let op_y2p = v(xdut.pre_p)
let op_y2n = v(xdut.pre_n)
let op_outp = v(outp)
let op_outn = v(outn)
let op_cm2 = v(xdut.xbq2.cm)
print bias_core_ua op_u1p op_u1n op_x1p op_x1n op_y1p op_y1n op_x2p op_x2n op_y2p op_y2n op_outp op_outn op_cm2

* response
ac dec 100 1e3 1e8
let response = db(v(outp) - v(outn))
let relative = response - response[0]
meas ac dc_gain_db find response at=1e3
meas ac f3db when relative=-3
let f3db_mhz = f3db / 1e6
print dc_gain_db f3db_mhz
wrdata response.txt response

* input-referred noise, 1 kHz to 5 MHz
ac lin 1 1e3 1e3
let dc_gain = mag(v(outp) - v(outn))
set dc_gain = "$&dc_gain"
noise v(outp, outn) vinp lin 5000 1e3 5e6 10000
let noise_uvrms = 1e6 * onoise_total / $dc_gain
print noise_uvrms

* HD3 at 200 mVpp differential, 1 MHz
option reltol=1e-3 vntol=1e-6 abstol=1e-12
save outp outn
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata hd3_out.txt out
.endc
.end
