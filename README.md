# hydrofilter

hydrofilter is a fourth-order Butterworth anti-alias lowpass with a 5 MHz cutoff for the receive channel of a wearable ultrasound patch. It sits between the transducer preamplifier (500 ohm per side) and the sampling capacitors of the ADC (1 pF per side), runs from 1.62 to 1.98 V over 0 to 70 C, and is built on SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. Two mixed-integrator biquads hold their common mode without a CMFB loop, a constant-gm bias on one fixed res_high_po resistor sets every transconductance, and a PMOS source follower drives the ADC. The cutoff is trimmed by switching binary groups of the integrating capacitors, so a code leaves gm times every resistor, and with it every gain, where it was.

```
            +-----------+        +-----------+        +---------+
 inp, inn ->|  biquad1  |------->|  biquad2  |------->| buffer  |-> outp, outn
 (500 ohm)  |  Q 0.54   | mid_p  |  Q 1.31   | pre_p  | PMOS SF |   (1 pF each)
            |  NMOS in  | mid_n  |  PMOS in  | pre_n  |         |
            +-----------+        +-----------+        +---------+
              ^ nbias               ^ nbias                 ^ pbias
              ^ trim0..trim3        ^ trim0..trim3 (capacitor groups)
 ien ---------> bias: constant-gm beta multiplier on one res_high_po R, start-up, enable
```

The second biquad's input pair, feedback pair and sink replica are all one PMOS unit at one density, and its sinks are mirrored 7:1 from the replica, so its gain is the unit ratio 6/8 at every corner. The replica sits on the first biquad's output common mode, averaged by two resistors and filtered by a MOS capacitor to vdd, so the sinks carry no signal.

## Results

The datasheet is `doc/datasheet.rst`. Every figure below comes from `signoff run signoff/hydrofilter.toml`: the whole filter with biquad2 drawn and simulated from its capacitance extraction and the other three blocks from their schematics, at the four locked corners, with the trim code that each bench finds (8 at tt). signoff's own table labels this mixed netlist "schematic"; the netlist it simulates is `build/signoff/hydrofilter/netlists/biquad2.spice`, written by Magic. Rows marked model come from the behavioural model, built at each corner from block simulations on the same netlists. The limits are the specification's.

| figure | tt | over the four corners | limit |
|---|---|---|---|
| -3 dB cutoff | 5.05 MHz | 4.61 (slow_hot) to 5.06 MHz (slow_cold) | 4.0 to 6.0 MHz |
| DC gain | -1.25 dB | -1.85 dB (slow_cold) to -0.75 dB (fast_hot) | -3 to 0 dB |
| passband peaking | 0.00 dB | 0.04 dB (slow_cold) | at most 1 dB |
| Q of biquad1, biquad2 | 0.539, 1.342 | 0.517 to 0.556, 1.276 to 1.401 | shown |
| HD3, 200 mVpp differential at 1 MHz | -52.3 dBc | -50.4 dBc (slow_cold) | at most -40 dBc |
| input-referred noise, 1 kHz to 5 MHz | 107.3 uV | 127.3 uV (slow_hot, the row's corner) | at most 150 uV |
| output offset, 3 sigma of 30 samples | -4.8 to +4.8 mV | tt only | within 10 mV |
| power | 0.797 mW | tt only | at most 1.0 mW |
| 20 MHz rejection against 1 MHz | 48.1 dB | 48.1 dB (fast_hot) | at least 40 dB |
| output common-mode overshoot, 50 mV supply step | 5.2 % | 6.3 % (slow_cold) | at most 40 % |
| start-up from the enable current | 7.40 us | 8.41 us (slow_cold) | at most 20 us |
| output common mode | 1.358 V | 1.143 to 1.472 V | shown |
| trim code | 8 | 4 (fast_hot) to 10 (slow corners) | shown |
| model cutoff against the transistors | 0.16 % | 0.20 % (fast_hot) | at most 3 % |
| model dynamic range, HD3 of -40 dB over the input noise | 61.5 dB | 60.4 dB (slow_hot) | at least 60 dB (stretch) |
| model HD3 at 200 mVpp, beside the transistors' | -52.4 dBc | -50.6 dBc (slow_cold) | shown |
| model input noise, beside the transistors' | 107.3 uV | 127.3 uV (slow_hot) | shown |

The crossings of the specification's ranges (slow and cold with passives low and high, fast and hot at low supply, passives against transistors, mixed process, input common mode 1.20 and 1.30 V, enable current 0.5 and 2 uA) are run outside CI by `make crossings` and recorded in `doc/crossings.rst`. biquad2 alone is signed off by `signoff run signoff/biquad2.toml` (zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, and the Q of the block on its extraction). `signoff/pending` lists every open item, and CI prints it.

![Differential response at the four corners](doc/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of the same `signoff run` (biquad2 extracted).

![HD3 against input amplitude at tt](doc/hd3_sweep.png)

HD3 at 1 MHz against the differential input amplitude at tt, on transistors at five amplitudes and on the model at seven, recorded by `make sweeps`.

![biquad2 as drawn](doc/biquad2_layout.png)

biquad2 as drawn by `layout/biquad2.py` (288 by 334 um), rendered by `layout/plot_layout.py`: the MIM array of 12.5 um units with its ring of dummies on top, the PMOS row with the interdigitated pairs, the NMOS sinks and their interleaved degeneration segments, and the two followers in their deep n-well islands.

## The behavioural model

`hydrofilter/model.py` writes each biquad as the mixed integrator's two node equations in gm1, gm2, gm3, n, gx, go, C1 and C2, the buffer as its gain and pole into the 1 pF load, and the 500 ohm source as part of the input. The cutoff comes from the transfer function with scipy's root finder. The noise is each block's noise current, from `.noise` with every node held, shaped by the model's transfer functions and integrated from 1 kHz to 5 MHz. The HD3 comes from integrating the nonlinear state equations over whole periods of a 1 MHz tone, with each transconductor's curve from a DC sweep of it at its operating point and with the common-mode network, since the pseudo-differential pairs and followers turn the signal's second harmonic into common mode and back. `hydrofilter/characterise.py` is signoff's `model` bench: at each corner it finds the trim code and simulates the whole filter on transistors (`benches/model/filter.sp`), then holds every node of the blocks at that operating point and takes the admittances, curves and noise currents from them (`benches/model/blocks.sp`).

## Running it

The project needs ngspice 45, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make filter` | installs the Python packages, then simulates the whole filter at tt (ac, hd3, noise, startup, function) and builds the behavioural model beside it, and prints their figures |
| `make test` | installs the Python packages, runs the unit tests, draws biquad2, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws biquad2 into `build/layout/biquad2.gds` |
| `make crossings` | runs every row at the crossings in `crossings/crossings.toml` (outside CI, about 15 minutes on 8 cores) and writes `doc/crossings.rst` |
| `make sweeps` | records HD3 against amplitude, the input noise density and the start-up at tt, on transistors and on the model (outside CI, about 3 minutes), into `doc/records/` and the plots in `doc/` |

`signoff sim signoff/hydrofilter.toml BENCH --corner CORNER` runs one bench at one corner while designing. The runs and their logs are left under `build/`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | from the preamplifier, common mode 1.25 V within 50 mV, 200 mVpp differential nominal |
| outp, outn | output | to the ADC's 1 pF per side, common mode about vdd - 0.44 V |
| ien | input | enable, 1 uA sourced into the pin (0.5 to 2 uA works, under 0.05 uA is off) |
| trim0..trim3 | input | static cutoff code, 0 or vdd, trim3 the most significant; a bit at vdd takes its capacitor groups out, so a higher code gives a higher cutoff |

## Layout of the repository

| path | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block and the top level `hydrofilter.spice` |
| `layout/` | the klayout.db script that draws biquad2 and the script that renders its picture |
| `crossings/` | the crossings configuration, kept out of `signoff/` so that CI does not run it, and the script that writes its record |
| `benches/` | ngspice testbenches, the shared harness (`harness.inc`) and the trim search (`trim.inc`) |
| `hydrofilter/` | the behavioural model, its characterisation bench, and the measurement code that the benches call after a run (HD3, tone rejection, noise contributors) |
| `sweeps/` | the records too long for CI and the script that writes their tables and plots |
| `tests/` | pytest tests of that code, and in `tests/cases/faults/` the patches of the planted faults |
| `signoff/` | the sign-off configurations (the whole filter, and biquad2 drawn), the locked limits copy and the pending list |
| `doc/` | datasheet, design review record, design failures, crossings record, plots, the records' tables and their generators |

## How the benches work

Every bench drives the filter through 500 ohm per side from a 1.25 V common mode (the parameter `input_cm`, which the crossings move to 1.20 and 1.30 V), loads each output with 1 pF and starts the bias from the current into `ien`. Before it measures, each bench trims the part the way it would be trimmed at test: it searches the 4-bit code at 1.8 V and 27 C on the corner's own process and passives for the cutoff closest to 5 MHz, then returns to the corner's supply and temperature and keeps that code. So every row at a corner is measured on one part at one code. The ac bench also prints the untrimmed cutoff at code 8. Inner devices of biquad2 are renamed by its extraction, so the benches read only its nets; saturation margins come from probe devices biased by voltage copies of those nets (`benches/probes.inc`).

Settled values (offset, output common mode, power) come from transients that start with the bias off and enable it at 1 us. The ac and noise benches print the bias core current at their operating point, and a row of the project's own fails them when it is under about half its design value.
