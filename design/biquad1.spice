* first biquad, Q 0.541: NMOS input pair into a mixed integrator
.subckt biquad1 vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

* input pair, 50 uA a side, 220 um2 for flicker
xm1p xp inp tailp vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm1n xn inn tailn vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
* tail, 20 units
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The pair runs at twice the gm it needs and the source resistors take it back to half,
* which buys HD3 at the same current. One shared tail keeps its noise common mode.
xrdegp tailp tail vss sky130_fd_pr__res_high_po w=2.85 l=19
xrdegn tailn tail vss sky130_fd_pr__res_high_po w=2.85 l=19

* feedback pair, 5 units of the second biquad's PMOS unit, 25 uA at 0.27 V overdrive for HD3
xm2p xp outp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2n xn outn vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=3 nf=5 ad=7.25 as=7.25 pd=50.58 ps=50.58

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
* follower sinks, 3.4 units
xmfp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 ad=3.94 as=3.94 pd=27.78 ps=27.78
xmfn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 ad=3.94 as=3.94 pd=27.78 ps=27.78

* integrating capacitors, returned to vdd
* Each has 1, 2, 4, 8 switched units: C1 on a 16 x 17.36 unit (0.56 pF) with 9 fixed, C2 on
* a 10 x 10.85 unit (0.22 pF) with 7 fixed, the same code law as the second biquad. The fixed
* parts leave room for the wiring below, so tt trims to code 8.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=156.24
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=16 l=17.36
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=16 l=34.72
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=16 l=69.44
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=16 l=138.88
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=156.24
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=16 l=17.36
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=16 l=34.72
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=69.44
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=16 l=138.88
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=75.95
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.85
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=21.7
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=43.4
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=10 l=86.8
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=75.95
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.85
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=21.7
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=43.4
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=86.8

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

* wire loads
* x and out as the drawn second biquad extracts them, and 0.23 fF/um2 under each switched
* bottom plate, which is what an open group keeps.
cwxp xp vss 360f
cwxn xn vss 360f
cwxx xp xn 110f
cwxop xp outp 140f
cwxon xn outn 140f
cwop outp vss 490f
cwon outn vss 490f
cwoo outp outn 40f
cwtp tailp vss 10f
cwtn tailn vss 10f
cwt tail vss 10f
cwpx px vss 10f
cwb1p0 c1p0 vss 64f
cwb1p1 c1p1 vss 128f
cwb1p2 c1p2 vss 256f
cwb1p3 c1p3 vss 512f
cwb1n0 c1n0 vss 64f
cwb1n1 c1n1 vss 128f
cwb1n2 c1n2 vss 256f
cwb1n3 c1n3 vss 512f
cwb2p0 c2p0 vss 25f
cwb2p1 c2p1 vss 50f
cwb2p2 c2p2 vss 100f
cwb2p3 c2p3 vss 200f
cwb2n0 c2n0 vss 25f
cwb2n1 c2n1 vss 50f
cwb2n2 c2n2 vss 100f
cwb2n3 c2n3 vss 200f
.ends biquad1
