* first biquad, Q 0.541: NMOS input pair into a mixed integrator
.subckt biquad1 vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

* input pair, 50 uA a side, 220 um2 for flicker
xm1p xp inp tailp vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm1n xn inn tailn vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
* tail, 20 units
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The pair runs at about twice the gm it needs and the source resistors take it back,
* which buys HD3 at the same current. One shared tail keeps its noise common mode.
* l=17.8 sets K = gm1 / gm2 for the six-unit feedback pair below.
xrdegp tailp tail vss sky130_fd_pr__res_high_po w=2.85 l=17.8
xrdegn tailn tail vss sky130_fd_pr__res_high_po w=2.85 l=17.8

* feedback pair, 6 units of the second biquad's PMOS unit at 25 uA
* Six units rather than five lower its VSG, which lifts the output common mode by about
* 25 mV for the follower sinks' headroom at ss, 1.62 V, 0 C with the passives low. The second
* biquad copies this density, so its currents are 5/6 of what five units gave.
xm2p xp outp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2n xn outn vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* x sources reference, one unit
* Wide and lightly degenerated, so the unit sink under it stays saturated at 1.62 V with
* the trim at its top code.
xmrn px nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp px px sr vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrr vdd sr vss sky130_fd_pr__res_high_po w=1.41 l=129

* x sources, five units a side, 0.15 V degeneration for noise
xmsp1 xp px sp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsp2 xp px sp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsp3 xp px sp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsp1 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsp2 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsp3 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=129
xmsp4 xp px sp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsp5 xp px sp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsp4 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsp5 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=129
xmsn1 xn px sn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsn2 xn px sn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsn3 xn px sn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsn1 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsn2 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsn3 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=129
xmsn4 xn px sn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsn5 xn px sn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsn4 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=129
xrsn5 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=129

* followers, body on source in deep n-well, about 300 uS at 17 uA
xm3p vdd xp outp outp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3n vdd xn outn outn sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* follower sinks, 3.4 units of current at a quarter of the unit density
* The low density leaves them saturated 40 mV lower at the signal's low peak. Their gate nf is
* a diode of four NMOS units fed one unit of current by a copy of the x-source unit, and its
* noise reaches both sides alike.
xmfs nf px sf vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ x-source unit copy
xrfs vdd sf vss sky130_fd_pr__res_high_po w=1.41 l=129
xmfd nf nf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units
xmfp outp nf vss vss sky130_fd_pr__nfet_01v8 w=54.4 l=1 nf=4 ad=15.78 as=15.78 pd=109.38 ps=109.38 $ 13.6 units
xmfn outn nf vss vss sky130_fd_pr__nfet_01v8 w=54.4 l=1 nf=4 ad=15.78 as=15.78 pd=109.38 ps=109.38 $ 13.6 units

* integrating capacitors, returned to vdd
* Each has 1, 2, 4, 8 switched units: C1 on a 16 x 17.85 unit (0.58 pF) with 9 fixed, C2 on
* a 10 x 10.55 unit (0.22 pF) with 7 fixed, the same code law as the second biquad. The fixed
* parts leave room for the wiring that the extraction adds, so tt trims to code 8. The C1 to
* C2 ratio holds Q at 0.55 with the six-unit feedback pair.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=160.65
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=16 l=17.85
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=16 l=35.7
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=16 l=71.4
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=16 l=142.8
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=160.65
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=16 l=17.85
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=16 l=35.7
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=71.4
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=16 l=142.8
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=73.85
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.55
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=21.1
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=42.2
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=10 l=84.4
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=73.85
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.55
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=21.1
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=42.2
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=84.4

* trim switches, PMOS from each switched bottom plate to vdd
xs1p0 c1p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p1 c1p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1p2 c1p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1p3 c1p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs1n0 c1n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1n1 c1n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1n2 c1n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1n3 c1n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xs2p0 c2p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p1 c2p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p2 c2p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2p3 c2p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2n0 c2n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n1 c2n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n2 c2n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2n3 c2n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends biquad1
