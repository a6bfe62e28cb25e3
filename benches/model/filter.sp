hydrofilter on transistors beside the behavioural model: response, operating point, noise, HD3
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
print bias_core_ua

* every node voltage, so the holds serve any number of sections
set filetype=ascii
write operating_point.raw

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
