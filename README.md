# hydrofilter

hydrofilter is a fourth-order Butterworth anti-alias lowpass with a 5 MHz cutoff for the receive channel of a wearable ultrasound patch. It sits between the transducer preamplifier (500 ohm per side) and the sampling capacitors of the ADC (1 pF per side), runs from 1.62 to 1.98 V over 0 to 70 C, and is built on SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. Two mixed-integrator biquads hold their common mode without a CMFB loop, a constant-gm bias on one trimmed res_high_po resistor sets every transconductance, and a PMOS source follower drives the ADC.

```
            +-----------+        +-----------+        +---------+
 inp, inn ->|  biquad1  |------->|  biquad2  |------->| buffer  |-> outp, outn
 (500 ohm)  |  Q 0.54   | mid_p  |  Q 1.31   | pre_p  | PMOS SF |   (1 pF each)
            |  NMOS in  | mid_n  |  PMOS in  | pre_n  |         |
            +-----------+        +-----------+        +---------+
                  ^ nbias             ^ nbias, pbias        ^ pbias
 ien ---------> bias: constant-gm beta multiplier, res_high_po R, trim0..trim3
```

## Results at the typical corner

Every figure below comes from `signoff run signoff/hydrofilter.toml` on the schematic (all four blocks as transistors, no layout extracted yet), at tt, 1.8 V, 27 C, with the trim code that the benches find (8 at tt). The noise figure at tt comes from `signoff sim signoff/hydrofilter.toml noise --corner tt`. The worst corner is given beside it, and the limits are the specification's.

| figure | tt | worst corner | limit |
|---|---|---|---|
| -3 dB cutoff | 5.02 MHz | 4.70 MHz (slow_hot) | 4.0 to 6.0 MHz |
| DC gain | -1.26 dB | -2.25 dB (slow_hot), -0.74 dB (fast_hot) | -3 to 0 dB |
| passband peaking | 0.00 dB | 0.00 dB | at most 1 dB |
| Q of biquad1, biquad2 | 0.556, 1.321 | 0.532 to 0.564, 1.214 to 1.414 | shown |
| HD3, 200 mVpp differential at 1 MHz | -49.6 dBc | -47.6 dBc (fast_hot) | at most -40 dBc |
| input-referred noise, 1 kHz to 5 MHz | 104.6 uV | 118.2 uV (slow_hot, the row's corner) | at most 150 uV |
| output offset, 3 sigma of 30 samples | -7.0 to +7.3 mV | tt only | within 10 mV |
| power | 0.762 mW | tt only | at most 1.0 mW |
| 20 MHz rejection against 1 MHz | 48.2 dB | 46.1 dB (slow_cold) | at least 40 dB |
| output common-mode overshoot, 50 mV supply step | 6.5 % | 13.0 % (slow_hot) | at most 40 % |
| start-up from the enable current | 1.29 us | 1.54 us (slow_cold) | at most 20 us |
| output common mode | 1.368 V | 1.143 to 1.488 V | shown |

The model's cutoff row is open, because the behavioural model is not built yet, and no block is drawn yet. `signoff/pending` lists every open item, and CI prints it.

![Differential response at the four corners](doc/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of the same `signoff run` (schematic).

## Running it

The project needs ngspice 45, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends with `SIGNOFF OPEN`, which means every failing item is on the pending list.

| command | what it does |
|---|---|
| `make filter` | installs the Python packages, then simulates the whole filter at tt (ac, hd3, noise, startup, function) and prints its figures |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`signoff sim signoff/hydrofilter.toml BENCH --corner CORNER` runs one bench at one corner while designing. The runs and their logs are left under `build/`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | from the preamplifier, common mode 1.25 V within 50 mV, 200 mVpp differential nominal |
| outp, outn | output | to the ADC's 1 pF per side, common mode about vdd - 0.43 V |
| ien | input | enable, 1 uA sourced into the pin (0.5 to 2 uA works, under 0.05 uA is off) |
| trim0..trim3 | input | static cutoff code, 0 or vdd, trim3 the most significant, higher code gives a higher cutoff |

## Layout of the repository

| path | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block and the top level `hydrofilter.spice` |
| `benches/` | ngspice testbenches, the shared harness (`harness.inc`) and the trim search (`trim.inc`) |
| `hydrofilter/` | Python measurement code that the benches call after a run (HD3, tone rejection, noise contributors) |
| `tests/` | pytest tests of that code |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review record, design failures, plots and their generators |

## How the benches work

Every bench drives the filter through 500 ohm per side from a 1.25 V common mode, loads each output with 1 pF and starts the bias from the current into `ien`. Before it measures, each bench trims the part the way it would be trimmed at test: it searches the 4-bit code at 1.8 V and 27 C on the corner's own process and passives for the cutoff closest to 5 MHz, then returns to the corner's supply and temperature and keeps that code. So every row at a corner is measured on one part at one code. The ac bench also prints the untrimmed cutoff at code 8.

Settled values (offset, output common mode, power) come from transients that start with the bias off and enable it at 1 us. The ac and noise benches print the bias core current at their operating point, and a row of the project's own fails them when it is under half its design value.
