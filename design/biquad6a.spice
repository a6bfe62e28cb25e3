* sixth order, first section, Q 0.518: the first biquad's NMOS input pair and mixed integrator
.subckt biquad6a vdd vss inp inn outp outn nbias trim0 trim1 trim2 trim3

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
* C1 is 8 fixed units and 1, 2, 4, 8 switched, C2 fixed units and 2, 4, 8, 16 switched, the
* second biquad's law in all three sections, so their f0s move together with the code. Here C2
* has 13 fixed units, not 26, since the next section's input pair already adds about 30 units'
* worth of gate capacitance to this output.
* Unit lengths set f0 and Q on the schematic with the estimated wire loads. C2 is small
* for the first section's low Q.
xc1p xp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=219.315 $ 8 units
xc1p0 xp c1p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=27.414 $ 1 unit
xc1p1 xp c1p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=54.829 $ 2 units
xc1p2 xp c1p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=109.658 $ 4 units
xc1p3 xp c1p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=219.315 $ 8 units
xc1n xn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=219.315 $ 8 units
xc1n0 xn c1n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=27.414 $ 1 unit
xc1n1 xn c1n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=54.829 $ 2 units
xc1n2 xn c1n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=109.658 $ 4 units
xc1n3 xn c1n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=219.315 $ 8 units
xc2p outp vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=59.176 $ 13 units
xc2p0 outp c2p0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=9.104 $ 2 units
xc2p1 outp c2p1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=18.208 $ 4 units
xc2p2 outp c2p2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=36.416 $ 8 units
xc2p3 outp c2p3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=72.832 $ 16 units
xc2n outn vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=59.176 $ 13 units
xc2n0 outn c2n0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=9.104 $ 2 units
xc2n1 outn c2n1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=18.208 $ 4 units
xc2n2 outn c2n2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=36.416 $ 8 units
xc2n3 outn c2n3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=72.832 $ 16 units

* trim switches, PMOS from each switched bottom plate to vdd, width in step with the units
xs1p0 c1p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.78 l=0.15 ad=1.676 as=1.676 pd=12.14 ps=12.14
xs1p1 c1p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.56 l=0.15 ad=3.352 as=3.352 pd=23.7 ps=23.7
xs1p2 c1p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=23.13 l=0.15 ad=6.708 as=6.708 pd=46.84 ps=46.84
xs1p3 c1p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=46.25 l=0.15 ad=13.412 as=13.412 pd=93.08 ps=93.08
xs1n0 c1n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.78 l=0.15 ad=1.676 as=1.676 pd=12.14 ps=12.14
xs1n1 c1n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.56 l=0.15 ad=3.352 as=3.352 pd=23.7 ps=23.7
xs1n2 c1n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=23.13 l=0.15 ad=6.708 as=6.708 pd=46.84 ps=46.84
xs1n3 c1n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=46.25 l=0.15 ad=13.412 as=13.412 pd=93.08 ps=93.08
xs2p0 c2p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.557 as=0.557 pd=4.42 ps=4.42
xs2p1 c2p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xs2p2 c2p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.68 l=0.15 ad=2.227 as=2.227 pd=15.94 ps=15.94
xs2p3 c2p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=15.36 l=0.15 ad=4.454 as=4.454 pd=31.3 ps=31.3
xs2n0 c2n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.557 as=0.557 pd=4.42 ps=4.42
xs2n1 c2n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xs2n2 c2n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.68 l=0.15 ad=2.227 as=2.227 pd=15.94 ps=15.94
xs2n3 c2n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=15.36 l=0.15 ad=4.454 as=4.454 pd=31.3 ps=31.3

.ends biquad6a
