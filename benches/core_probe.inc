* bias core current probe
* One diode finger of the core, on a voltage copy of nbias, so it reads the core's current
* density without loading nbias and still works once the bias block is extracted and renamed.
ecore_gate core_gate 0 xdut.nbias 0 1
xprobe_core core_gate core_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
