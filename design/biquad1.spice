* first biquad, Q 0.541: NMOS input pair into a mixed integrator
.subckt biquad1 vdd vss inp inn outp outn nbias

* input pair, 50 uA a side, 220 um2 for flicker
xm1p xp inp tailp vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm1n xn inn tailn vss sky130_fd_pr__nfet_01v8 w=44 l=5 ad=12.76 as=12.76 pd=88.58 ps=88.58
* tail, 20 units
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The pair runs at twice the gm it needs and the source resistors take it back to half,
* which buys HD3 at the same current. One shared tail keeps its noise common mode.
xrdegp tailp tail vss sky130_fd_pr__res_high_po w=2.85 l=19
xrdegn tailn tail vss sky130_fd_pr__res_high_po w=2.85 l=19

* feedback pair, 25 uA at 0.27 V overdrive for HD3, 77 um2 for offset
xm2p xp outp vdd vdd sky130_fd_pr__pfet_01v8 w=25.6 l=3 ad=7.42 as=7.42 pd=51.78 ps=51.78
xm2n xn outn vdd vdd sky130_fd_pr__pfet_01v8 w=25.6 l=3 ad=7.42 as=7.42 pd=51.78 ps=51.78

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

* integrating capacitors, returned to vdd, C1 10.0 pF and C2 3.9 pF for Q and 5 MHz with the simulated gm
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=83.4
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=83.4
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=48.7
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=48.7

* wire loads
cwxp xp vss 20f
cwxn xn vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwtp tailp vss 10f
cwtn tailn vss 10f
cwt tail vss 10f
cwpx px vss 10f
.ends biquad1
