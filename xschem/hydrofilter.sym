v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@vdd @@vss @@inp @@inn @@outp @@outn @@ien @@trim0 @@trim1 @@trim2 @@trim3 hydrofilter"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=outp dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=outn dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ien dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trim2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trim3 dir=in}
T {hydrofilter} 20 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -110 0 0 0.2 0.2 {}
T {vdd} -9 -86 0 0 0.2 0.2 {}
T {vss} -9 74 0 0 0.2 0.2 {}
T {inp} -75 -76 0 0 0.2 0.2 {}
T {inn} -75 -56 0 0 0.2 0.2 {}
T {ien} -75 -16 0 0 0.2 0.2 {}
T {trim0} -75 4 0 0 0.2 0.2 {}
T {trim1} -75 24 0 0 0.2 0.2 {}
T {trim2} -75 44 0 0 0.2 0.2 {}
T {trim3} -75 64 0 0 0.2 0.2 {}
T {outp} 75 -76 0 1 0.2 0.2 {}
T {outn} 75 -56 0 1 0.2 0.2 {}
