* hydrofilter constant-gm bias
.subckt bias vdd vss ien nbias pbias
* No wire loads: the block is drawn, and its extraction gives them.

* enable detect
* ien is mirrored 1:3 against a weak pull-up, so the block turns on between 0.12 and 0.32 uA of ien over the corners
* The mirror's channel charge lifts enx above vdd while ien rises, so xmenc loads enx to keep that small.
xmen1 ien ien vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for ien, long for a low current
xmen2a enx ien vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, ratio 3
xmen2b enx ien vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, ratio 3
xmen2c enx ien vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, ratio 3
xmenu enx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, one piece at the models' longest l; at w=0.42 the ss model has a negative Pclm
xmeni1 enb enx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static logic
xmeni2 enb enx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static logic
xmenc vdd enx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enx decoupling to vdd

* pmos mirror
* 1:2 mirror, so the diode side runs at 8.75 uA and the nbias side at 17.5 uA
xmp3a pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low density for headroom, 40 um2
xmp3b pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low density for headroom, 40 um2
xmp4a nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmp3, twice the count
xmp4b nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmp3, twice the count
xmp4c nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmp3, twice the count
xmp4d nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmp3, twice the count

* nmos core
* xmn1 runs at the unit sink density (1.25 uA/um at l=1), so nbias is its gate. xmn2 has twice the width at half the current.
xmn1a nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1b nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1c nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1e nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1f nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn1g nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, 14 um2 in seven
xmn2a pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2b pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2c pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2d pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2e pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2f pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven
xmn2g pcore nbias rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density, 28 um2 in seven

* core resistor
* The cutoff is trimmed on the capacitors, so R is fixed and gm times every degeneration
* resistor in the filter stays the same at every code.
* It is drawn as four equal segments. Each extra segment adds a head of about 73 ohm, so the
* segments are 3.86 um shorter in all than the single l=129 and the total stays at 7.4 kohm.
xrfa rtop rf1 vss sky130_fd_pr__res_high_po w=5.73 l=31.29 $ 7.4 kohm in four, sets the 16.9 uA core and code 8 at tt
xrfb rf1 rf2 vss sky130_fd_pr__res_high_po w=5.73 l=31.29 $ 7.4 kohm in four
xrfc rf2 rf3 vss sky130_fd_pr__res_high_po w=5.73 l=31.29 $ 7.4 kohm in four
xrfd rf3 vss vss sky130_fd_pr__res_high_po w=5.73 l=31.29 $ 7.4 kohm in four

* start-up
* kick is high while nbias carries no current and pulls pcore into nbias. Once the core runs xmsd holds kick low.
* The pull-up is an eighth of the enable current, so it exists only while ien is present and needs no switch.
* Every start-up node has a driven path to a rail: a node held only by long devices in weak inversion
* was pulled volts below vss by their channel charge while the supply ramped.
xmsd kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, beats the pull-up even with the core half started
xmsn kp ien vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of ien
xmspa kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, four units
xmspb kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, four units
xmspc kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, four units
xmspd kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, four units
xmsu kick kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up, half a diode unit, ien / 8: at ien / 16 kick took 1.5 us to rise at 0.5 uA
xmsc vss kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kick capacitor, about 35 fF against the edges of kp and enx
xmsk kick enx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low when disabled
xmsi pcore kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, off with kick low

* pbias reference
xmnpa pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink copy
xmnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink copy
xmppa pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit source copy, diode
xmppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit source copy, diode

* disable
xmoffn nbias enx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nbias to vss when off
xmoffp pbias enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias to vdd when off
xmoffc pcore enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to vdd when off

* decoupling
* pbias returns to vdd so that every source in the filter follows a supply step
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.3 pF
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.3 pF
.ends
