* sixth order, third section, Q 0.707: the second biquad's PMOS sections at a lower C2 to C1
.subckt biquad6c vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

* PMOS unit w=6 l=3 at the first biquad's feedback pair density, degenerated
* The third section's pairs were the filter's main source of HD3: each pair's even-order
* current sets up a common-mode second harmonic at the section's output, and the feedback
* pair mixes it with the signal. A source segment under each pair cuts both (gm R near 1,
* about 80 mV across each segment). At a given input level a degenerated unit carries
* less current, so there are 30 units on the 15 sink units' current rather than 15, which
* also keeps the output common mode on the input's, as in the undegenerated sections.
* The DC gain then lies between the unit ratio 14/16 and the segments' ratio 16/17.1
* (about -1.05 dB at tt), and the filter's stays within -1.46 to -0.52 dB over the corners.
xm1p xp inp s1p vdd sky130_fd_pr__pfet_01v8 w=84 l=3 nf=14 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 14 units
xm1n xn inn s1n vdd sky130_fd_pr__pfet_01v8 w=84 l=3 nf=14 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 14 units
xm2p xp outp s2p vdd sky130_fd_pr__pfet_01v8 w=96 l=3 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 16 units
xm2n xn outn s2n vdd sky130_fd_pr__pfet_01v8 w=96 l=3 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 16 units
xrd1p vdd s1p vss sky130_fd_pr__res_high_po w=2.85 l=17.1 $ about 2.1 kohm, the sink segment's width
xrd1n vdd s1n vss sky130_fd_pr__res_high_po w=2.85 l=17.1
xrd2p vdd s2p vss sky130_fd_pr__res_high_po w=2.85 l=16 $ about 2.0 kohm, one sink segment
xrd2n vdd s2n vss sky130_fd_pr__res_high_po w=2.85 l=16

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

* followers, body on source in deep n-well, at about 25 uA
* w=10 rather than 8 lowers VGS3 and so keeps the input pair 0.1 V out of triode at fs, 70 C,
* 1.62 V with passives low (VSD1 = VSG2 - VGS3).
xm3p vdd xp outp outp sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of 5
xm3n vdd xn outn outn sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of 5
* follower sinks, 6 bias units: each follower also carries C2's signal current, about 7.5 uA
* peak at 1 MHz; with 4 units its curve was the one whose removal gained the model most HD3.
xmfp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* integrating capacitors, returned to vdd
* C1 is 8 fixed units and 1, 2, 4, 8 switched, C2 26 fixed units and 2, 4, 8, 16 switched,
* the second biquad's law in all three sections, so their f0s move together with the code.
* Unit lengths set f0 and Q on the schematic with the estimated wire loads. C1 is large
* for Q 0.707. C2's fixed part is 19 units rather than 26: the gate capacitance of the 16
* feedback units, about 1.7 pF at the output, stands for the other 7, so the fixed share
* is the other sections' and the three f0s move together over the 16 codes.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=184.557 $ 8 units
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=23.069 $ 1 unit
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=46.140 $ 2 units
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=92.279 $ 4 units
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=184.557 $ 8 units
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=184.557 $ 8 units
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=23.069 $ 1 unit
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=46.140 $ 2 units
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=92.279 $ 4 units
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=184.557 $ 8 units
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=185.641 $ 19 units
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=19.562 $ 2 units
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=39.123 $ 4 units
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=78.247 $ 8 units
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=156.493 $ 16 units
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=185.641 $ 19 units
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=19.562 $ 2 units
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=39.123 $ 4 units
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=78.247 $ 8 units
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=156.493 $ 16 units

* trim switches, PMOS from each switched bottom plate to vdd, width in step with the units
xs1p0 c1p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.86 l=0.15 ad=1.409 as=1.409 pd=10.3 ps=10.3
xs1p1 c1p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.73 l=0.15 ad=2.822 as=2.822 pd=20.04 ps=20.04
xs1p2 c1p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=19.46 l=0.15 ad=5.643 as=5.643 pd=39.5 ps=39.5
xs1p3 c1p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=38.92 l=0.15 ad=11.287 as=11.287 pd=78.42 ps=78.42
xs1n0 c1n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.86 l=0.15 ad=1.409 as=1.409 pd=10.3 ps=10.3
xs1n1 c1n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.73 l=0.15 ad=2.822 as=2.822 pd=20.04 ps=20.04
xs1n2 c1n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=19.46 l=0.15 ad=5.643 as=5.643 pd=39.5 ps=39.5
xs1n3 c1n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=38.92 l=0.15 ad=11.287 as=11.287 pd=78.42 ps=78.42
xs2p0 c2p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.13 l=0.15 ad=1.198 as=1.198 pd=8.84 ps=8.84
xs2p1 c2p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08
xs2p2 c2p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.51 l=0.15 ad=4.788 as=4.788 pd=33.6 ps=33.6
xs2p3 c2p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=33.0 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58
xs2n0 c2n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.13 l=0.15 ad=1.198 as=1.198 pd=8.84 ps=8.84
xs2n1 c2n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08
xs2n2 c2n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.51 l=0.15 ad=4.788 as=4.788 pd=33.6 ps=33.6
xs2n3 c2n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=33.0 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58

.ends biquad6c
