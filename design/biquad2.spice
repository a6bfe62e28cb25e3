* second biquad, Q 1.307: PMOS input pair copying the first biquad's feedback pair
.subckt biquad2 vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

* PMOS unit w=6 l=3 at the first biquad's feedback pair density
* The input pair, the feedback pair and the sink replica are all whole units at one
* density, so the gain is the unit ratio 6/8 at every corner. The first biquad's six units
* of w=5 for its 25 uA lowered that density, and w=6 gives these units their 5 uA again.
* 108 and 144 um2 a side keep the pairs' offset in budget.
xm1p xp inp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=3 nf=6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 6 units
xm1n xn inn vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=3 nf=6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 6 units
xm2p xp outp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units
xm2n xn outn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units

* sink replica, two units on a copy of the first biquad's feedback-branch current
* The first biquad's feedback pair carries half its tail less its x sources, a DC current
* set by nbias alone. Eight tail units less four x-source units, four fifths of that branch,
* run four units diode-connected at the first biquad's output density, so the replica sees
* neither the signal nor what a burst rectifies into the first biquad's output common mode,
* and it has no memory. Its error moves the feedback pair's current 1.75 times, hence four
* fifths rather than one: at one fifth the mismatch of the copy gave 0.5 dB of gain sigma.
xmqn pq nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x-source reference, four tail units
xmqp1 pq pq sq1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqp2 pq pq sq2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqp3 pq pq sq3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqp4 pq pq sq4 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrq1 vdd sq1 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrq2 vdd sq2 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrq3 vdd sq3 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrq4 vdd sq4 vss sky130_fd_pr__res_high_po w=1.41 l=129
xmcs1 cm pq sc1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four x-source units
xmcs2 cm pq sc2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcs3 cm pq sc3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcs4 cm pq sc4 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrcs1 vdd sc1 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrcs2 vdd sc2 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrcs3 vdd sc3 vss sky130_fd_pr__res_high_po w=1.41 l=129
xrcs4 vdd sc4 vss sky130_fd_pr__res_high_po w=1.41 l=129
xmct tq nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight tail units
xmck cm pb tq vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, eight units
xmbp pb pq sb vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one x-source unit
xrb vdd sb vss sky130_fd_pr__res_high_po w=1.41 l=129
xmbn pb pb rb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, diode
xrbb rb vss vss sky130_fd_pr__res_high_po w=0.5 l=92 $ about 60 kohm, for the first biquad's 0.31 V of tail VDS
* From 1.8 V up the cascode holds the tail copy near the tail's VDS. At 1.62 V the diode sits
* too low for that and the cascode runs in triode, but the diode is then near the tail's level.
xmcd cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units, diode
xmrp nx cm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xmrn nx cm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit

* x sinks, 7 times the replica: NMOS unit w=4 l=1, resistor segment w=2.85 l=32
* Equal units and equal segments keep the ratio exact, and 56 um2 a side with 2.85 um wide
* segments keeps the sinks' share of the offset under the budget's 1.2 mV.
xmd nx nx sr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xrd1 sr sr1 vss sky130_fd_pr__res_high_po w=2.85 l=32 $ 7 segments in series
xrd2 sr1 sr2 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd3 sr2 sr3 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd4 sr3 sr4 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd5 sr4 sr5 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd6 sr5 sr6 vss sky130_fd_pr__res_high_po w=2.85 l=32
xrd7 sr6 vss vss sky130_fd_pr__res_high_po w=2.85 l=32
xmsp xp nx sp vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 14 units, 0.28 V degeneration for noise
xrsp sp vss vss sky130_fd_pr__res_high_po w=2.85 l=32 $ one segment
xmsn xn nx sn vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 14 units
xrsn sn vss vss sky130_fd_pr__res_high_po w=2.85 l=32 $ one segment

* followers, body on source in deep n-well, at about 25 uA
* w=10 rather than 8 lowers VGS3 and so keeps the input pair 0.1 V out of triode at fs, 70 C,
* 1.62 V with passives low (VSD1 = VSG2 - VGS3); C2 gained two units a side for the higher gm.
xm3p vdd xp outp outp sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of 5
xm3n vdd xn outn outn sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of 5
* follower sinks, 6 bias units: each follower also carries C2's signal current, about 7.5 uA
* peak at 1 MHz; with 4 units its curve was the one whose removal gained the model most HD3.
* C2 is sized with them to hold Q at 1.31.
xmfp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* integrating capacitors, MIM unit 12.5 x 12.5 (0.31 pF), returned to vdd
* C1 is 8 fixed units and 1, 2, 4, 8 switched, C2 26 fixed and twice the switched ones.
* The fixed parts leave room for the 0.9 pF of wiring that the extraction adds to x and out
* and for what an open group keeps, so tt trims to code 8. C2 is the larger for the six
* follower sinks, and two more of its units hold Q at fast_hot against the replica's current
* copy. C1 stays small, which the HD3 favours (design failures). A trim bit at vdd opens its
* switch and takes its units out, so a higher code gives a higher cutoff.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100 $ 8 units
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 1 unit
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=25 $ 2 units
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=50 $ 4 units
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100 $ 8 units
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=25
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=50
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=325 $ 26 units
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=25 $ 2 units
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=50 $ 4 units
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100 $ 8 units
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=200 $ 16 units
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=325
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=25
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=50
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=100
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=200

* trim switches, PMOS from each switched bottom plate to vdd, 3 um of width per unit
xs1p0 c1p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1p1 c1p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p2 c1p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1p3 c1p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1n0 c1n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1n1 c1n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1n2 c1n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1n3 c1n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs2p0 c2p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p1 c2p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2p2 c2p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs2p3 c2p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs2n0 c2n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n1 c2n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2n2 c2n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs2n3 c2n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

.ends biquad2
