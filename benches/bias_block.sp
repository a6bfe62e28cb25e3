bias block: start-up and enable
vsup vdd 0 {vdd}

* block supply, measured apart from the test units and the enable current
vblk vdd vdb 0
xdut vdb 0 ien nbias pbias bias

* enable current, stepped for the transient and held for the operating points
ienstep vdd ien pwl(0 0 1u 0 1.1u 1u)
iendc vdd ien dc 0

* unit sink and source under test
vdn dn 0 0.5
xun dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp dp 0 {vdd-0.3}
xup dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter loads, 30 NMOS and 12 PMOS units of gate
vln ln 0 0.5
xln1 ln nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xln2 ln nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xln3 ln nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vlp lp 0 {vdd-0.3}
xlp1 lp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xlp2 lp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

.control
save i(vdn) i(vdp) i(vblk) vdd

* operating point with the enable held, no transient
* Newton often lands on the running state here even with the start-up removed, so the transient below is the real start-up check.
alter iendc dc = 1u
op
let iu_op = -i(vdn)*1e6
echo "startup_op_iu_ua = $&iu_op"
alter iendc dc = 0

* start-up from the enable edge
tran 10n 20u
let iun = -i(vdn)
let iup = i(vdp)
let idd = i(vblk)
meas tran iun_end find iun at=20u
meas tran iup_end find iup at=20u
meas tran idd_end find idd at=20u
let err = abs(iun/iun_end - 1)
meas tran t_settle when err=0.01 cross=last
let iu_n_ua = iun_end*1e6
let iu_p_ua = iup_end*1e6
let idd_ua = idd_end*1e6
let settle_us = (t_settle - 1u)*1e6
echo "iu_n_ua = $&iu_n_ua"
echo "iu_p_ua = $&iu_p_ua"
echo "idd_ua = $&idd_ua"
echo "settle_us = $&settle_us"

* enable range
alter iendc dc = 0.5u
op
let iu_lo = -i(vdn)*1e6
echo "iu_en0p5_ua = $&iu_lo"
alter iendc dc = 2u
op
let iu_hi = -i(vdn)*1e6
echo "iu_en2_ua = $&iu_hi"

* off
alter iendc dc = 0.05u
op
let iu_weak = -i(vdn)*1e9
echo "iu_n_en0p05_na = $&iu_weak"
alter iendc dc = 0
op
let iu_off = -i(vdn)*1e9
let ip_off = i(vdp)*1e9
let idd_off = i(vblk)*1e9
echo "iu_n_off_na = $&iu_off"
echo "iu_p_off_na = $&ip_off"
echo "idd_off_na = $&idd_off"
.endc
.end
