* sixth order, second section, Q 1.932: the second biquad's PMOS sections at a higher C2 to C1
.subckt biquad6b vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

* PMOS unit w=6 l=3 at the first biquad's feedback pair density
* The input pair, the feedback pair and the sink replica are all whole units at one
* density, so the gain is the unit ratio 7/8 at every corner. Two sections at 6/8 would
* leave the sixth order's DC gain under the -3 dB bound. The first biquad's six units
* of w=5 for its 25 uA lowered that density, and w=6 gives these units their 5 uA again.
* 126 and 144 um2 a side keep the pairs' offset in budget.
xm1p xp inp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=3 nf=7 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 7 units, gain 7/8
xm1n xn inn vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=3 nf=7 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 7 units
xm2p xp outp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units
xm2n xn outn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units

* sink replica, one unit on a copy of the first section's feedback-branch current
* As in the second biquad, but at one fifth of that branch rather than four fifths: the
* sixth order cannot spend 45 uA a section on matching within its 1 mW, at about 0.5 dB of
* gain sigma a section (design failures).
xmqn pq nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit
xmqp1 pq pq sq1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrq1 vdd sq1 vss sky130_fd_pr__res_high_po w=1.41 l=129
xmcs1 cm pq sc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one x-source unit
xrcs1 vdd sc1 vss sky130_fd_pr__res_high_po w=1.41 l=129
xmct tq nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two tail units
xmck cm pb tq vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, two units
xmbp pb pq sb vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one x-source unit
xrb vdd sb vss sky130_fd_pr__res_high_po w=1.41 l=129
xmbn pb pb rb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, diode
xrbb rb vss vss sky130_fd_pr__res_high_po w=0.5 l=92 $ about 60 kohm, for the first biquad's 0.31 V of tail VDS
* From 1.8 V up the cascode holds the tail copy near the tail's VDS. At 1.62 V the diode sits
* too low for that and the cascode runs in triode, but the diode is then near the tail's level.
xmcd cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit, diode
xmrp nx cm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xmrn nx cm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit

* x sinks, 7.5 times the replica: NMOS unit w=4 l=1, resistor segment w=2.85 l=16
* Fifteen units a side carry the seven input and eight feedback units. Half-length segments
* keep the ratio exact with 15 in the replica and 2 under each sink.
xmd nx nx sr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xrd1 sr sr1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd2 sr1 sr2 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd3 sr2 sr3 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd4 sr3 sr4 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd5 sr4 sr5 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd6 sr5 sr6 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd7 sr6 sr7 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd8 sr7 sr8 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd9 sr8 sr9 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd10 sr9 sr10 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd11 sr10 sr11 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd12 sr11 sr12 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd13 sr12 sr13 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd14 sr13 sr14 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrd15 sr14 vss vss sky130_fd_pr__res_high_po w=2.85 l=16
xmsp xp nx sp vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 units, 0.28 V degeneration for noise
xrsp1 sp sp1 vss sky130_fd_pr__res_high_po w=2.85 l=16 $ two segments
xrsp2 sp1 vss vss sky130_fd_pr__res_high_po w=2.85 l=16
xmsn xn nx sn vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 units
xrsn1 sn sn1 vss sky130_fd_pr__res_high_po w=2.85 l=16 $ two segments
xrsn2 sn1 vss vss sky130_fd_pr__res_high_po w=2.85 l=16

* followers, body on source in deep n-well, at about 42 uA
* At Q 1.932 C2 is about twice the second biquad's, so at full scale its current nears the
* follower's bias well inside the band. Ten sink units with a follower of w=6 keep gm3, and so
* f0 and Q near their place, while the bias carries C2's current with room to spare. The
* follower's gm3 still rose by 14 % at the higher current, so C2 is 14 % larger with it.
xm3p vdd xp outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two fingers of 3
xm3n vdd xn outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two fingers of 3
xmfp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 units
xmfn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 units

* integrating capacitors, returned to vdd
* C1 is 8 fixed units and 1, 2, 4, 8 switched, C2 26 fixed units and 2, 4, 8, 16 switched,
* the second biquad's law in all three sections, so their f0s move together with the code.
* Unit lengths set f0 and Q on the schematic with the estimated wire loads. C2 is large
* for Q 1.932. Its fixed part is one capacitor of 11.7 units between the two outputs: the
* signal sees it as 23.4 units at each output, and the common mode does not see it, so the
* common-mode loop runs at about half the differential Q and its kick overshoots by 19 to
* 25 % rather than 41 %, with no common-mode feedback and a quarter of the MIM area.
* 23.4 units rather than the law's 26 keep the fixed share equal to the other sections'
* once the feedback units' gate capacitance at the outputs is counted, so the f0s move
* together over the codes.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=91.310 $ 8 units
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=11.414 $ 1 unit
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=22.827 $ 2 units
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=45.656 $ 4 units
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=91.310 $ 8 units
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=91.310 $ 8 units
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=11.414 $ 1 unit
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=22.827 $ 2 units
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=45.656 $ 4 units
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=91.310 $ 8 units
xc2f outp outn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=376.069 $ 11.7 units, floating
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=64.285 $ 2 units
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=128.571 $ 4 units
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=257.140 $ 8 units
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=514.281 $ 16 units
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=64.285 $ 2 units
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=128.571 $ 4 units
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=257.140 $ 8 units
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=514.281 $ 16 units

* trim switches, PMOS from each switched bottom plate to vdd, width in step with the units
xs1p0 c1p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.41 l=0.15 ad=0.699 as=0.699 pd=5.4 ps=5.4
xs1p1 c1p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.81 l=0.15 ad=1.395 as=1.395 pd=10.2 ps=10.2
xs1p2 c1p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.63 l=0.15 ad=2.793 as=2.793 pd=19.84 ps=19.84
xs1p3 c1p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=19.25 l=0.15 ad=5.582 as=5.582 pd=39.08 ps=39.08
xs1n0 c1n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.41 l=0.15 ad=0.699 as=0.699 pd=5.4 ps=5.4
xs1n1 c1n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.81 l=0.15 ad=1.395 as=1.395 pd=10.2 ps=10.2
xs1n2 c1n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.63 l=0.15 ad=2.793 as=2.793 pd=19.84 ps=19.84
xs1n3 c1n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=19.25 l=0.15 ad=5.582 as=5.582 pd=39.08 ps=39.08
xs2p0 c2p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=11.85 l=0.15 ad=3.436 as=3.436 pd=24.28 ps=24.28
xs2p1 c2p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=23.7 l=0.15 ad=6.873 as=6.873 pd=47.98 ps=47.98
xs2p2 c2p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=47.4 l=0.15 ad=13.746 as=13.746 pd=95.38 ps=95.38
xs2p3 c2p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=94.81 l=0.15 ad=27.495 as=27.495 pd=190.2 ps=190.2
xs2n0 c2n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=11.85 l=0.15 ad=3.436 as=3.436 pd=24.28 ps=24.28
xs2n1 c2n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=23.7 l=0.15 ad=6.873 as=6.873 pd=47.98 ps=47.98
xs2n2 c2n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=47.4 l=0.15 ad=13.746 as=13.746 pd=95.38 ps=95.38
xs2n3 c2n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=94.81 l=0.15 ad=27.495 as=27.495 pd=190.2 ps=190.2

.ends biquad6b
