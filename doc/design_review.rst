Design review record
====================

The plan was reviewed before any design work, a second set of cases was raised later from the plan and the specification alone, and a third set came from running the first build's own testbenches at crossings of the specification's ranges (cases C1 to C5). The changed design that answers C1 and C3 went to one fresh reviewer with the specification (cases V). The reviewer was given the change as first built and worked while it was still being tuned, so some cases name figures that later changes moved; each row says what holds now. Each case that held is listed below with its severity, what was done about it and the bench or run that covers it. Figures in rows R1 to S2 are from ``signoff run signoff/hydrofilter.toml`` on the schematic of the first build. Figures in rows C1 to V5 are from single-bench ``signoff sim`` runs and from ``make crossings``, with biquad2 simulated from its extraction where a row says so and from its schematic otherwise. The behavioural model and its bench went to another fresh reviewer once they were built (cases M), and the figures in those rows come from that reviewer's model-bench runs at tt on the model as it then stood. The built specification went to a further review, which ran it at cases outside its own benches (cases W), and the plan for drawing the rest of the signal path was reviewed before it was built (cases N). Figures in rows W1 to N3 and in the rows marked as updated come from ``signoff run signoff/hydrofilter.toml`` with all four blocks drawn and simulated from their capacitance extractions, and from ``make crossings`` on the same netlists, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the follower body on vss, gmb/gm of 0.21 to 0.33 lowers both Qs (Q1 to 0.41 to 0.45, Q2 to 0.98 to 1.09) and leaves the slow corners out of the trim's reach.
     - serious
     - The followers have their body on their source (deep n-well), and C1, C2 are sized from the simulated follower. The follower bench measures n = gs/gm3 at 1.012 to 1.032 over the corners.
     - Stretch rows ``follower_n_first``, ``follower_n_second``, ``q_first``, ``q_second``; rows ``cutoff`` and ``function`` at every corner.
   * - R2
     - A 50 mV supply step with a 10 ns edge overshoots the output common mode by about 74 %, since the second biquad sees the whole step before the first one follows.
     - serious
     - C1 and C2 of both biquads return to vdd and pbias is decoupled to vdd. Measured overshoot is 5.1 to 13.0 % over the corners.
     - Row ``cm_stability`` (bench ``cmstep``) at every corner.
   * - R3
     - The second biquad's input pair leaves saturation at the HD3 signal's peak at fast_hot, since its margin is abs(Vtp) - VGS(M3).
     - serious
     - Deep n-well followers (R1). The hd3 bench prints the smallest VSD - VDSAT of that pair over the cycle, 0.20 V worst (slow_hot). Updated: with the four blocks extracted it reads 0.19 to 0.28 V over the four corners and 0.117 V at worst over the crossings (fs, 70 C, 1.62 V, passives low), after biquad2's followers were widened to w=10 for a first crossings run that read 0.096 V (design failures).
     - Row ``second_input_margin`` (at least 0.1 V, project's own) and row ``hd3`` at every corner.
   * - R4
     - The noise budget recomputes to 143 to 153 uV with the kit's thermal factors and flicker at small device areas.
     - serious
     - The first biquad's input pair runs at twice its needed gm with source degeneration (220 um2 each), x sinks and sources are degenerated with res_high_po, and the noise bench lists its five largest contributors. 118.2 uV at slow_hot.
     - Row ``noise`` at slow_hot; contributor list in the noise bench's post log.
   * - R5
     - The offset budget left out res_high_po mismatch and each pair's gain to the output.
     - minor
     - Degeneration resistors in the signal path are 1.41 um wide or more, pairs are sized for matching. 3 sigma of 30 samples is -7.0 to +7.3 mV.
     - Row ``offset``, 30 fixed seeds at tt.
   * - R6
     - Headroom at the slow corners was optimistic: the tail, the output sinks and the bias core at 1.62 V.
     - minor
     - Input common mode stated as 1.25 V within 50 mV, references inside the biquads resized for 1.62 V with the top trim code (see the design failures). The crossings at 1.20 and 1.30 V of input common mode are not run yet.
     - Rows ``hd3`` and ``function`` at both slow corners; the crossings stand in ``signoff/pending``.
   * - R7
     - The bias core's ratio-4 device has body effect, so gm is about 0.8/R and the untrimmed cutoff falls far below 5 MHz if R is sized from 1/R.
     - minor
     - R is sized from the bias block's own operating point and tt lands on code 8. Untrimmed cutoff at code 8 is 3.96 to 5.99 MHz over the corners.
     - Stretch rows ``trim_code`` and ``cutoff_untrimmed`` (bench ``ac``).
   * - R8
     - The beta multiplier's zero-current state is a DC solution, so .op can converge there and .noise divides near-zero noise by near-zero gain.
     - minor
     - The bias has its own start-up, and the ac and noise benches report the core current at their operating point. A broken start-up can still reach the running state in .op, so start-up itself is judged on the transient of the startup bench.
     - Rows ``bias_core_ac`` and ``bias_core_noise`` (at least 8.75 uA, half the 17.5 uA design value, project's own); row ``startup``.
   * - S1
     - Only the ac bench was trimmed, so HD3, noise, offset and start-up could pass at the middle code while the part must run at another (code 14 at the slow corners raises every current by about 30 %).
     - serious
     - Every bench includes the same trim search and measures at the code it finds.
     - Every row at every corner; ``trim_code`` shows the code.
   * - S2
     - The supply step moves every node with vdd, so ``cmstep`` barely excites the common-mode loops and would pass at any damping.
     - serious
     - The cmkick bench steps 1 uA into both x nodes of each biquad in turn and measures that biquad's output common mode. The first biquad shows no overshoot and the second 22 to 27 %, as its Q of about 1.3 predicts.
     - Rows ``cm_loop_first`` and ``cm_loop_second`` (at most 40 %, project's own), with ``cm_stability`` kept.
   * - C1
     - The DC gain left its window where passives cross the transistors (+0.59 dB at ss, 1.62 V, 0 C with res and cap low, -3.09 dB at ff, 1.98 V, 0 C with them high). The first biquad's degeneration was not trimmed with the bias resistor, and the second biquad's feedback current was a difference of unlike mirror currents.
     - serious
     - The trim moved to the capacitors (binary MIM groups switched to vdd by PMOS switches), and the bias resistor is fixed, so gm times every degeneration resistor no longer moves with the code. The second biquad's input pair, feedback pair and sink replica are whole PMOS units at one density, and its sinks are mirrored 7:1 from the replica, so its gain is the unit ratio 6/8. Over the 38 corners of ``make crossings`` the DC gain read -2.01 dB (fs, 1.98 V, 0 C, passives high) to -0.64 dB (sf, 1.98 V, 0 C, passives low), a spread of 1.37 dB, with biquad2 extracted. Updated: with the four blocks extracted it reads -1.66 dB to -0.79 dB at the same two crossings, a spread of 0.87 dB.
     - Row ``dc_gain`` at every corner; every crossing in the crossings record.
   * - C2
     - HD3 read -39.9 dBc at 1.30 V of input common mode at ss, 1.62 V, 0 C with res and cap low.
     - serious
     - The new second biquad first made it worse (-42 dBc at tt) because its sink replica saw the signal and modulated the sinks at 2 MHz. The replica now sits on the input common mode, averaged by two 250 kohm resistors and filtered by a 10 pF MOS capacitor to vdd. With biquad2 extracted HD3 read -49.5 dBc at that crossing and -48.7 to -54.9 dBc over the 38 corners of ``make crossings``. Updated: with the four blocks extracted it reads -52.5 dBc at that crossing and -55.0 to -47.3 dBc over the 38 (worst at ff, 0 C, 1.98 V, passives high). Updated again: the replica is now a DC copy of biquad1's feedback-branch current, which carries no signal either (case O1 below); HD3 reads -56.7 to -48.4 dBc (worst at sf, 0 C, 1.98 V, passives high) over the crossings.
     - Row ``hd3`` at every corner; crossings at 1.20 and 1.30 V in the crossings record.
   * - C3
     - The trim search ended at code 0 or 15 at several crossings.
     - minor
     - The capacitor trim switches binary groups of 1, 2, 4 and 8 units against fixed parts cut to leave room for the wiring, and the bias resistor was set so that tt lands on code 8. With biquad2 extracted the search landed on codes 2 to 12 over the 38 corners of ``make crossings``, and with the four blocks extracted it lands on codes 4 to 12.
     - Stretch row ``trim_code``; the crossings record.
   * - C4
     - The start-up node kick swung to -0.4 V at slow_cold as enx fell.
     - minor
     - The long pull-up stays on and a short switch on enx connects it to kick, and enx is decoupled to vdd (see the design failures). Every inner bias node stays within 0.048 V of the rails through start-up at the four corners and at the crossings run by the block's designer.
     - Figure ``bias_excursion_v`` printed by the startup bench, row ``bias_excursion``.
   * - C5
     - The buffer's block bench stood in for the second biquad's output with a diode of the first-cut size.
     - minor
     - The stand-in is now the second biquad's feedback pair (eight PMOS units) at its 48 uA, which sets 0.453 V at tt against 0.463 V in the whole filter.
     - Bench ``buffer_block`` (a design bench, no row).
   * - V1
     - With biquad2 simulated from its extraction, the hd3 and follower benches read transistors by their schematic names, which the extraction renames, so ngspice stopped and the hd3 row could not be measured.
     - serious
     - The whole-filter benches read only nets of biquad2. Saturation margins come from probe devices biased by voltage copies of the nets (now in each top level's own file in ``benches/top/``), and the follower's n from its gain at 1 kHz.
     - Rows ``hd3``, ``second_input_margin``, ``follower_n_first``, ``follower_n_second``, measured with biquad2 extracted.
   * - V2
     - The DC gain spread over the crossings was 1.44 dB (1.37 dB after the changes for V3), close to the 1.5 dB aim, nearly all from the first biquad. Its input pair is not at the bias core's current density, so gm times its degeneration follows R only in part, and its feedback current is still the tail less the x sources.
     - minor
     - Not changed. The window of -3 to 0 dB holds at every crossing with margin, and a degeneration of gm R of 3 or more would need about twice the tail current and break the power limit. The crossings now include sf and fs with the passives at both ends. Updated: with the four blocks extracted the spread reads 0.87 dB (-1.66 to -0.79 dB). Updated again: with biquad2's replica a DC current copy (case O1 of the drawn-path review) the spread reads 1.18 dB (-1.90 to -0.72 dB), because the copy's systematic error moves biquad2's gain with process and input common mode (case D1 below).
     - Row ``dc_gain`` at every corner; the crossings record.
   * - V3
     - The first biquad carried 20 fF of estimated wiring per node and nothing under its switched plates, while the drawn biquad2 extracts 0.86 to 0.95 pF on x and out and 0.23 fF/um2 under each switched plate. With such wiring the trim search would run to code 15 at four crossings.
     - minor
     - The first biquad's wire loads now follow biquad2's extraction, both biquads' fixed capacitors were cut to leave room for the wiring, and the bias resistor was set so that tt trims to code 8. The search lands on codes 4 to 12 over the crossings with the four blocks extracted.
     - Stretch row ``trim_code``; the crossings record.
   * - V4
     - At ss, 1.62 V, 0 C with passives low the first biquad's output common mode is 0.19 V, and its follower sinks kept 31 mV of VDS - VDSAT at the HD3 signal's low peak with 1.30 V of input common mode (38 mV after the changes for V3).
     - minor
     - Updated by case W3: the sinks now run at a quarter of the unit density and the feedback pair has six units, and the row ``first_output_margin`` holds 0.1 V.
     - Rows ``first_output_margin`` and ``second_output_margin``; the crossings record.
   * - V5
     - The first biquad's tail keeps only 32 to 49 mV of VDS - VDSAT at 1.20 V of input common mode at the fast and slow corners with passives low.
     - minor
     - Not changed. The pair current falls 2.2 % per 50 mV of input common mode and the gain moves 0.13 dB, which the gain window absorbs.
     - Crossings at 1.20 V in the crossings record.
   * - P1
     - Found while fixing C4: with the enable current held on while vdd ramps up in 10 us, the start-up nodes sup, feed and enp of the bias block go 0.3 to 3.9 V below vss in simulation. The first build showed the same (sup at -2.4 V). It may be an artifact of the long devices' charge model, which was not shown.
     - minor
     - Closed by case W1, which the later review raised as serious: the cause was shown and the circuit changed.
     - Rows ``ramp_excursion``, ``ramp_common_mode`` and ``ramp_core`` (bench ``ramp``).
   * - M1
     - The behavioural model and its bench went to one fresh reviewer after they were built. No test reached the common-mode path or the order of the noise tables: halving or flipping the common-mode current moved the model's HD3 at tt from -52.4 to -46.0 or -59.8 dBc, and swapping two noise nodes moved its noise from 107.3 to 168.2 uV, with every test passing.
     - serious
     - Tests now check the square-law terms in both the difference and the common mode against their closed form, read a common-mode network back from block tables, and check that each noise table keeps its node.
     - ``tests/test_model.py``: common-mode terms, network read-back, noise tables.
   * - M2
     - The capacitors' series resistance, worth 0.8 % of the model's cutoff at tt, could change sign or double with every test passing.
     - minor
     - A read-back test recovers r1 and r2 from the 5 MHz tables and checks the loaded admittance.
     - ``tests/test_model.py``: series resistance.
   * - M3
     - The dynamic range was read off a straight line between the sweep's 300 and 500 mVpp points, where HD3 bends, which put it 0.3 dB low at tt.
     - minor
     - The sweep now only brackets the swing and the model is solved for it (362 mVpp at tt, 61.5 dB).
     - ``tests/test_model.py``: swing solved between the sweep points; the model bench at every corner.
   * - M4
     - A sweep table with a header and no rows stopped the bench with a Python traceback that named no block.
     - minor
     - Every sweep table must hold rows, or the bench fails naming the file.
     - ``tests/test_model.py``: empty sweep table.
   * - W1
     - vdd ramped from 0 to the corner's supply in 10 us with the enable current present from time zero drove the bias block's inner nodes 3.7 to 4.0 V below vss at every corner, although the core and the output common mode ended as after a normal start-up (the open case P1).
     - serious
     - A DC operating point at every supply from 0.3 to 1.2 V put the three nodes within 0.14 V of vdd, so no DC path pulls them down. Each was held only by l=20 and l=12 PMOS devices in weak inversion and a few fF of junction, and left the range of every terminal that it touches, which no passive path can do: the cause is the channel charge that the kit's models give those long devices as the n-well rises with vdd. Every node that only long devices held was taken out. The enable pull-up is one l=20 device against a 1:3 mirror, and the start-up pull-up is a copy of an eighth of the enable current, so it exists only while ien does (see the design failures). The ramp bench reads every inner bias node within 0.006 V of the rails for 10 us and 1 us ramps over the four corners, and the output common mode and the core current end within 0.12 mV and 0.0003 % of a normal start-up. At the crossings the excursion is 0.011 V at most (fs, 0 C, 1.98 V, passives low).
     - Rows ``ramp_excursion`` (at most 0.1 V), ``ramp_common_mode`` (at most 2 mV) and ``ramp_core`` (at most 1 %), project's own, bench ``ramp``, every corner; the crossings record.
   * - W2
     - Wake-up after the enable had slowed from about 1.5 us on the first build to 7.4 to 8.4 us, because biquad2's replica filter (two 250 kohm resistors and 10 pF, 1.25 us) settles from its off state.
     - serious
     - While a timer in biquad2 runs (about 1 us after nbias is up), two switches hold the replica node on the first biquad's outputs, so it follows their common mode as that settles; in operation the switches are off and the replica sees no signal. The switches are small (w=0.6, l=0.5), since the charge of larger ones landed on the replica node as they opened and set the settling time (see the design failures). The first crossings run on the four extractions then read 3.04 us at ss, 70 C, 1.62 V, passives high and 0.5 uA of enable current: there the start-up pull-up, a sixteenth of the enable current, raised kick so slowly that the core started 1.8 us after the enable. The pull-up is now an eighth (design failures). Wake-up reads 1.60 to 1.86 us over the four corners and 1.34 to 2.32 us over the crossings. Updated: the replica is now a DC current copy with no filter (case O1 of the drawn-path review below), so the timer and the switches are gone, and wake-up reads 1.34 to 1.62 us over the four corners, after short disables too.
     - Row ``wakeup`` (at most 3 us, project's own), now the worst of the first start and of four short disables, beside the locked row ``startup``; the crossings record.
   * - W3
     - At ss, 1.62 V, 0 C with passives low and 1.30 V of input common mode, biquad1's follower sinks kept 38 mV of VDS minus VDSAT at the HD3 signal's low peak (case V4).
     - minor
     - The sinks run at a quarter of the unit density, fed from a diode of four units, and the feedback pair has six units instead of five, which lowers its VSG and lifts the output common mode; the degeneration and the C1 to C2 ratio were set again to hold the gain and Q. The margin reads 0.20 to 0.60 V over the four corners and 0.142 V at worst over the crossings (ss, 0 C, 1.62 V, passives low, 1.30 V of input common mode). The six-unit pair lowered the density that biquad2 copies, and with it biquad2's currents; with all four blocks extracted HD3 fell to -46.9 dBc at tt and -45.1 dBc at slow_cold, and the model's dynamic range missed its 60 dB stretch goal at three corners. biquad2's PMOS unit is now w=6, which gives it its former currents, and its follower sinks six bias units, with C2 resized to hold its Q (five tries in the design failures). The crossings then found biquad2's input pair 4 mV short of its 0.1 V row at fs, 70 C, 1.62 V, passives low, since the six sinks raise the followers' VGS; the followers are now w=10 with two more C2 units a side (design failures). HD3 now reads -54.5 to -49.4 dBc and the dynamic range 60.1 to 62.9 dB over the four corners.
     - Row ``first_output_margin`` raised to at least 0.1 V; row ``hd3`` and the stretch row ``dynamic_range``; the crossings record.
   * - N2
     - The planted faults startup_gate and biquad1_c1_pasted_c2 patched only design/bias.spice and design/biquad1.spice, which are no longer simulated once their blocks are drawn.
     - serious
     - Each patch now changes the block's layout script as well, and its fault entry rebuilds the layouts with ``make layout``, so LVS still matches and the extraction carries the slip. With the four blocks extracted (``signoff sim`` on patched copies), startup_gate leaves the core at zero current after the enable, so the rows ``startup`` and ``wakeup`` miss at tt, and so do ``ramp_common_mode`` and ``ramp_core``; the ac bench's operating point still finds the running state (case R8). biquad1_c1_pasted_c2 makes the peaking row miss at slow_cold (1.20 dB) and slow_hot (1.004 dB) and moves the model's cutoff at tt from 4.970 to 5.100 MHz (+2.6 %, code 8 to 4), with the model still within 0.14 % of the transistors. Each patch's first lines give these figures.
     - The faults check of ``signoff/hydrofilter.toml``; the patches' first lines.
   * - N3
     - The ac, noise and startup benches, both model decks and the start-up sweep read the bias core current from a device by its schematic name, and buffer_block read the buffer's devices by name, so each would stop once those blocks were simulated from their extractions.
     - serious
     - Every bench reads only nets. The core current comes from a probe device biased by a voltage copy of nbias (``benches/core_probe.inc``), and buffer_block takes the buffer's gm and gds from its port voltages.
     - Every row with the four blocks extracted: ``signoff run signoff/hydrofilter.toml`` and ``signoff run signoff/buffer.toml``.

Review of the drawn signal path
-------------------------------

The filter with all four blocks drawn went to a further review, which ran it at cases outside its own benches: an overload burst, a short disable, the power-down current, the buffer into a switched ADC capacitor and the time that the newcomer's main job takes. Its cases are below, in a table of their own because two of its ids repeat ids above. Figures are from ``signoff run signoff/hydrofilter.toml`` on the four extractions and from ``make crossings`` on the same netlists, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - After a burst of 1.6 Vpp differential in the transition band the output common mode decayed with one time constant of about 1.1 us, and the differential output with it: back within 2 mV and 10 mV after 1.4 to 1.6 us. The new overload bench read 2.35 to 2.44 us after a 1 us burst at 3 MHz on the build before the change.
     - serious
     - The mechanism was shown with a copy of the overload deck that saved the replica node: 38.8 mV high at the burst's end at tt, the output common mode 97 mV off, both decaying together (design failures). biquad2's replica now runs on a DC copy of biquad1's feedback-branch current, with no filter and no memory, so it carries no signal either. Recovery reads 0.45 to 0.69 us after the 3 MHz burst and 0.32 to 0.38 us after the 12 MHz burst over the four corners, and 0.42 to 0.69 us and 0.29 to 0.38 us over the crossings. HD3 reads -56.7 to -50.6 dBc over the four corners and the model's dynamic range 61.4 to 67.5 dB. The copy costs channel gain match (case O2) and supply current: 0.897 mW at tt against 0.818 mW with the first, one-fifth copy and 0.781 mW before the change.
     - Rows ``overload_3mhz`` and ``overload_12mhz`` (at most 1.0 us, project's own, bench ``overload``) at every corner; the crossings record.
   * - R1
     - With the enable current removed for 0.3 to 1.3 us and restored, the replica's pre-charge timer was not re-armed in time and wake-up took 5.7 to 5.8 us against the 3 us row.
     - serious
     - The startup bench's second run takes the enable current away for 0.2, 0.5, 1 and 2 us. On the build before the change (schematics, tt) the output had not settled 5.5 and 6 us after the 0.5 and 1 us disables. The replica of O1 needs no pre-charge, so the timer, its inverters and the switches are gone. Wake-up, the worst of the first start and the four disables, reads 1.34 to 1.62 us over the four corners and 1.08 to 2.03 us (slowest at ss, 70 C, 1.62 V, passives high, 0.5 uA of enable current) over the crossings.
     - Row ``wakeup`` (at most 3 us, project's own) on ``startup.wakeup_us`` at every corner; the crossings record.
   * - O2
     - The datasheet gave no overload recovery, group delay, channel match or power-down figure.
     - minor
     - A section "Receive-chain figures" in the datasheet, with minimum, typical and maximum over the corners and the bench for each. The ac bench prints the group delay at 100 kHz and its largest deviation over 0.1 to 4 MHz; the match bench prints gain and phase at 1, 2 and 3 MHz after the trim over 30 mismatch samples, and the phase that one trim code moves. The match bench also showed what the replica's copy costs: a gain sigma of 0.49 dB at 1 MHz with a one-fifth copy against 0.18 dB on the build before it, and 0.25 dB with the copy at four fifths (design failures).
     - Stretch rows ``group_delay``, ``group_delay_deviation``, ``match_gain_*``, ``match_phase_*`` and ``match_code_step``.
   * - B1
     - The buffer was judged only into a fixed 1 pF. Sampled at 40 MS/s with a 12.5 ns track onto 1 pF reset to 0.9 V, the held amplitude was 35.7 mV against 87 mV.
     - minor
     - The sampling bench samples through a transmission gate onto 1 pF that is reset between samples, at 10, 20 and 40 MS/s with reset to 0.9 V and at 40 MS/s with reset to 0.4 V under vdd. At tt it reads 86.2, 79.1 and 35.8 mV against 86.0 mV into the fixed 1 pF with reset to 0.9 V, and 86.0 mV at 40 MS/s with reset to 0.4 V under vdd, which holds at every corner. The datasheet states that an ADC must reset near the output common mode or track long enough, and the fixed 1 pF stays the load of every locked row.
     - Stretch rows ``sampling_*`` at the four locked corners.
   * - P2
     - In power-down the outputs float, at about 1.07 V at tt and 0.52 V at ff, 70 C.
     - minor
     - Stated in the datasheet, with no circuit change: the buffer has no control line of its own, and a pull-down driven from pbias would conduct in operation. The powerdown bench reads the floating level with no enable current from power-up, 0.31 to 1.07 V, and the supply current, 0.24 to 1.07 nA.
     - Row ``powerdown`` (at most 10 nA, project's own) and stretch row ``powerdown_cm``, bench ``powerdown``, every corner.
   * - O3
     - ``make filter`` took 5 min 9 s with one core busy, because its benches ran one after another.
     - minor
     - The benches run side by side, one run folder each under ``build/filter/``, and one table of their rows is printed at the end. With the overload bench added it takes about 2 minutes (1 min 48 s measured) on this 8-core machine once the blocks are drawn (README).
     - The README's timing.

The same review found the 20 MHz rejection 0.4 dB from its 40 dB row at one crossing (fs, 0 C, 1.98 V, passives low). What sets it is the trim: the code is found at 1.8 V and 27 C, and at 0 C and 1.98 V that part's cutoff has risen to 5.22 MHz, the highest of the fs crossings. An ideal fourth-order response at that cutoff keeps about 47 dB at 20 MHz, and the filter reads about 5 dB less; that difference was not broken down. The mended design reads 41.4 dB there (code 3), 1.0 dB better than before, and 41.4 to 51.6 dB over the 38 corners of ``make crossings``. It is still the row with the least margin. The row ``function`` holds it at every corner and the crossings record at every crossing.

Review of the changed replica
-----------------------------

The current-copy replica of case O1 changes biquad2's architecture, so it went to one fresh reviewer with the specification, the datasheet and the change. The reviewer was given it once it was built and sized, while biquad2 was being redrawn, and ran the benches on the schematics at the four corners and at crossings, comparing with the build before the change on the same decks. No mismatch samples, extracted view, function, sampling or model bench were run in that review. The two cases below are minor, and neither makes a row fail. The reviewer also found the supply ramp, wake-up after every disable, overload, HD3, supply step, power-down and noise sound at the cases it ran (figures in the rows above and in the crossings record), every device of the copy but one saturated, and no zero-current state, since every node of the copy is driven from nbias with no loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - biquad2's gain now follows the input common mode. biquad1's tail VDS moves by about 80 mV for 100 mV of input common mode, and the copy's tail does not. Between 1.20 and 1.30 V, biquad2's gain at 1 kHz moved by 0.24 to 0.34 dB over the corners and crossings run (0.004 to 0.010 dB on the build before the change), and its output common mode by up to 18 mV (fast_hot at 1.20 V). Two channels whose preamplifiers differ by 50 mV of common mode would differ by about 0.17 dB of gain. The whole filter's DC gain stayed within -0.65 to -1.66 dB and HD3 within its row.
     - minor
     - Left open. A fix needs biquad1's tail voltage in biquad2, to hold the copy's tail at it, which is a new port between the two blocks and a wire that the top level will carry once it is drawn. Lengthening both tails would lower the slope but change biquad1, which is not part of this change.
     - The crossings at 1.20 and 1.30 V of input common mode (``tt_cm120``, ``tt_cm130`` and the others in ``crossings/crossings.toml``); the datasheet's channel-match section.
   * - D2
     - The cascode of the tail copy runs in triode at every 1.62 V corner run (VDS 35 to 76 mV against a VDSAT of 109 to 172 mV), because the replica diode sits only one PMOS VSG under vdd. At ss, 0 C, 1.62 V with passives low the diode (0.263 V) is already under biquad1's tail (0.272 V).
     - minor
     - No change. Where the cascode runs in triode the diode itself is near the tail's VDS, so the copy tracks there anyway (biquad2's output common mode within 12 mV of its input common mode at every 1.62 V case run). The comment in the netlist said the cascode holds the copy at 0.31 V at every corner and now says where it does.
     - Row ``second_output_margin`` and ``second_input_margin``; the crossings record.

Review of the plan for the sixth order
--------------------------------------

The plan for the sixth-order version was reviewed before it was built. Cases N2 and N3 of that review are in the first table. The three below are answered by ``signoff run signoff/hydrofilter6.toml`` on the current sections (on their schematics, bias and buffer extracted) and by the model's budget, both in the datasheet's section on the sixth order.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - With the high-Q section last, at the fourth order's currents, noise and power cannot both hold. The section is referred through the others' loss near the band edge.
     - serious
     - The high-Q section is second. The model's budget (``hydrofilter/budget.py`` on the fourth order's model bench at slow_hot) reads 157.2 uV with it second and 184.7 uV with it last at the fourth order's currents, and finds no split of 1.0 mW under 150 uV (171.4 uV at best). The sections read 143.2 uV at slow_hot and 1.31 mW at tt, so the power row is unmet and in ``signoff/pending``.
     - Rows ``noise`` and ``power`` of ``signoff/hydrofilter6.toml``; the budget table in the datasheet.
   * - N4
     - The high-Q section's f0 was not budgeted. With its f0 8 % below the other two and its Q 10 % high, the passband peaks by 1.06 dB.
     - serious
     - All three sections use one capacitor law, and biquad6a's fixed C2 allows for the next section's input gate capacitance. The ac bench prints each section's f0 and Q and the high-Q section's largest distance from the other two over the 16 codes: 0.98 to 2.59 % over the corners, but up to 3.39 % at 4 of the 38 corners of ``make crossings6``, which stands in ``signoff/pending``. The third section's and the high-Q section's fixed C2 allow for their feedback units' gate capacitance too. Peaking reads 0 to 0.24 dB.
     - Row ``section_f0`` (at most 3 %, project's own) and row ``peaking`` at every corner; ``doc/crossings6.rst``.
   * - N5
     - The high-Q follower nearly cuts off at the band edge: at full scale and 5 MHz its C2 current is about 88 % of its bias.
     - minor
     - The high-Q section's followers run on ten sink units with w=6 (42 uA against 25 uA). The swing bench reads each follower's signal current over its bias at 200 mVpp differential and 5 MHz: 78 to 105 % for the high-Q section over the corners (20 to 30 % for the other two, and 39 to 60 % for the fourth order's second biquad), so the case is not answered. At f0 that ratio is about 2 Q v over the follower's overdrive, and the overdrive that 60 % needs would take the input pair out of saturation, so the row is unmet and in ``signoff/pending`` (design failures). HD3 at 1 MHz is met by other means (design failures), and the two-tone record of ``make sweeps`` shows how the sixth order's IM3 falls towards the band edge.
     - Row ``follower_swing`` (at most 60 %, project's own) of ``signoff/hydrofilter6.toml``; the two-tone record (``doc/records/imd_sixth.csv``).
