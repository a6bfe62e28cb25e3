# hydrofilter

hydrofilter is a fourth-order Butterworth anti-alias lowpass with a 5 MHz cutoff for the receive channel of a wearable ultrasound patch. It sits between the transducer preamplifier (500 ohm per side) and the sampling capacitors of the ADC (1 pF per side), runs from 1.62 to 1.98 V over 0 to 70 C, and is built on SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. Two mixed-integrator biquads hold their common mode without a CMFB loop, a constant-gm bias on one fixed res_high_po resistor sets every transconductance, and a PMOS source follower drives the ADC. The cutoff is trimmed by switching binary groups of the integrating capacitors, so a code leaves gm times every resistor, and with it every gain, where it was.

![The assembled macro, 729 by 367 um](doc/hydrofilter_layout.png)

The assembled macro is 729 by 367 um (267 543 um2, 0.268 mm2), drawn by `layout/hydrofilter.py` from the four blocks: biquad1 and biquad2 side by side with their MIM arrays along the top, the buffer and the bias in the column on the right, fourth-metal supply rings, and the two differential paths on fifth metal as matched pairs. It is signed off as one layout (DRC, LVS, LEF and its extraction's cutoff) by `signoff/hydrofilter_macro.toml`, and its pins are in the datasheet's section on the macro.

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

The sixth-order version, `hydrofilter6`, has the same ports, bias and buffer and three sections, the high-Q one second. Its sections are drawn and signed off alone, but the whole version is still simulated from their schematics until their capacitors are sized again on the extractions, and two of its rows are unmet: the power, and the high-Q section's follower current at 5 MHz (see the last column of the results).

```
            +-----------+        +-----------+        +-----------+        +---------+
 inp, inn ->| biquad6a  |------->| biquad6b  |------->| biquad6c  |------->| buffer  |-> outp, outn
 (500 ohm)  | Q 0.518   | mid_p  | Q 1.932   | mid2_p | Q 0.707   | pre_p  | PMOS SF |   (1 pF each)
            | NMOS in   | mid_n  | PMOS in   | mid2_n | PMOS in   | pre_n  |         |
            +-----------+        +-----------+        +-----------+        +---------+
```

The second biquad's input pair, feedback pair and sink replica are all one PMOS unit at one density, and its sinks are mirrored 7:1 from the replica, so its gain is the unit ratio 6/8 at every corner. The replica runs on a DC copy of the first biquad's feedback-branch current, built from nbias, so the sinks carry no signal and the filter forgets an overload burst and a short disable at once.

## Results

The datasheet is `doc/datasheet.rst`. Every figure below but the last column comes from `signoff run signoff/hydrofilter.toml`: the whole filter with all four blocks drawn by their scripts in `layout/` and simulated from their capacitance extractions (Magic), at the four locked corners, with the trim code that each bench finds (8 at tt). The wires between the blocks come from the drawn macro's extraction and are added by the benches' top-level file as lumped capacitors: 38 fF on each mid wire, 20 fF on each pre wire, 40 fF on nbias and 19 fF on pbias. The rows of this table were run again with them, and the figures that moved are given as that run read them. The macro itself is judged as one extraction by `signoff/hydrofilter_macro.toml`. signoff's own table labels these netlists "configured"; they are written to `build/signoff/hydrofilter/netlists/`. Rows marked model come from the behavioural model, built at each corner from block simulations on the same netlists. The limits are the specification's, and rows marked "project's own" are the project's. The last column is the sixth-order version, from `signoff run signoff/hydrofilter6.toml`, with its three sections on their schematics and the bias and buffer extracted; "not run" marks a bench that its configuration does not run.

| figure | tt | over the four corners | limit | sixth order, over the four corners |
|---|---|---|---|---|
| -3 dB cutoff | 5.08 MHz | 4.60 (slow_hot) to 5.08 MHz (tt) | 4.0 to 6.0 MHz | 4.56 to 4.98 MHz |
| DC gain | -1.29 dB | -1.54 dB (slow_cold) to -1.12 dB (fast_hot) | -3 to 0 dB | -1.46 to -0.52 dB |
| passband peaking | 0.00 dB | 0.00 dB | at most 1 dB | 0.00 to 0.24 dB |
| Q of biquad1, biquad2 | 0.550, 1.266 | 0.525 to 0.571, 1.215 to 1.305 | shown | three sections: 0.49 to 0.54, 1.87 to 1.97, 0.70 to 0.73 |
| HD3, 200 mVpp differential at 1 MHz | -53.4 dBc | -50.2 dBc (slow_cold) | at most -40 dBc | -46.3 dBc (slow_cold) |
| input-referred noise, 1 kHz to 5 MHz | 100.6 uV (model bench's transistor run) | 119.0 uV (slow_hot, the row's corner) | at most 150 uV | 143.2 uV (slow_hot) |
| output offset, 3 sigma of 30 samples | -7.2 to +6.3 mV | tt only | within 10 mV | -6.4 to +6.6 mV |
| power | 0.897 mW | tt only | at most 1.0 mW | 1.31 mW, unmet |
| 20 MHz rejection against 1 MHz | 46.2 dB | 45.1 dB (fast_hot) | at least 40 dB | 70.3 dB (fast_hot); at least 66 dB (project's own) |
| output common-mode overshoot, 50 mV supply step | 1.8 % | 1.9 % (slow_hot) | at most 40 % | 0.16 % (fast_hot) |
| start-up and wake-up from the enable current, also after disables of 0.2 to 2 us | 1.38 us | 1.62 us (slow_cold) | at most 20 us; at most 3 us (project's own) | 1.58 us (slow_cold), first start |
| recovery after a 1 us burst of 1.6 Vpp differential at 3 MHz, at 12 MHz | 0.52 us, 0.33 us | 0.69 us (slow_cold), 0.38 us (slow_hot) | at most 1.0 us (project's own) | not run |
| supply current with no enable current | 0.33 nA | 1.07 nA (fast_hot) | at most 10 nA (project's own) | not run |
| group delay at 100 kHz, and its deviation over 0.1 to 4 MHz | 86.6 ns, 16.7 ns | 86.6 to 96.4 ns, 7.7 to 30.6 ns | shown | 129.8 to 140.9 ns, 42.0 to 86.7 ns |
| channel match after the trim, 3 sigma of 30 samples: gain at 1 MHz, phase at 3 MHz | +-0.74 dB (30 samples, see Channel match in the datasheet), +-5.3 degrees | tt only | shown | not run |
| inner bias nodes past the rails, supply ramped in 10 us and 1 us | 0.001 V | 0.009 V (fast_hot) | at most 0.1 V (project's own) | not run |
| follower signal current over its bias, 200 mVpp differential at 5 MHz: biquad1, biquad2 | 26.8 %, 51.4 % | 22.3 to 30.5 %, 39.3 to 63.3 % | shown; at most 60 % for the sixth order (project's own) | 19.8 to 27.6 %, 77.9 to 104.5 % (unmet), 20.7 to 30.4 % |
| output common mode | 1.403 V | 1.198 to 1.512 V | shown | 1.174 to 1.527 V |
| trim code | 8 | 4 (fast_hot) to 10 (slow corners) | shown | 5 (fast_hot) to 10 |
| model cutoff against the transistors | 0.22 % | 0.25 % (fast_hot) | at most 3 % | 0.20 % (fast_hot) |
| model dynamic range, HD3 of -40 dB over the input noise | 63.7 dB | 61.4 dB (slow_cold) | at least 60 dB (stretch) | 57.8 dB (slow_hot), missed |
| model HD3 at 200 mVpp, beside the transistors' | -53.2 dBc | -50.3 dBc (slow_cold) | shown | -46.8 dBc (slow_cold) |
| model input noise, beside the transistors' | 100.6 uV | 119.0 uV (slow_hot) | shown | 143.3 uV (slow_hot) |

The second biquad's replica became a DC copy of the first biquad's feedback-branch current so that the filter recovers from an overload burst within 1 us (it took 2.4 us) and wakes within 3 us after a short disable. The copy carries more mismatch than the filtered replica that it replaced, so the channel gain spread is wider (sigma 0.25 dB against 0.18 dB, each from 30 samples), and it draws 0.12 mW more than the build before it; the datasheet's receive-chain section gives both.

Each block is also signed off alone from its extraction, with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match in Netgen and its LEF abstract checked against the layout, by its own configuration in `signoff/`. The areas are signoff's figures `NAME.area_um2`; each block row is the project's own.

| block | area | block row on the extraction, four corners | limit |
|---|---|---|---|
| bias | 10 705 um2 | one unit sink on nbias, 1 uA enable: 4.21 to 6.17 uA | 3.7 to 6.9 uA |
| biquad1 | 99 902 um2 | Q from the 500 ohm source into biquad2 and the buffer, code 8: 0.539 to 0.556 | 0.45 to 0.65 |
| biquad2 | 93 293 um2 | Q through biquad1's output resistance into the buffer, code 8: 1.223 to 1.282 | 1.2 to 1.5 |
| buffer | 2 409 um2 | gain into 1 pF from biquad2's output level: -0.156 to -0.146 dB | -0.3 to 0 dB |
| biquad6a | 108 246 um2 | Q from the 500 ohm source into the other two sections and the buffer, code 8: 0.517 to 0.536 | 0.44 to 0.59 |
| biquad6b | 92 539 um2 | Q from the second biquad's source into biquad6c and the buffer, code 8: 1.721 to 1.798 | 1.63 to 2.20 |
| biquad6c | 126 090 um2 | Q from about 2.7 kohm into the buffer, code 8: 0.703 to 0.712 | 0.61 to 0.82 |

The crossings of the specification's ranges (slow and cold with passives low and high, fast and hot at low supply, passives against transistors, mixed process, input common mode 1.20 and 1.30 V, enable current 0.5 and 2 uA) are run outside CI by `make crossings` on the same four extractions and recorded in `doc/crossings.rst`. `signoff/pending` lists every open item, and CI prints it; it holds the sixth order's open rows only.

![Differential response at the four corners](doc/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of the same `signoff run` (four blocks extracted).

![HD3 against input amplitude at tt](doc/hd3_sweep.png)

HD3 at 1 MHz against the differential input amplitude at tt, on transistors (four blocks extracted) at five amplitudes and on the model at seven, recorded by `make sweeps`.

![The four blocks as drawn, at one scale](doc/blocks_layout.png)

The four blocks as drawn by their scripts in `layout/`, at one scale, rendered by `layout/plot_layout.py`: biquad1 and biquad2 each with its MIM array of equal units in a ring of dummies, its interdigitated pairs and its followers in deep n-well islands, the bias with its interdigitated core and mirror and its segmented core resistor, and the buffer with its two interdigitated follower groups in their own n-wells. Each block also has its own picture in `doc/` (`bias_layout.png`, `biquad1_layout.png`, `biquad2_layout.png`, `buffer_layout.png`), as do the sixth order's sections (`biquad6a_layout.png` to `biquad6c_layout.png`), and the assembled macro is at the top of this page (`hydrofilter_layout.png`).

## The cells and their views

| cell | schematic | layout | model | bench |
|---|---|---|---|---|
| bias | `design/bias.spice` | `layout/bias.py` | not modelled: nbias and pbias are held at the operating point | `benches/bias_block.sp` (`signoff/bias.toml`) |
| biquad1 | `design/biquad1.spice` | `layout/biquad1.py` | `Biquad` in `hydrofilter/model.py` | `benches/biquad1_block.sp` (`signoff/biquad1.toml`) |
| biquad2 | `design/biquad2.spice` | `layout/biquad2.py` (on the PMOS drawing code, `layout/pmos_biquad.py`) | `Biquad` in `hydrofilter/model.py` | `benches/biquad2_block.sp` (`signoff/biquad2.toml`) |
| buffer | `design/buffer.spice` | `layout/buffer.py` | `Buffer` in `hydrofilter/model.py` | `benches/buffer_block.sp` (`signoff/buffer.toml`) |
| hydrofilter | `design/hydrofilter.spice` | `layout/hydrofilter.py`, the four blocks and the wires between them; LEF `build/layout/hydrofilter.lef`; symbol `xschem/hydrofilter.sym` | `Filter` in `hydrofilter/model.py` | every bench in `benches/` on the four blocks' extractions (`signoff/hydrofilter.toml`), and `benches/macro/ac.sp` on the macro's own extraction (`signoff/hydrofilter_macro.toml`) |
| biquad6a, biquad6b, biquad6c | `design/biquad6a.spice`, `design/biquad6b.spice`, `design/biquad6c.spice` | `layout/biquad6a.py` (on biquad1's drawing code, `layout/nmos_biquad.py`), `layout/biquad6b.py` and `layout/biquad6c.py` (on biquad2's, `layout/pmos_biquad.py`); the whole sixth order still simulates their schematics | `Biquad` in `hydrofilter/model.py` | `benches/biquad6a_block.sp` to `benches/biquad6c_block.sp` (`signoff/biquad6a.toml` to `signoff/biquad6c.toml`), and the whole sixth-order filter |
| hydrofilter6 | `design/hydrofilter6.spice` | not drawn yet | `Filter` in `hydrofilter/model.py`, three sections | the whole-filter benches in `benches/` (`signoff/hydrofilter6.toml`) |

Every drawn cell also gets a LEF abstract from its GDS, written by Magic in `make layout` (`layout/lef.tcl`), the top level's too. Each metal layer is a single obstruction with the pins cut out of it, and the outline is the GDS bounding box with the implants included. Only the ports of the cell's subcircuit become pins. The inner nets that the blocks label for the benches (enx, enb, pcore, rtop, kick and kp in the bias, cm in biquad2) stay under the obstruction. `python3 layout/plot_macro.py build/layout/NAME.lef` draws a macro's outline and pins into `doc/macro_pins.png` (committed for the top level), and `xschem/hydrofilter.sym` is the top level's symbol (see `xschem/README.md`).

## The behavioural model

`hydrofilter/model.py` writes each biquad as the mixed integrator's two node equations in gm1, gm2, gm3, n, gx, go, C1 and C2, the buffer as its gain and pole into the 1 pF load, and the 500 ohm source as part of the input. The cutoff comes from the transfer function with scipy's root finder. The noise is each block's noise current, from `.noise` with every node held, shaped by the model's transfer functions and integrated from 1 kHz to 5 MHz. The HD3 comes from integrating the nonlinear state equations over whole periods of a 1 MHz tone, with each transconductor's curve from a DC sweep of it at its operating point and with the common-mode network, since the pseudo-differential pairs and followers turn the signal's second harmonic into common mode and back. `hydrofilter/characterise.py` is signoff's `model` bench: at each corner it finds the trim code and simulates the whole filter on transistors (`benches/model/filter.sp`), then holds every node of the blocks at that operating point and takes the admittances, curves and noise currents from them (`benches/model/blocks.sp`).

## Running it

The project needs ngspice 45, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make filter` | installs the Python packages and draws the blocks, then simulates the whole filter at tt (ac, hd3, noise, startup, function, overload) and builds the behavioural model beside it, each bench in its own run folder under `build/filter/` and all side by side, and prints one table of their rows (about 2 minutes (1 min 48 s measured) on this 8-core machine once the blocks are drawn) |
| `make test` | installs the Python packages, runs the unit tests, draws the four blocks and the macro with their LEF abstracts, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws the four blocks into `build/layout/NAME.gds` (bias, biquad1, biquad2, buffer) and the sixth order's three sections (biquad6a, biquad6b, biquad6c), then the assembled macro `build/layout/hydrofilter.gds`, then writes a LEF abstract of each, `build/layout/NAME.lef`, with Magic (about a minute in all) |
| `make benches` | writes the whole-filter decks for each top level into `build/benches/TOP/` (every other target that simulates does this first) |
| `make crossings` | runs every row at the crossings in `crossings/crossings.toml` (outside CI, about 50 minutes on 8 cores) and writes `doc/crossings.rst` |
| `make sweeps` | records HD3 against amplitude, the input noise density and the start-up at tt, on transistors and on the model, and the two-tone intermodulation of both versions at tt and slow_cold (outside CI, about 10 minutes), into `doc/records/` and the plots in `doc/` |
| `make crossings6` | runs every row of the sixth order at the same crossings (outside CI, about 15 minutes on 8 cores) and writes `doc/crossings6.rst` |

`signoff sim signoff/hydrofilter.toml BENCH --corner CORNER` runs one bench at one corner while designing. The runs and their logs are left under `build/`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | from the preamplifier, common mode 1.25 V within 50 mV, 200 mVpp differential nominal |
| outp, outn | output | to the ADC's 1 pF per side, common mode about vdd - 0.40 V at tt |
| ien | input | enable, 1 uA sourced into the pin (0.5 to 2 uA works, under 0.05 uA is off) |
| trim0..trim3 | input | static cutoff code, 0 or vdd, trim3 the most significant; a bit at vdd takes its capacitor groups out, so a higher code gives a higher cutoff |

## Layout of the repository

| path | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block, the top level `hydrofilter.spice` and the sixth order's top level `hydrofilter6.spice` with its sections `biquad6a` to `biquad6c` |
| `layout/` | one klayout.db script for each drawn block, the small module of layers, via stacks, device rows and MIM arrays that they share (`sky130.py`), the drawing code of the NMOS and PMOS biquads (`nmos_biquad.py`, `pmos_biquad.py`), the script that renders their pictures, the Magic script that writes the LEF abstracts (`lef.tcl`), and the script that draws a macro's outline and pins from its LEF (`plot_macro.py`) |
| `xschem/` | the symbol of the top level |
| `crossings/` | the crossings configurations of both versions and the corners they share (`corners.toml`), kept out of `signoff/` so that CI does not run them, and the script that writes their records |
| `benches/` | ngspice testbenches, the shared harness (`harness.inc`), the trim search (`trim.inc`) and each top level's own file (`top/`) |
| `hydrofilter/` | the behavioural model, its characterisation bench, the sixth order's budget (`budget.py`), the writer of the decks for each top level (`benches.py`), and the measurement code that the benches call after a run (HD3, tone rejection, noise contributors) |
| `sweeps/` | the records too long for CI, their configurations for both versions, and the script that writes their tables and plots |
| `tests/` | pytest tests of that code, and in `tests/cases/faults/` the patches of the planted faults |
| `signoff/` | the sign-off configurations (the whole filter, and each drawn block alone), the locked limits copy and the pending list |
| `doc/` | datasheet, design review record, design failures, crossings record, plots, the records' tables and their generators |

## How the benches work

Every bench drives the filter through 500 ohm per side from a 1.25 V common mode (the parameter `input_cm`, which the crossings move to 1.20 and 1.30 V), loads each output with 1 pF and starts the bias from the current into `ien`. Before it measures, each bench trims the part the way it would be trimmed at test: it searches the 4-bit code at 1.8 V and 27 C on the corner's own process and passives for the cutoff closest to 5 MHz, then returns to the corner's supply and temperature and keeps that code. So every row at a corner is measured on one part at one code. The ac bench also prints the untrimmed cutoff at code 8. Inner devices of every block are renamed by its extraction, so the benches read only nets: saturation margins come from probe devices biased by voltage copies of those nets and fed from a copy of vdd, the bias core current from a probe device on a copy of nbias (`benches/core_probe.inc`), and the buffer's gm and gds from its port voltages.

The decks in `benches/` and `sweeps/` are the same for the fourth and the sixth order. A deck on the harness does not place the filter itself: `make benches` (`hydrofilter/benches.py`) writes each such deck to `build/benches/TOP/` with the top level's own file from `benches/top/` included after its title line. That file places the filter as `xdut`, with its section probes and the common-mode kick inputs, and sets `filter_sections`, from which the trim search sets the lists of section outputs, section names and PMOS sections that the ac, hd3, cmkick, follower and swing benches loop over. Each configuration picks its top level with `[vars] top`, and the benches and rows that both versions share are in `signoff/filter.part.toml`, which both configurations include. The section outputs are `mid` and `pre` in the fourth order and `mid`, `mid2` and `pre` in the sixth.

Settled values (offset, output common mode, power) come from transients that start with the bias off and enable it at 1 us. The ac and noise benches print the bias core current at their operating point, and a row of the project's own fails them when it is under about half its design value.
