hydrofilter into a sampling ADC that resets its 1 pF between samples
.include benches/harness.inc
vinp source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.05 1e6)
vinn source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} -0.05 1e6)
ienable vdd ien dc {enable_current}
vstep supply_step 0 0

* ADC front end on each side: a transmission gate onto 1 pF, reset between samples
* In each clock period the capacitor is reset for the first 15 %, tracks from 20 % to 70 %
* and holds for the rest. Clock edges are 100 ps.
.param reset_level = 0.9
vreset reset_level 0 dc {reset_level}
vclockperiod clock_period 0 dc 50n
vtrack track 0 pulse(0 {vdd} 10n 100p 100p 25n 50n)
vtrackb trackb 0 pulse({vdd} 0 10n 100p 100p 25n 50n)
vclear clear 0 pulse(0 {vdd} 0 100p 100p 7.5n 50n)
xswitchnp outp track heldp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitchpp outp trackb heldp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitchnn outn track heldn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitchpn outn trackb heldn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclearp heldp clear reset_level 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclearn heldn clear reset_level 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cheldp heldp 0 1p
cheldn heldn 0 1p
.include benches/trim.inc

.control
save outp outn heldp heldn

* fixed 1 pF load: the switches stay open and the held plates float
alter @vtrack[pulse] = [ 0 0 10n 100p 100p 25n 50n ]
alter @vtrackb[pulse] = [ $corner_vdd $corner_vdd 10n 100p 100p 25n 50n ]
alter @vclear[pulse] = [ 0 0 0 100p 100p 7.5n 50n ]
tran 0.2n 3.5u 1u 0.2n
wrdata sampling_fixed.txt v(outp) - v(outn) (v(outp) + v(outn)) / 2

* the same part sampled at 10, 20 and 40 MS/s, with the harness's fixed 1 pF cut to 10 fF of wiring
alter csamplep = 10f
alter csamplen = 10f
foreach rate 10 20 40
  let period = 1e-6 / $rate
  let track_start = 0.2 * period
  let track_width = 0.5 * period
  let clear_width = 0.15 * period
  alter @vtrack[pulse] = [ 0 $corner_vdd $&track_start 100p 100p $&track_width $&period ]
  alter @vtrackb[pulse] = [ $corner_vdd 0 $&track_start 100p 100p $&track_width $&period ]
  alter @vclear[pulse] = [ 0 $corner_vdd 0 100p 100p $&clear_width $&period ]
  tran 0.1n 3.5u 1u 0.1n
  wrdata sampling_{$rate}.txt v(heldp) - v(heldn) (v(heldp) + v(heldn)) / 2
end

* 40 MS/s again, reset to 0.4 V under vdd, near the output common mode
alter vreset dc = $corner_vdd - 0.4
tran 0.1n 3.5u 1u 0.1n
wrdata sampling_40_high.txt v(heldp) - v(heldn) (v(heldp) + v(heldn)) / 2
.endc
.end
