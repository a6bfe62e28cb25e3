* whole filter between the preamplifier model and the ADC sampling capacitors

* operating conditions, overridden by the crossing corners
.param input_cm = 1.25
.param enable_current = 1u
vsup vdd supply_step {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
rsourcep source_p inp 500
rsourcen source_n inn 500
* The filter itself (xdut) and its section probes come from the configuration's top-level
* file in benches/top, so every bench serves the fourth and the sixth order alike.
csamplep outp 0 1p
csamplen outn 0 1p

* reads the simulator temperature back for the trim search
bthermometer thermometer 0 v=temper
