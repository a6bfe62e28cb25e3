* saturation probes
* One finger of a drawn device, biased through voltage copies of its own gate and drain
* nets, so the probe loads nothing and reads the same VDSAT on the extracted netlist, where
* the drawn devices are renamed. Sources and bodies sit on the rails as in the filter.
eprobe_mid_p probe_mid_p 0 xdut.mid_p 0 1
eprobe_mid_n probe_mid_n 0 xdut.mid_n 0 1
eprobe_xp probe_xp 0 xdut.xbq2.xp 0 1
eprobe_xn probe_xn 0 xdut.xbq2.xn 0 1
eprobe_pre_p probe_pre_p 0 xdut.pre_p 0 1
eprobe_pre_n probe_pre_n 0 xdut.pre_n 0 1
eprobe_nbias probe_nbias 0 xdut.nbias 0 1
eprobe_nf probe_nf 0 xdut.xbq1.nf 0 1
xprobe_input_p probe_xp probe_mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprobe_input_n probe_xn probe_mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprobe_first_sink_p probe_mid_p probe_nf 0 0 sky130_fd_pr__nfet_01v8 w=54.4 l=1
xprobe_first_sink_n probe_mid_n probe_nf 0 0 sky130_fd_pr__nfet_01v8 w=54.4 l=1
xprobe_second_sink_p probe_pre_p probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_second_sink_n probe_pre_n probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
