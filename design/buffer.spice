* output buffer, PMOS source followers into the ADC
.subckt buffer vdd vss inp inn outp outn pbias

* followers
* Four fingers of 50/0.35 per side keep the follower in weak inversion at 30 uA. The short
* length lowers its VSG, which is what leaves the source saturated at the positive peak.
xfp1 vss inp outp outp sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 70 um2 per side for offset
xfp2 vss inp outp outp sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion
xfp3 vss inp outp outp sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion
xfp4 vss inp outp outp sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion
xfn1 vss inn outn outn sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 70 um2 per side for offset
xfn2 vss inn outn outn sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion
xfn3 vss inn outn outn sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion
xfn4 vss inn outn outn sky130_fd_pr__pfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low VSG, weak inversion

* current sources
* Six bias units per side (30 uA) because five leave the follower gm under 0.4 mS when hot.
xsp1 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsp2 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsp3 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsp4 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsp5 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsp6 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 48 um2 per side for offset
xsn1 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsn2 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsn3 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsn4 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsn5 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the 5 uA unit
xsn6 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 48 um2 per side for offset

.ends
