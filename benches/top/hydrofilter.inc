* fourth-order filter under test, with the probes that read its sections
.include design/hydrofilter.spice
.param filter_sections = 2
xdut vdd 0 inp inn outp outn ien trim0 trim1 trim2 trim3 hydrofilter
vsections sections 0 {filter_sections}

* top-level wiring of the drawn macro
* This configuration simulates the four leaf extractions, so the wires between them are added here
* as the macro's extraction gives them: each net's capacitance less the blocks' own, averaged over
* the two wires of a pair.
cwire_mid_p xdut.mid_p 0 38f
cwire_mid_n xdut.mid_n 0 38f
cwire_pre_p xdut.pre_p 0 20f
cwire_pre_n xdut.pre_n 0 20f
cwire_nbias xdut.nbias 0 40f
cwire_pbias xdut.pbias 0 19f

* saturation probes
* One finger of a drawn device, biased through voltage copies of its own gate and drain nets
* and fed from a copy of vdd, so a probe loads nothing, draws nothing from the supply and reads
* the same VDSAT on the extracted netlist, where the drawn devices are renamed. An input pair's
* probe takes its source from probe_src, the pair's own source net.
eprobe_vdd probe_vdd 0 vdd 0 1
eprobe_nbias probe_nbias 0 xdut.nbias 0 1
eprobe_nf1 probe_nf1 0 xdut.xbq1.nf 0 1
eprobe_x1p probe_x1p 0 xdut.xbq1.xp 0 1
eprobe_x1n probe_x1n 0 xdut.xbq1.xn 0 1
eprobe_out1p probe_out1p 0 xdut.mid_p 0 1
eprobe_out1n probe_out1n 0 xdut.mid_n 0 1
eprobe_out2p probe_out2p 0 xdut.pre_p 0 1
eprobe_out2n probe_out2n 0 xdut.pre_n 0 1
eprobe_x2p probe_x2p 0 xdut.xbq2.xp 0 1
eprobe_x2n probe_x2n 0 xdut.xbq2.xn 0 1
eprobe_src2p probe_src2p 0 vdd 0 1
eprobe_src2n probe_src2n 0 vdd 0 1
xprobe_sink1p probe_out1p probe_nf1 0 0 sky130_fd_pr__nfet_01v8 w=54.4 l=1
xprobe_sink1n probe_out1n probe_nf1 0 0 sky130_fd_pr__nfet_01v8 w=54.4 l=1
xprobe_input2p probe_x2p probe_out1p probe_src2p probe_vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprobe_input2n probe_x2n probe_out1n probe_src2n probe_vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprobe_sink2p probe_out2p probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_sink2n probe_out2n probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower probes, one finger of each section's follower: drain on the copy of vdd, gate on
* the copy of x, source and body on the copy of the output, as drawn in deep n-well
xprobe_follower1p probe_vdd probe_x1p probe_out1p probe_out1p sky130_fd_pr__nfet_01v8 w=8 l=0.5
xprobe_follower1n probe_vdd probe_x1n probe_out1n probe_out1n sky130_fd_pr__nfet_01v8 w=8 l=0.5
xprobe_follower2p probe_vdd probe_x2p probe_out2p probe_out2p sky130_fd_pr__nfet_01v8 w=5 l=0.5
xprobe_follower2n probe_vdd probe_x2n probe_out2n probe_out2n sky130_fd_pr__nfet_01v8 w=5 l=0.5

* common-mode kick inputs, 1 A per volt into both x nodes of a section
* Only the cmkick bench drives them; elsewhere they rest at 0 V, and their resistors are
* noiseless so that they add nothing to the x nodes' noise.
gkick1p 0 xdut.xbq1.xp kick1 0 1
gkick1n 0 xdut.xbq1.xn kick1 0 1
rkick1 kick1 0 1k noisy=0
gkick2p 0 xdut.xbq2.xp kick2 0 1
gkick2n 0 xdut.xbq2.xn kick2 0 1
rkick2 kick2 0 1k noisy=0
