hydrofilter datasheet
=====================

hydrofilter is a fourth-order Butterworth anti-alias lowpass with a 5 MHz cutoff for the receive channel of a wearable ultrasound patch. It sits between the transducer preamplifier (500 ohm per side) and the sampling capacitors of the ADC (1 pF per side), and it is built on SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. Two mixed-integrator biquads hold their output common mode without a CMFB loop. A constant-gm bias on one res_high_po resistor sets every transconductance, a 4-bit trim of the integrating capacitors sets the cutoff, and a PMOS source follower drives the ADC. Each biquad inverts and the buffer follows, so the filter as a whole does not invert. It draws 0.90 mW from 1.8 V. All four blocks and the top level are drawn, each by its own script. The assembled macro measures 729 by 367 um (0.268 mm2) and is signed off as one extraction, and each block is also signed off alone from its own.

Every figure in this datasheet names the run that made it and what was simulated. "Transistors" means the whole filter with all four blocks simulated from their capacitance extractions (Magic), as ``signoff/hydrofilter.toml`` gives them, with the wires between the blocks as lumped capacitors. signoff's own tables label these netlists "configured". The figures of the fourth order were taken while those wires were estimated (30 fF on each signal net between blocks, 60 fF on nbias and pbias). The drawn macro (Macro) now gives them, and the benches add 38 fF on each mid wire, 20 fF on each pre wire, 40 fF on nbias and 19 fF on pbias. ``signoff run signoff/hydrofilter.toml`` with those values moves HD3 at slow_cold from -50.6 to -50.2 dBc, the largest supply-step overshoot from 2.0 to 1.9 %, biquad2's follower swing at 5 MHz from 59.6 to 63.3 % (slow_cold), the held amplitudes into the sampling capacitor by up to 0.23 mV, the inner bias nodes' excursion past the rails by under 1 mV, and no other figure by more than 0.3 %, apart from the first biquad's common-mode kick, a few thousandths of a percent that moves by 0.0001 points. "Schematic" means the blocks' hand-written netlists, and a figure from them says so. "Model" means the behavioural model of ``hydrofilter/model.py``, built at each corner from block simulations on the same netlists. The corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss, 1.62 V, 0 and 70 C, resistors and capacitors at the kit's high corner) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The limits are the specification's.


Block diagram
-------------

::

              +-----------+        +-----------+        +---------+
  inp, inn -->|  biquad1  |------->|  biquad2  |------->| buffer  |--> outp, outn
              |  Q 0.541  | mid_p  |  Q 1.307  | pre_p  | PMOS SF |
              |  NMOS in  | mid_n  |  PMOS in  | pre_n  |         |
              +-----------+        +-----------+        +---------+
                 ^     ^              ^     ^                ^
                 |     | nbias        |     | nbias          | pbias
  trim0..3 ------+-----|--------------+     |                |
                       |                    |                |
              +--------+--------------------+----------------+---+
  ien ------->|  bias: constant-gm beta multiplier on one R,      |
              |  start-up, enable                                 |
              +---------------------------------------------------+

bias
    A beta multiplier whose only resistor is one res_high_po, drawn as four equal segments (``xrfa`` to ``xrfd``), with its own start-up and an enable driven by the current into ien. It delivers nbias to both biquads and pbias to the buffer. Both lines are decoupled by a MIM capacitor of about 1.3 pF, and pbias returns to vdd. Drawn: 10 705 um2.

biquad1
    The low-Q section. Its input is an NMOS differential pair (44/5 a side) on one 100 uA tail, with a res_high_po resistor from each source to the tail. The pair runs at twice the gm it needs and the resistors take it back to half, which buys HD3 at the same current. Because the pair has a tail, the preamplifier's common mode sets no current. Its feedback pair is six PMOS units (25 uA a side), its x nodes are fed by degenerated PMOS sources, and its follower sinks run at a quarter of the unit density for headroom at the signal's low peak. Drawn: 99 902 um2.

biquad2
    The high-Q section. Its input pair (six units), feedback pair (eight units) and sink replica (two units) are one PMOS unit (6/3) at one density, so its DC gain is the unit ratio 6/8 at every corner. The x sinks are mirrored 7:1 from the replica. The replica's gate is a diode of four units fed with a DC copy of four fifths of biquad1's feedback-branch current (eight tail units less four x-source units, built from nbias), so the sinks carry no signal, forget an overload at once and need no start-up help. Its followers are w=10 and their sinks six bias units. Drawn: 93 293 um2.

buffer
    One PMOS source follower per side (four 50/0.35 fingers, body on its source in its own n-well), fed by six 5 uA PMOS units from pbias. It runs in weak inversion, and its output sits about 0.40 V below vdd at tt. Drawn: 2 409 um2.


The mixed-integrator biquad
---------------------------

Each biquad joins two first-order integrators through a negative-feedback pair, as in section 3.1 (Proposed bi-quad cell) of "Mixed-integrator-based bi-quad cell for designing a continuous time filter" (Chen Yong and Zhou Yumei, Journal of Semiconductors 31(4), 2010). The Gm-C integrator is the input pair M1 driving node x, with C1 on x. The source-follower integrator is M3, an NMOS follower from x to out with its sink, with C2 on out. The feedback pair M2 has its gates on out and its drains on x. Per half circuit, with gx the conductance left at x, n the follower's body factor and go the conductance left at out, the follower's own output conductance included:

::

  (gx + s C1) vx             = -gm1 vin - gm2 vout
  (n gm3 + go + s C2) vout   =  gm3 vx

  H(s) = -gm1 gm3 / [ (gx + s C1)(n gm3 + go + s C2) + gm2 gm3 ]

With gx and go taken as zero this gives

::

  H(0)  = -gm1 / gm2
  w0^2  =  gm2 gm3 / (C1 C2)
  Q     =  sqrt( gm2 C2 / (gm3 C1) ) / n

The paper's cell has n equal to 1 (its equation (5)). Our followers are NMOS in deep n-well with the body on the source, so n is 1 here too, and the model takes it so. The follower bench measures gs/gm3, the follower's gain from x to out at 1 kHz inverted, which lumps n and go/gm3 together. With n near 1 the Q is set by C2/C1 and gm2/gm3, which is why biquad1 has C1 larger than C2 and biquad2 the other way round. The table gives each biquad's Q and f0 from the tt ac run, and Q and gs/gm3 over the four corners, all on transistors. biquad2's Q in the filter sits 3.1 % under its Butterworth value at tt; alone from its extraction, driven through biquad1's output resistance into the buffer, it reads 1.223 to 1.282 at code 8 (``signoff run signoff/biquad2.toml``). The trim holds the cutoff, and the passband does not peak at any corner.

.. list-table::
   :header-rows: 1

   * - section
     - Butterworth Q
     - Q at tt
     - Q, four corners
     - f0 at tt
     - gs/gm3, four corners
   * - biquad1
     - 0.541
     - 0.550
     - 0.525 to 0.570
     - 4.85 MHz
     - 1.015 to 1.016
   * - biquad2
     - 1.307
     - 1.267
     - 1.215 to 1.306
     - 5.67 MHz
     - 1.015 to 1.017

The DC gains of the two sections in the same run are 1.20 for biquad1 (its gain at f0, 0.660, over its Q) and 0.73 for biquad2 (0.926 over 1.267), close to its unit ratio of 6/8.

Common mode without CMFB
~~~~~~~~~~~~~~~~~~~~~~~~

M2 is pseudo-differential, two separate PMOS devices with their sources on vdd, so it has the same gm for a common-mode move of out as for a differential one. The loop from x through the follower to out and back through M2 to x therefore acts on the output common mode just as it acts on the signal, and no separate CMFB loop is needed. At DC, x is a high-impedance node, and the loop settles where M2 carries the current that the other devices on x leave for it. That current and the size of M2 fix its VSG, and the output common mode is vdd minus that VSG.

In biquad1, each M1 drain takes half the tail, the x sources supply part of it and M2 supplies the remaining 25 uA a side. In biquad2, each x sink takes 14 unit currents, M1 supplies six at its input common mode and M2 supplies the other eight. Because M2 has eight units, it runs at the density of M1, and the output common mode of biquad2 follows its input common mode. biquad2's units sit at the density of biquad1's M2, since M1's gates are biquad1's outputs, so six units in biquad1's M2 instead of five (case W3 of the design review record) lowered that density by 5/6. biquad2's unit is therefore w=6, where it was w=5, which gives each unit its 5 uA again.

The 14 unit currents of each x sink come from the replica. Each side of biquad1's feedback pair carries half of biquad1's tail less its five x sources, a DC current that nbias alone sets. biquad2 builds four fifths of it from its own copies of those devices: eight NMOS tail units, held by a cascode at the 0.31 V of VDS that biquad1's tail sits at, less four degenerated PMOS x-source units from a local reference. That current runs a diode of four biquad2 units, so the diode sits at biquad1's output density, and two more units on the diode's gate feed the sinks' mirror. The copy has no filter and so no memory, which is what an overload burst and a short disable need (design failures). It is not a copy of biquad1's actual output common mode, though. Its systematic error leaves biquad2's output common mode a few mV (13 mV at fast_hot, schematic operating point) off its input common mode, and its mismatch moves biquad2's gain from part to part (see Channel match below).

The common-mode loop has the same gm2, gm3, C1 and C2 as the differential path, so it settles like that biquad's differential response. The cmkick bench steps 1 uA into both x nodes of one biquad and measures the overshoot of its output common mode. It reads 0.004 % at most for biquad1 and 21.2 to 24.3 % for biquad2 over the four corners, as expected for Qs of 0.55 and 1.27, against 40 % that we hold as the project's own limit. The build before the current-copy replica read 10.4 to 13.4 % for biquad2. That reading was low: its replica filter was still creeping after the first kick when the second came, which moved the settled value that the overshoot is taken against (schematic waveforms, review of the changed replica in the design review record).

The same pseudo-differential devices set the filter's distortion. A square term in one side of M2 or of a follower turns the differential signal into a common-mode second harmonic, and the loop carries it to the output common mode (17 mV at 2 MHz on biquad1's outputs for 500 mVpp in, on the transistors of the first build at tt). The square term then mixes it back into the difference as a third harmonic. Without this path the first behavioural model read -55.3 dBc at 200 mVpp and tt, where the transistors of that build read -52.3 dBc, so the model carries the common mode too.

C1, C2 and pbias all return to vdd. A supply step then moves x, out and the PMOS gates together instead of through the loops. A 50 mV supply step with a 10 ns edge overshoots the output common mode by 1.7 to 2.0 % over the four corners (cmstep bench).


Bias and cutoff trim
--------------------

Constant-gm bias
~~~~~~~~~~~~~~~~

The core is a beta multiplier. A diode ``xmn1`` (seven 2/1 fingers) sits on nbias, and ``xmn2`` (seven 4/1 fingers) has its source on the resistor ``xrf`` to vss. A 1:2 PMOS mirror feeds the diode twice the current of the resistor branch, so ``xmn2`` runs at a quarter of the diode's current density. The only running state then gives the diode a gm of about 1/R. Because ``xmn2`` sits on R with its body on vss, it comes out nearer 0.8/R, so R was sized from the simulated operating point of the block (design review record, case R7). The resistor is res_high_po 5.73 um wide, about 7.4 kohm, drawn as four equal segments of 31.29 um in a row with a dummy at each end; each extra segment adds a head of about 73 ohm, so the four are 3.86 um shorter in all than the single 129 um resistor that they replaced. It sets a core current of 16.9 uA (16.93 uA at the operating point of the tt ac run).

``xmn1`` runs at the density of the NMOS unit (4/1 at about 5 uA) that the biquads use for their tails and sinks, and nbias drives those units directly. Two unit copies feed a PMOS diode onto pbias, which sets the PMOS unit (8/1) of the buffer's sources. Every gm in the filter is therefore set against the one resistor, and since w0 goes as gm/C, the cutoff follows 1/(RC) to first order. The kit's resistor and MIM corners move independently, so RC still spreads with process. At the middle code (8), without trimming, the cutoff reads 4.01 (slow_hot) to 5.71 MHz (fast_hot) over the four corners, at the lower edge of the specification's window at slow_hot, so the part must be trimmed; the trim takes that spread out.

Enable and start-up
~~~~~~~~~~~~~~~~~~~

The current sourced into ien flows into an NMOS diode. It is mirrored 1:3 against one weak PMOS pull-up (w=0.5, l=20), so the enable turns on between 0.12 and 0.32 uA of ien over the corners (one-off DC sweeps of the bias schematic alone, not kept as a bench). While the part is disabled, nbias is held at vss and pbias and the mirror gate at vdd, so the whole filter draws no bias current.

A beta multiplier also has a zero-current state, so the bias has a start-up circuit. A copy of the enable current (``xmsn``) feeds a PMOS diode of four units (``xmspa`` to ``xmspd``), and ``xmsu``, half a diode unit, copies an eighth of it onto the node ``kick``. While nbias carries no current, ``kick`` rises and the injector ``xmsi`` pulls current from the mirror gate into nbias. Once the core runs, ``xmsd``, one bias unit on nbias, pulls ``kick`` low and the injector turns off. The pull-up exists only while ien does, so it needs no switch, and every start-up node has a driven path to a rail: nodes held only by long devices in weak inversion were pulled volts below vss by their channel charge while the supply ramped (design review record, case W1). A 35 fF MOS capacitor (``xmsc``) keeps ``kick`` within 0.06 V of vss against the edges of the enable.

With the enable present while vdd ramps from 0 in 10 us or in 1 us, the ramp bench reads every inner bias node within 0.009 V of the rails over the four corners, and the output common mode and the core current end within 0.021 mV and 0.0003 % of a normal start-up.

After the enable, the bias settles in 0.78 to 0.96 us (bias block alone, extracted, ``signoff run signoff/bias.toml``), and the filter follows it, since biquad2's replica is a DC current copy with no filter of its own. Wake-up, from the enable to the output common mode within 2 mV and the core current within 1 %, reads 1.34 to 1.62 us over the four corners, both from a full power-down and after the enable current has been taken away for 0.2, 0.5, 1 or 2 us.

Capacitor trim
~~~~~~~~~~~~~~

C1 and C2 of both biquads are each a fixed MIM part and four binary groups. The bottom plate of each group returns to vdd through a PMOS switch (l = 0.15 um) whose gate is one trim bit. A bit at 0 turns the switch on and puts the group in. A bit at vdd opens the switch and leaves the group floating, so a higher code gives less capacitance and a higher cutoff. One bit drives the groups of the same weight in all eight capacitors, with trim3 the most significant. The bias resistor is not trimmed, so gm times each degeneration resistor, and with it the gain, does not change with the code.

.. list-table::
   :header-rows: 1

   * - capacitor
     - MIM unit
     - fixed units
     - switched units (trim0 to trim3)
     - at code 8
   * - biquad1 C1
     - 16 x 17.85 um
     - 9
     - 1, 2, 4, 8
     - 16 units, 9.24 pF
   * - biquad1 C2
     - 10 x 10.55 um
     - 7
     - 1, 2, 4, 8
     - 14 units, 3.01 pF
   * - biquad2 C1
     - 12.5 x 12.5 um
     - 8
     - 1, 2, 4, 8
     - 15 units, 4.75 pF
   * - biquad2 C2
     - 12.5 x 12.5 um
     - 26
     - 2, 4, 8, 16
     - 40 units, 12.65 pF

The values are per side and count the MIM only, at the kit's typical MIM density (see the capacitor sizes below). The extraction adds the wiring and what an open group still couples. The model bench at tt, which takes each node's capacitance from the whole filter's extraction held at its operating point, reads 10.20 and 4.72 pF for biquad1's C1 and C2 and 6.22 and 15.60 pF for biquad2's at code 8. The fixed parts of both biquads were cut to leave room for the wiring, and the extracted filter trims to code 8 at tt.

Trimming at test
~~~~~~~~~~~~~~~~

The code is found once per part at 1.8 V and 27 C, from the -3 dB point of the differential response with the 1 pF loads in place. The search shared by every testbench does it in two steps:

1. A successive approximation over the bits 8, 4, 2 and 1 keeps a bit when the cutoff with it is still under 5 MHz. This gives the highest code under 5 MHz.
2. That code and the next one (at most 15) are measured again, and the one closer to 5 MHz is kept.

In the tt run, for example, code 8 gives 5.08 MHz and is dropped, while 4 gives 4.14 MHz, 6 gives 4.56 MHz and 7 gives 4.80 MHz, and each of those is kept. The search then compares 7 with 8 and keeps 8, whose 5.08 MHz is closer. The codes found are 8 at tt, 10 at both slow corners and 4 at fast_hot, and 3 to 12 over the 38 corners of the crossings record. hydrofilter stores no code, so the integrator must hold it on trim0 to trim3 from a register or fuses.

The trim is done at 27 C, and the cutoff still moves with temperature afterwards. Over the crossings it reads 4.97 to 5.35 MHz at 0 C and 4.60 to 4.92 MHz at 70 C.


Changes from the published cell
-------------------------------

The published filter is a cascade of two of these cells on 0.18 um CMOS. The table compares it with hydrofilter. The paper's figures are from its section 4 (Experimental results) and its Table 1.

.. list-table::
   :header-rows: 1

   * - 
     - published cell
     - hydrofilter
   * - process and devices
     - 0.18 um CMOS, PMOS current sources (section 3.3)
     - SKY130, NMOS followers in deep n-well, NMOS and PMOS pairs
   * - supply
     - 1.5 V
     - 1.62 to 1.98 V
   * - cutoff and DC gain
     - 10 MHz, 7.5 dB
     - 5 MHz trimmed, -1.29 dB at tt
   * - follower factor n
     - 1
     - 1, body on source (gs/gm3 of 1.015 to 1.017 with the output conductance)
   * - HD3
     - -40 dB at 140 mVpp, 3 MHz
     - -53.3 dBc at 200 mVpp, 1 MHz, at tt
   * - input-referred noise
     - 37.1 uVrms
     - 100.6 uV at tt, 119.0 uV at slow_hot, 1 kHz to 5 MHz
   * - integrating capacitance
     - 6 pF in all
     - 87.2 pF of MIM with every trim group in
   * - power
     - 201 uW
     - 0.897 mW at tt
   * - dynamic range at -40 dB HD3
     - 68.5 dB
     - 63.7 dB at tt, 61.4 dB at worst over the four corners (model, see below)
   * - bias and cutoff setting
     - not described
     - constant-gm bias on one res_high_po resistor, 4-bit capacitor trim

Supply and devices
~~~~~~~~~~~~~~~~~~

The paper sizes its stack for a 1.5 V minimum supply from three saturation voltages, a threshold of 0.5 V and the swing (section 3.3, Minimum supply voltage). Our supply goes down to 1.62 V, but pfet_01v8 needs far more gate-source voltage than nfet_01v8 at the same current density, and a stack of PMOS gate-source drops does not fit. We therefore mix polarities. biquad1 has an NMOS input pair under a PMOS feedback pair. biquad2 has PMOS input and feedback pairs over NMOS sinks. Both use NMOS followers.

With the follower body on vss, gmb/gm3 of 0.21 to 0.33 lowered both Qs (biquad1 to 0.41 to 0.45 and biquad2 to 0.98 to 1.09) and left the slow corners out of the trim's reach (design review record, case R1). The followers therefore sit in a p-well in deep n-well with the body on the source, and gs/gm3 is now 1.015 to 1.029.

The resistors in the signal path are there for linearity and noise. The first cut gave -42.9 dBc of HD3 at tt, with the curves of both of biquad1's pairs adding (design failures, "HD3 of -42.9 dBc at tt on the first cut"). biquad1's input pair now runs at twice the gm it needs with res_high_po source degeneration. Its feedback pair first ran five PMOS units at 0.27 V of overdrive; six units, for the follower sinks' headroom (case W3), lowered that density and, with it, biquad2's currents, and HD3 at tt fell to -46.9 dBc with the blocks extracted. biquad2's wider unit and its six follower sinks won it back (design failures, "HD3 and the dynamic range lost with the first biquad's sink margin and the drawing"). The x sources of biquad1 and the x sinks of biquad2 are degenerated with res_high_po to lower their noise (design review record, case R4).

Capacitor sizes
~~~~~~~~~~~~~~~

Section 3.2 (Noise analysis) of the paper counts the thermal noise of M1, M2 and M3 at 2/3 times 4kT gm each and integrates it over the biquad's band. For its Butterworth design point (gm1 = gm3 = 2 gm2) this gives equation (10)::

  Vin,noise^2 = (16 sqrt(2) / 3) kT / sqrt(C1 C2)

We read this as the differential input noise, because the 16/3 of its equation (8) is the 2/3 times 4kT of its equation (7) counted for both halves. The specification allows 150 uVrms at the input from 1 kHz to 5 MHz at 70 C. We split it equally in power between the two biquads and take biquad1's gain as 1 when referring biquad2's noise to the input, which errs on the safe side since that gain is 1.19 at tt::

  kT at 70 C          = 1.381e-23 J/K x 343.15 K = 4.738e-21 J
  share per biquad    = 150 uV / sqrt(2) = 106.1 uV, so Vn^2 = 1.125e-8 V^2
  sqrt(C1 C2)        >= 7.542 x 4.738e-21 J / 1.125e-8 V^2 = 3.18 pF per side

If one biquad took the whole budget, the minimum would be half that, 1.59 pF. Note that neither biquad sits at the paper's design point, since gm1/gm2 is about 1.2 in biquad1 and 0.75 in biquad2 against 2 in the paper. We use the equation as a sizing guide only.

The capacitors actually used are counted from the netlists at the kit's typical MIM density of 2.00 fF/um2 plus 0.19 fF/um of perimeter, with each drawn side shrunk by 0.025 um. These are ``camimc``, ``cpmimc`` and ``m3_dw`` of the sky130A ngspice models in the typical resistor and capacitor corner (res_typical__cap_typical__lin). The kit's low and high corners put the area density at 1.778 and 2.231 fF/um2.

.. list-table::
   :header-rows: 1

   * - section
     - sqrt(C1 C2) at code 8
     - over the minimum
     - codes 4 to 12
     - equation (10) at code 8, 70 C
   * - biquad1
     - 5.27 pF
     - 1.66 times
     - 6.68 to 3.86 pF
     - 82.4 uV
   * - biquad2
     - 7.76 pF
     - 2.44 times
     - 9.56 to 5.94 pF
     - 67.9 uV

At the typical density both biquads are above the minimum at the codes the search lands on, and biquad1 comes closest at the top one (1.21 times at code 12). Together the two give 106.8 uV by equation (10), which integrates over the whole band of each biquad rather than stopping at 5 MHz.

We still size above the minimum because the equation leaves out much of the filter's noise: flicker noise, the sinks and sources at x and at the outputs with their degeneration, the buffer and the source resistance. The noise bench takes the differential output noise from 1 kHz to 5 MHz with the 500 ohm sources and 1 pF loads in place, and divides it by the DC gain. It reads 119.0 uV at slow_hot (``signoff run signoff/hydrofilter.toml``, transistors) and 100.6 uV at tt (the same set-up inside the model bench). The model bench splits the same noise by the node where each noise current enters, each block's noise current measured with every node held and shaped by the model's transfer function. At slow_hot it gives the groups below, in uVrms at the input, added in power.

.. list-table::
   :header-rows: 1

   * - where the noise enters, slow_hot
     - uVrms at the input
   * - biquad1 x (input pair, feedback pair, x sources and their degeneration)
     - 53.6
   * - biquad1 output (follower and its sink)
     - 64.1
   * - biquad2 x (input pair, feedback pair, x sinks, replica)
     - 64.8
   * - biquad2 output (follower and its sink)
     - 44.6
   * - buffer
     - 30.2
   * - source resistance, 2 x 500 ohm
     - 8.9
   * - total (model), against 119.0 on transistors
     - 119.0

With the capacitors as built, the noise row holds at slow_hot with 31.0 uV to spare.

Bias and trim
~~~~~~~~~~~~~

The paper's text describes no bias generator and no way of setting the cutoff. Across the kit's corners res_high_po and cap_mim_m3_1 move independently, so RC spreads with process. We added the constant-gm bias so that all the gms follow one resistor, and the capacitor trim to take out the remaining RC spread. The trim was first placed on the bias resistor. That moved biquad1's gain with the code, because its degeneration resistors were not trimmed with it, and the DC gain left its window where the passives cross the transistors (design review record, case C1). With the trim on the capacitors and a fixed resistor, the DC gain reads -1.90 to -0.72 dB over the 38 corners of the crossings record.


Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - supply and ground
   * - inp, inn
     - input
     - differential input from the preamplifier, high impedance (MOS gates)
   * - outp, outn
     - output
     - differential output to the ADC's sampling capacitors
   * - ien
     - input
     - enable, a current sourced into the pin, which sits one NMOS diode above vss
   * - trim0..trim3
     - input
     - static cutoff code, 0 or vdd, with trim3 the most significant


Macro
-----

``layout/hydrofilter.py`` places the four drawn blocks as instances of their own cells and draws the few wires between them. The two biquads sit side by side on one baseline, so their MIM arrays and fifth-metal vdd buses line up, and the bias and the buffer share a column on the right, the bias below the signal band and the buffer above it. The two differential paths run on fifth metal as matched pairs, 1.6 um wide at a 4 um pitch, in the band between the biquads' vdd bus and their transistors, and each pair's two wires have the same length (244.4 um for mid, 142.25 um for pre, checked by the script). nbias runs on fifth metal 64 um below the pairs, and pbias on second and third metal up the far right of the column, away from them. The supply rings are fourth metal, 3 um wide, with vss outside and vdd inside, and every strap into a block carries 0.5 mA within the kit's current limits.

.. figure:: hydrofilter_layout.png

   The assembled macro, from ``build/layout/hydrofilter.gds`` (``make layout``), rendered by ``layout/plot_layout.py``: biquad1 and biquad2 with their MIM arrays along the top, the buffer and the bias in the right-hand column.

Every port is labelled on metal at the macro's edge. The positions below are the pins of the LEF abstract that Magic writes from the GDS in ``make layout`` (``build/layout/hydrofilter.lef``), in um from the lower left corner.

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - layer
     - pin
   * - vss
     - left (the outer ring)
     - met4
     - x 0 to 3, y 0 to 367
   * - vdd
     - left (a stub from the inner ring)
     - met5
     - x 0 to 5.9, y 258 to 262
   * - trim0, trim1, trim2, trim3
     - left
     - met2
     - 0.5 um wide at y 133.5, 132.5, 131.5 and 130.5
   * - inp, inn
     - bottom
     - met3
     - 0.5 um wide at x 189.0 and 192.5
   * - ien
     - bottom
     - met3
     - 0.5 um wide at x 609.0
   * - outp, outn
     - top
     - met3
     - 0.5 um wide at x 618.5 and 620.5

.. figure:: macro_pins.png

   Outline and pin centres of the macro, drawn from its LEF abstract by ``layout/plot_macro.py``.

The views that an integrator needs are the GDS (``build/layout/hydrofilter.gds``), the LEF abstract (``build/layout/hydrofilter.lef``), the schematic (``design/hydrofilter.spice`` with the four block netlists) and the symbol ``xschem/hydrofilter.sym``, whose pin order is the subcircuit's. ``signoff run signoff/hydrofilter_macro.toml`` judges the macro as one layout: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match in Netgen of 226 devices and 11 ports, a LEF abstract that agrees with the layout, and a capacitance extraction with 14.1 pF of wiring (signoff's ``hydrofilter.wiring_fF``). On that whole extraction, at the four locked corners and with the trim code that each corner finds, the cutoff reads 4.80 MHz (fast_hot, code 4) to 5.28 MHz (slow_cold, code 11), 5.08 MHz at tt, and the small-signal rejection of 20 MHz against 1 MHz reads 45.1 to 49.0 dB. A layout whose first biquad's outputs cross on their way to the second (mid_p into biquad2's inn) keeps the response's magnitude, so no row on it could see the slip, and LVS fails on it; it stands as the configuration's planted fault.

The wires between the blocks add 36.8 and 38.7 fF to mid_p and mid_n, 21.6 and 19.0 fF to pre_p and pre_n, 40.5 fF to nbias and 18.7 fF to pbias, taken as the macro's extracted net capacitance less the blocks' own. The whole-filter benches of ``signoff/hydrofilter.toml`` simulate the four blocks' own extractions and add these wires as lumped capacitors (``benches/top/hydrofilter.inc``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - supply, vdd to vss
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - input common mode
     - 1.20 V
     - 1.25 V
     - 1.30 V
   * - differential input, at the specified HD3
     - 
     - 200 mVpp
     - 
   * - enable current into ien
     - 0.5 uA
     - 1 uA
     - 2 uA
   * - source resistance, per side
     - 
     - 500 ohm
     - 
   * - load capacitance, per side
     - 
     - 1 pF
     - 

The input common mode is what we ask of the preamplifier. In the crossings record the cutoff, DC gain, peaking, HD3 and start-up stay within their limits at 1.20 and 1.30 V of input common mode and at 0.5 and 2 uA of enable current. To keep the filter off, ien must stay under 0.05 uA: the enable turns on between 0.12 and 0.32 uA over the corners (bias schematic alone), and with no enable current the bias block alone leaks 0.0005 to 0.005 nA through a unit sink (extracted).


Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the four locked corners, each row from ``signoff run signoff/hydrofilter.toml`` unless it says otherwise. Each corner is trimmed first, as described above. The source column says what was simulated: transistors (all four blocks extracted, the top level's wires estimated), one block alone on its extraction (``signoff run signoff/NAME.toml``), or the model.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - source
   * - -3 dB cutoff, trimmed
     - 4.60
     - 5.09
     - 5.09
     - MHz
     - transistors
   * - -3 dB cutoff at code 8, before trimming
     - 4.10
     - 5.09
     - 5.91
     - MHz
     - transistors
   * - trim code found
     - 4
     - 8
     - 10
     -
     - transistors
   * - DC gain, differential
     - -1.54
     - -1.29
     - -1.12
     - dB
     - transistors
   * - passband peaking above the DC gain
     - 0.00
     - 0.00
     - 0.00
     - dB
     - transistors
   * - Q of biquad1
     - 0.525
     - 0.550
     - 0.570
     -
     - transistors
   * - Q of biquad2 in the filter
     - 1.215
     - 1.267
     - 1.306
     -
     - transistors
   * - Q of biquad1 alone, code 8
     - 0.539
     - 0.547
     - 0.556
     -
     - biquad1 extracted
   * - Q of biquad2 alone, into the buffer, code 8
     - 1.223
     - 1.254
     - 1.282
     -
     - biquad2 extracted
   * - DC gain of biquad2 alone
     - -2.56
     - -2.38
     - -2.28
     - dB
     - biquad2 extracted
   * - 20 MHz rejection against 1 MHz
     - 45.1
     - 46.2
     - 50.8
     - dB
     - transistors
   * - HD3, 200 mVpp differential at 1 MHz
     - -56.7
     - -53.3
     - -50.6
     - dBc
     - transistors
   * - input-referred noise, 1 kHz to 5 MHz
     - 100.3
     - 100.6
     - 119.0
     - uVrms
     - transistors (model bench)
   * - dynamic range, -40 dB HD3 over the input noise
     - 61.4
     - 63.7
     - 67.5
     - dB
     - model
   * - differential output offset, 3 sigma of 30 samples, untrimmed
     - -7.2
     -
     - +6.3
     - mV
     - transistors, tt only
   * - power from vdd
     -
     - 0.897
     -
     - mW
     - transistors, tt only
   * - output common mode
     - 1.198
     - 1.403
     - 1.512
     - V
     - transistors
   * - output common-mode overshoot, 50 mV supply step
     - 1.7
     - 1.8
     - 2.0
     - %
     - transistors
   * - start-up and wake-up, enable to settled output common mode and bias
     - 1.34
     - 1.38
     - 1.62
     - us
     - transistors
   * - inner bias nodes past the rails, supply ramped in 10 us and 1 us
     - 0.001
     - 0.001
     - 0.009
     - V
     - transistors
   * - bias core current
     - 13.9
     - 16.9
     - 22.0
     - uA
     - transistors
   * - one unit sink on nbias, bias alone
     - 4.21
     - 4.91
     - 6.17
     - uA
     - bias extracted
   * - buffer gain into 1 pF
     - -0.156
     - -0.151
     - -0.146
     - dB
     - buffer extracted

The noise row of the specification is judged at slow_hot only. The other corners' noise comes from the transistor run inside the model bench, which is the same ``.noise`` set-up. The offset is the differential output offset under the kit's mismatch with 30 fixed seeds, before any trim of the code; the two figures are the mean less and plus three standard deviations. The dynamic range holds its 60 dB stretch goal at every corner, by 1.4 dB at slow_cold.


Receive-chain figures
---------------------

An ultrasound receive chain is chosen on more than the response. The transmit pulse leaks into the receive path at volts, and every microsecond the filter needs to recover costs about 0.77 mm of depth near the skin. A beamformer adds channels in phase, so their gain, phase and group delay must match. A patch that powers the chain per line pays the wake-up every time and the power-down current in between. Each row below is from ``signoff run signoff/hydrofilter.toml`` on transistors (all four blocks extracted), at the four locked corners unless it says otherwise, and each bench is named.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - bench
   * - recovery after a 1 us burst of 1.6 Vpp differential at 3 MHz
     - 0.45
     - 0.52
     - 0.69
     - us
     - overload
   * - recovery after a 1 us burst of 1.6 Vpp differential at 12 MHz
     - 0.32
     - 0.33
     - 0.38
     - us
     - overload
   * - group delay at 100 kHz
     - 86.6
     - 86.6
     - 96.4
     - ns
     - ac
   * - group delay, largest deviation over 0.1 to 4 MHz
     - 7.7
     - 16.7
     - 30.6
     - ns
     - ac
   * - gain at 1 MHz after the trim, mean less and plus 3 sigma (30 samples, see Channel match)
     - -2.07
     - -1.33
     - -0.59
     - dB
     - match, tt
   * - phase at 1 MHz after the trim, mean less and plus 3 sigma, 30 samples
     - -33.3
     - -31.7
     - -30.1
     - deg
     - match, tt
   * - phase at 2 MHz after the trim, mean less and plus 3 sigma, 30 samples
     - -66.8
     - -63.6
     - -60.4
     - deg
     - match, tt
   * - phase at 3 MHz after the trim, mean less and plus 3 sigma, 30 samples
     - -101.9
     - -96.5
     - -91.2
     - deg
     - match, tt
   * - phase at 3 MHz moved by one trim code
     - 
     - 4.25
     - 
     - deg
     - match, tt
   * - wake-up, first start and after disables of 0.2 to 2 us
     - 1.34
     - 1.38
     - 1.62
     - us
     - startup
   * - supply current with no enable current
     - 0.24
     - 0.33
     - 1.07
     - nA
     - powerdown
   * - output common mode, powered up with no enable current
     - 0.31
     - 1.07
     - 1.07
     - V
     - powerdown
   * - inner bias nodes past the rails, supply ramped in 10 us and 1 us
     - 0.001
     - 0.001
     - 0.009
     - V
     - ramp
   * - output common mode after a supply ramp, against a normal start-up
     - 0.002
     - 0.002
     - 0.017
     - mV
     - ramp

Overload recovery
~~~~~~~~~~~~~~~~~

The overload bench drives a 20 mVpp differential tone at 1 MHz through the 500 ohm source and adds a 1 us burst of 1.6 Vpp differential (0.4 V a side) with 10 ns edges, at 3 MHz (in the passband) and at 12 MHz (in the stopband). The recovery time runs from the end of the burst until the output stays within 2 mV differential and 10 mV common mode of a run without the burst. The project holds both at 1.0 us or less, and ``make crossings`` holds them at every crossing too (``doc/crossings.rst``). The burst at 3 MHz takes longest, because it reaches the outputs nearly whole and drives both biquads and the buffer far from their operating points.

Before biquad2's replica became a current copy, the same bench read 2.35 to 2.44 us after the 3 MHz burst. The replica then sat on biquad1's output common mode through a 1.1 us filter, which integrated what the burst rectified into that common mode (design failures).

Group delay
~~~~~~~~~~~

The ac bench takes the group delay from the phase of the differential response. At 100 kHz it is close to the 83 ns of an ideal fourth-order Butterworth at 5 MHz. Over 0.1 to 4 MHz it rises by less than the ideal filter's 38 ns, because the trim and the sections' real Qs set the shape. The curve at the four corners:

.. figure:: group_delay.png

   Group delay at the four corners, transistors (four blocks extracted), from the ac runs of ``signoff run signoff/hydrofilter.toml`` (drawn by ``doc/plot_response.py``). The shaded band is 0.1 to 4 MHz.

Channel match
~~~~~~~~~~~~~

The match bench trims each of 30 mismatch samples at tt as at test, then prints the differential gain and phase at 1, 2 and 3 MHz. The table gives the mean less and plus three standard deviations. For a beamformer the phase is the figure that counts: 5.3 degrees of 3-sigma spread at 3 MHz is 4.9 ns of timing there, against a period of 333 ns. Part of the spread is the trim itself. A part that lands on the neighbouring code, as the samples here do (codes 7 to 9, with 24 of the 30 on code 8), moves its phase at 3 MHz by 4.25 degrees (stretch row ``match_code_step``), because one code moves the cutoff by 3 to 6 %. A beamformer that needs better should trim the channels to a common phase reference rather than each to 5 MHz, or correct the phase digitally.

The gain spread is wider than the phase's in relative terms. biquad2's gain is its unit ratio only while its sinks carry exactly what its input and feedback pairs need, and the replica's current copy has its own mismatch, which the feedback pair takes 1.75 times. With the copy at four fifths of biquad1's branch the gain sigma is 0.25 dB at 1 MHz on the four extractions. The schematics read 0.34 dB in the same bench. Thirty samples fix a standard deviation only to about 13 %, so the two figures do not differ beyond sampling, and a channel budget should take the larger, about 1.0 dB at 3 sigma. The build before it, whose replica was a filtered copy of biquad1's actual output common mode, read 0.18 dB in the same bench on its four extractions (design failures).

Power-down
~~~~~~~~~~

With no enable current, nbias is held at vss and pbias at vdd, and the powerdown bench reads 0.24 to 1.07 nA from the supply. The outputs then float, held only by leakage: powered up with no enable current they sit at 1.07 V at tt and 0.97 V at slow_cold, and lower at the hot corners (0.31 V at slow_hot and 0.52 V at fast_hot, stretch row ``powerdown_cm``). After a disable they drift toward these levels by leakage alone and are still close to their operating level 20 us later. An ADC that samples during power-down must not rely on that level. The first wake-up and a wake-up after a short disable take the same time, as the wake-up row above shows.

Driving a sampling ADC
~~~~~~~~~~~~~~~~~~~~~~

Every locked row loads each output with the specification's fixed 1 pF. A sampling ADC instead connects its capacitor through a switch and, in many designs, resets it between samples. The sampling bench models that with a transmission gate (nfet 4/0.15 and pfet 8/0.15) onto 1 pF per side and a reset switch (nfet 20/0.15), with 100 ps clock edges. In each clock period the capacitor is reset for the first 15 %, tracks from 20 % to 70 % and holds the rest. It reads the held differential amplitude and common mode, by a least-squares fit of the 1 MHz tone to one sample a period taken just before the track switch opens, against the same fit of the output into the fixed 1 pF.

.. list-table::
   :header-rows: 1

   * - sampling
     - track time
     - held amplitude, tt
     - over the four corners
     - held common mode, tt
   * - fixed 1 pF, no switch
     - continuous
     - 86.0 mV
     - 83.6 to 86.7 mV
     - 1.405 V
   * - 10 MS/s, reset to 0.9 V
     - 50 ns
     - 86.2 mV
     - 83.6 to 86.8 mV
     - 1.406 V
   * - 20 MS/s, reset to 0.9 V
     - 25 ns
     - 79.1 mV
     - 79.1 to 84.3 mV
     - 1.397 V
   * - 40 MS/s, reset to 0.9 V
     - 12.5 ns
     - 35.8 mV
     - 34.9 to 84.3 mV
     - 1.277 V
   * - 40 MS/s, reset to vdd - 0.4 V
     - 12.5 ns
     - 86.0 mV
     - 83.6 to 86.7 mV
     - 1.405 V

The buffer's PMOS follower pulls up through its six 5 uA source units, about 30 uA into 1 pF, and it can pull down hard. An ADC that resets its capacitors to 0.9 V therefore needs a track time of about 50 ns, which at half-period tracking is 10 MS/s; at 20 MS/s the held amplitude falls 8 % at tt. At the slow corners the output sits lower (1.27 V at slow_cold) and the slew from 0.9 V is shorter, so 40 MS/s still holds 84.3 mV there, while tt and fast_hot lose more than half. Reset to 0.4 V under vdd, near the output common mode, the buffer settles within a 12.5 ns track at 40 MS/s at every corner. The ADC must therefore reset its sampling capacitors near vdd - 0.4 V, or track long enough to slew them from its reset level.


Behavioural model
-----------------

``hydrofilter/model.py`` models the filter from the equations above. Each biquad is the pair of node equations in its own symbols, extended by the couplings between nodes that the layout and the devices add (Cux, Cxu, Cxy and Cyx) and by the series resistance of the integrating capacitors. The buffer is its transconductance and output conductance into the 1 pF load plus its own parasitics, and the 500 ohm source is part of the input. The cutoff is found on that transfer function with scipy's root finder.

The model is built at each corner by signoff's ``model`` bench (``hydrofilter/characterise.py``). It finds the trim code as every bench does and runs the whole filter on transistors (``benches/model/filter.sp``). It then holds every node of the blocks at that operating point with ideal sources (``benches/model/blocks.sp``) and takes each symbol from them: conductances at 1 kHz, capacitances at 5 MHz, each transconductor's curve from a DC sweep of its control node, and each node's noise current from ``.noise``. Each follower's source is swept with its gate moved along, so that its own output conductance is taken at a fixed VGS. For distortion the model integrates the state equations of both the differential and the common-mode network over whole periods of a 1 MHz tone, and each side of a transconductor follows its own curve.

The table compares the model with the transistors in the same bench run, at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - cutoff, model
     - cutoff, transistors
     - error
     - DC gain, model and transistors
     - HD3 at 200 mVpp, model
     - HD3, transistors
     - noise, model
     - noise, transistors
     - dynamic range, model
   * - tt
     - 5.097 MHz
     - 5.086 MHz
     - 0.22 %
     - -1.29 dB
     - -53.2 dBc
     - -53.3 dBc
     - 100.6 uV
     - 100.6 uV
     - 63.7 dB
   * - slow_cold
     - 4.980 MHz
     - 4.971 MHz
     - 0.17 %
     - -1.54 dB
     - -50.3 dBc
     - -50.6 dBc
     - 104.4 uV
     - 104.4 uV
     - 61.4 dB
   * - slow_hot
     - 4.609 MHz
     - 4.600 MHz
     - 0.19 %
     - -1.54 dB
     - -53.6 dBc
     - -53.5 dBc
     - 119.0 uV
     - 119.0 uV
     - 62.0 dB
   * - fast_hot
     - 4.818 MHz
     - 4.806 MHz
     - 0.26 %
     - -1.12 dB
     - -57.4 dBc
     - -56.7 dBc
     - 100.3 uV
     - 100.3 uV
     - 67.5 dB

The model's cutoff is within 0.26 % of the transistors at every corner, against the specification's 3 %. Its DC gain and noise agree to the printed digits because both come from the same small-signal network. The dynamic range is taken where the model's HD3 rises through -40 dB. A sweep of 50 mVpp to 1 Vpp brackets that swing and scipy's root finder solves the model for it (434 mVpp at tt, 347 mVpp at slow_cold), and the swing's rms over the model's integrated input noise gives the range. It meets the 60 dB stretch goal at every corner, by 1.4 dB at slow_cold. Before biquad2's replica became a DC current copy it held there by 0.13 dB only; the design failures record how it was lost and won back while the blocks were drawn. Over amplitude at tt (``make sweeps``, four blocks extracted, tables in ``doc/records/``) the model's HD3 follows the transistors within 0.24 dB from 50 to 200 mVpp, and within 0.7 dB at 500 mVpp and 2.3 dB at 1 Vpp, where both are past -17 dBc.

The bias block is not part of the model's network: nbias and pbias stay where the operating point left them, so the model says nothing about supply or bias disturbances. The model's HD3 is compared with the transistors at 1 MHz, the specification's frequency, at every corner and over amplitude at tt.


Curves
------

.. figure:: response.png

   Differential response at the four corners, transistors (four blocks extracted), from the ac runs of ``signoff run signoff/hydrofilter.toml`` (drawn by ``doc/plot_response.py``).

.. figure:: hd3_sweep.png

   HD3 at 1 MHz against the differential input amplitude at tt, transistors (four blocks extracted) at five amplitudes and the model at seven, from ``make sweeps`` (tables in ``doc/records/``).

.. figure:: noise_density.png

   Input-referred noise density at tt, transistors (four blocks extracted) and model, from ``make sweeps``. The output density is divided by the DC gain at every frequency.

.. figure:: startup.png

   Start-up at tt on transistors (four blocks extracted): output common mode and bias core current after the enable current is applied at 1 us, from ``make sweeps``.

.. figure:: blocks_layout.png

   The four blocks as drawn by their scripts in ``layout/``, at one scale (rendered by ``layout/plot_layout.py``). Each also has its own picture: ``bias_layout.png``, ``biquad1_layout.png``, ``biquad2_layout.png`` and ``buffer_layout.png``.


Crossings and open items
------------------------

``make crossings`` runs every row above at the four locked corners and at 34 crossings of the specification's ranges: slow and cold, fast and hot at low supply, the passives against the transistors (sf and fs with the passives low and high), input common mode 1.20 and 1.30 V, and enable current 0.5 and 2 uA. The record is ``doc/crossings.rst`` (transistors and model, all four blocks extracted with the drawn macro's wiring between them). Every row of the specification and of the project's own holds at all 38. The cutoff reads 4.60 to 5.35 MHz, the DC gain -1.90 to -0.72 dB and the HD3 -48.4 dBc at worst (sf, 0 C, 1.98 V, passives high), with trim codes 3 to 12. The 20 MHz rejection still holds by the least margin: 41.4 dB at fs, 0 C, 1.98 V with passives low, where the trim lands on a cutoff of 5.22 MHz (design review record). Recovery from the bursts reads 0.42 to 0.69 us at 3 MHz and 0.29 to 0.38 us at 12 MHz, wake-up 1.08 to 2.03 us, and the power-down current 0.24 to 1.15 nA. biquad2's input pair keeps 0.131 V at worst (fs, 70 C, 1.62 V, passives low). The model's cutoff stays within 0.28 % of the transistors, its HD3 within 2.3 dB, and its dynamic range reads 60.2 to 69.1 dB, so the 60 dB stretch goal now holds at every crossing.

Every row, cell and fault of the specification is built, and ``signoff run`` ends with SIGNOFF PASS on every configuration in ``signoff/`` but the sixth order's (next section), whose open rows are the only ones in ``signoff/pending``. The design review record keeps these cases open without a change, each with its reason: the DC gain spread over the crossings (V2), the first biquad's tail margin at 1.20 V of input common mode (V5), biquad2's gain following the input common mode through its replica's copy (D1) and the copy's cascode in triode at 1.62 V (D2). The outputs float in power-down (P2).

Sixth-order version
-------------------

The sixth-order version, ``hydrofilter6`` (``design/hydrofilter6.spice``), has the fourth order's ports, bias and buffer and three mixed-integrator sections at 5 MHz in place of two. It buys anti-alias rejection: an ideal sixth-order Butterworth at 5 MHz rejects 20 MHz by 72 dB against 48 dB for the fourth order. It is held to every locked row of the specification at the four corners and 30 seeds by ``signoff/hydrofilter6.toml``, and to rows of the project's own: 20 MHz rejection of at least 66 dB, the high-Q section's f0 within 3 % of each of the other two at every code, each section's common-mode kick under 40 %, and the sink and input margins of the fourth order, and every follower's signal current at 5 MHz within 60 % of its bias (case N5). Its three sections are drawn (``layout/biquad6a.py`` to ``layout/biquad6c.py``, 108 246, 92 539 and 126 090 um2) and each is signed off alone, but the whole version is simulated from the sections' schematics with the fourth order's estimated wire loads, while the bias and the buffer are the drawn cells, simulated from their extractions. On the sections' extractions the high-Q section's f0 falls 7 % against the other two, because the capacitor units were sized on the schematics (What stays open).

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 22 24

   * - section
     - topology
     - Q
     - input common mode
     - changes from its fourth-order parent
   * - biquad6a
     - biquad1's (NMOS pair, PMOS feedback pair, x sources)
     - 0.518
     - 1.25 V from the preamplifier
     - the second biquad's capacitor law (8 + 15 units of C1, 26 + 30 of C2 in binary groups), with 13 fixed C2 units since the next section's input pair loads its output
   * - biquad6b
     - biquad2's (PMOS input, feedback and replica units, x sinks)
     - 1.932
     - biquad6a's output
     - input pair of 7 units (gain 7/8), 15 sink units, replica at one fifth of the first section's branch, follower on 10 sink units with w=6, C2's fixed part one capacitor between the outputs
   * - biquad6c
     - biquad2's
     - 0.707
     - biquad6b's output
     - 14 input and 16 feedback units, each pair on a source segment of about 2 kohm, 15 sink units, replica at one fifth, C1 at 0.73 and C2 at 1.07 times

The high-Q section comes second. Placed last, its own noise and the third section's are referred to the input through the other sections' loss near the band edge. The budget below reads 184.7 uV at the fourth order's currents in that order against 157.2 uV with it second. Two PMOS sections at the second biquad's 6/8 would leave the DC gain under -3 dB, so both run near 7/8. All three sections use one capacitor law, so their f0s move together with the trim code, and the ac bench prints each section's f0 and Q and the high-Q section's largest f0 distance from the other two over the 16 codes.

Two changes from the parents hold the linearity. The high-Q section's fixed C2 is one capacitor between its two outputs, which the signal sees at twice its value on each side and the common mode does not see at all. The common-mode loop then runs at about half the differential Q, without common-mode feedback: the section's common-mode kick overshoots by 19 to 25 % rather than 41 %, and a supply step by 0.16 % at most rather than 1.75 %. The third section's input and feedback pairs each stand on a source segment of about 2 kohm (gm R near 1). Without it, each pair's even-order current set up a common-mode second harmonic at the section's output that the feedback pair mixed back into the signal, and the third section alone made -42 dBc of HD3 at slow_cold. A degenerated unit carries less current at the same gate voltage, so 30 units share the 15 sink units' current, which keeps the output common mode on the input's, and the DC gain follows both the unit ratio (14/16) and the segments' ratio (16/17.1). C2's fixed part in that section is 19 units rather than 26, since the 16 feedback units' gate capacitance at its output stands for the rest (design failures).

Budget from the model
~~~~~~~~~~~~~~~~~~~~~

The budget was made with ``python3 -m hydrofilter.budget build/signoff/hydrofilter/spec/model/slow_hot`` before the sections were sized. It reads the fourth order's model bench at slow_hot (four blocks extracted, from the ``signoff run signoff/hydrofilter.toml`` of the release build), rebuilds the three sections from the fourth order's characterised symbols with C1 and C2 solved for 5 MHz and each section's Q, and takes each node group's noise current from the block deck. The supply current of each group is the fourth order's at tt, from a one-off operating point of the four schematics with each block on its own supply source (the first biquad's x group 110 uA and its followers 34 uA, the second biquad's x group 140 uA, its followers 50 uA and its replica copy 75 uA, the bias 38 uA and the buffer 58 uA). Scaling a group's units by k scales its noise power by k and its transimpedance by 1/k, so its input-referred noise power goes as 1/k. The split of the current left after the fixed parts that gives the least noise then has k in proportion to the group's noise over the square root of its current.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - node group
     - noise at the fourth order's currents (uV)
     - current at tt (uA)
   * - first section, x
     - 56.9
     - 110
   * - first section, output
     - 65.6
     - 34
   * - high-Q section, x
     - 68.1
     - 140
   * - high-Q section, output
     - 29.8
     - 50
   * - third section, x
     - 69.6
     - 140
   * - third section, output
     - 70.8
     - 50
   * - buffer
     - 41.1
     - 58
   * - total, with the source
     - 157.2
     - 620, and each PMOS section's replica

Within 1.0 mW at 1.8 V (556 uA), the least noise is 193.4 uV with the fourth order's replica copy (75 uA a section) and 171.4 uV with a copy at one fifth (30 uA a section), in both cases over the 150 uV limit. The budget therefore finds no split that meets both the noise and the power limit. It is an estimate: it treats every group as scaling with its units and leaves out the third section's output loading. The version below keeps the noise limit with 6.8 uV to spare and leaves the power row unmet, and both rows are written in ``signoff/pending``.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/hydrofilter6.toml``: the three sections on their schematics, the bias and buffer extracted, and the fourth order's estimated wire loads. Minimum and maximum are over the four locked corners, and typical is tt. Offset is 3 sigma of 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 16 14

   * - figure
     - min
     - typ
     - max
     - limit
     - state
   * - -3 dB cutoff (MHz)
     - 4.56
     - 4.98
     - 4.98
     - 4 to 6
     - met
   * - DC gain (dB)
     - -1.46
     - -0.93
     - -0.52
     - -3 to 0
     - met
   * - passband peaking (dB)
     - 0.00
     - 0.00
     - 0.24
     - at most 1
     - met
   * - Q of the three sections
     - 0.491, 1.874, 0.700
     - 0.516, 1.934, 0.716
     - 0.542, 1.968, 0.726
     - shown
     -
   * - high-Q section's f0 from the other two, worst code (%)
     - 0.98
     - 0.98
     - 2.59
     - at most 3 (project's own)
     - met
   * - HD3, 200 mVpp at 1 MHz (dBc)
     - -46.8
     - -46.5
     - -46.3
     - at most -40
     - met
   * - input-referred noise, slow_hot (uV)
     -
     - 143.2
     -
     - at most 150
     - met
   * - output offset, 3 sigma (mV)
     -
     - 6.64
     -
     - within 10
     - met
   * - power at tt (mW)
     -
     - 1.31
     -
     - at most 1.0
     - unmet
   * - 20 MHz rejection against 1 MHz (dB)
     - 70.3
     - 71.7
     - 77.0
     - at least 66 (project's own), 40 (specification)
     - met
   * - start-up from the enable (us)
     - 1.31
     - 1.33
     - 1.58
     - at most 20
     - met
   * - common-mode overshoot, supply step (%)
     - 0.12
     - 0.14
     - 0.16
     - at most 40
     - met
   * - common-mode kick, first, high-Q, third section (%)
     - 0.0, 19.3, 2.2
     - 0.0, 22.5, 2.6
     - 0.0, 25.3, 2.8
     - at most 40 (project's own)
     - met
   * - PMOS sections' input pair margin (V)
     - 0.103
     - 0.165
     - 0.196
     - at least 0.1 (project's own)
     - met
   * - follower signal current over bias at 5 MHz, first, high-Q, third section (%)
     - 19.8, 77.9, 20.7
     - 24.1, 97.4, 29.7
     - 27.6, 104.5, 30.4
     - at most 60 (project's own)
     - unmet for the high-Q section at every corner
   * - model cutoff against the transistors (%)
     - 0.15
     - 0.19
     - 0.20
     - at most 3
     - met
   * - model dynamic range (dB)
     - 57.8
     - 58.6
     - 59.0
     - at least 60 (stretch)
     - missed
   * - group delay at 100 kHz (ns)
     - 129.8
     - 129.8
     - 140.9
     - shown
     -

.. figure:: sixth_response.png

   Differential response of the fourth order at tt (four blocks extracted) and of the sixth order at the four corners (sections on their schematics, bias and buffer extracted), from the ac runs of ``signoff run signoff/hydrofilter.toml`` and ``signoff run signoff/hydrofilter6.toml`` (drawn by ``doc/plot_response.py``).

Two-tone intermodulation
~~~~~~~~~~~~~~~~~~~~~~~~

The specification's HD3 row looks at one tone at 1 MHz, while the followers' current through C2 grows with frequency. ``make sweeps`` therefore drives both versions with two tones 200 kHz apart at 100 mVpp differential each, centred from 1 to 4 MHz, and reads the larger third-order product (at twice one tone less the other) against the tones over the last 10 us of a 15 us run. The records are ``doc/records/imd_fourth.csv`` and ``doc/records/imd_sixth.csv``.

.. figure:: imd_sweep.png

   Larger IM3 product against the tones' centre at tt and slow_cold, from ``signoff sim sweeps/sweeps.toml imd_sweep`` (fourth order, four blocks extracted) and ``signoff sim sweeps/sweeps6.toml imd_sweep`` (sixth order, sections on their schematics, bias and buffer extracted), drawn by ``sweeps/records.py``.

The fourth order reads -52.0 to -39.8 dBc at tt and -49.6 to -35.4 dBc at slow_cold from 1 to 4 MHz. The sixth order matches it to within 1 dB up to 2 MHz (-51.8 dBc at tt and -51.0 dBc at slow_cold at 1 MHz) and then falls away much faster, to -23.5 dBc at tt and -18.6 dBc at slow_cold at 4 MHz. That is the high-Q section's follower of case N5: near the band edge its signal current approaches its bias (78 to 105 % at 5 MHz in the swing bench), so it leaves its square-law region on every cycle.

Crossings
~~~~~~~~~

``make crossings6`` runs every row of the sixth order at the four locked corners and the 34 crossings of the fourth order's record, and writes ``doc/crossings6.rst`` (sections on their schematics). HD3 holds at every crossing, -42.1 dBc at worst (fs, 70 C, 1.62 V, passives low), and so do the common-mode kicks (26.6 % at worst in the high-Q section), the cutoff, DC gain, peaking, rejection (67.2 dB at worst), start-up and noise. Beside the power and the follower swing (66 to 116 %), two rows miss at a few crossings. The high-Q section's f0 is 3.39 % from the others at fast, 70 C with 1.20 V of input common mode, and 4 of 38 corners are outside 3 % (4.67 % and 8 corners before the third section was degenerated). The PMOS sections' input pair keeps only 0.021 V at fs, 70 C, 1.62 V with passives low (4 outside 0.1 V), since the high-Q section's narrower follower runs at a higher VGS.

What stays open
~~~~~~~~~~~~~~~

Two rows are unmet at the corners and stand in ``signoff/pending`` with their best figures, and the crossings add two more. The power is 1.31 mW against 1.0 mW, which the budget above finds out of reach at 150 uV. Three attempts on the transistors confirm it: 1.241, 1.229 and 1.158 mW cost 147.4, 151.0 and 154.9 uV (design failures). The high-Q section's follower carries a signal current of 78 to 105 % of its bias at 200 mVpp differential and 5 MHz, against the 60 % of case N5. At f0 that ratio is about 2 Q v over the follower's overdrive, so it falls only with a larger overdrive, and that would take the PMOS sections' input pair out of saturation, which already keeps only 0.021 V at one crossing. A lower gain in that section (69 to 95 %) and a longer follower (62 to 91 %) were tried and not kept: the first costs 16 uV of noise, the second the input pair's saturation at a crossing (design failures). The two-tone record above shows what the swing costs near the band edge. The high-Q section's f0 moves up to 3.39 % from the others at four crossings.

The sections are drawn and each passes its own configuration, with its Q on the extraction within 1 to 8 % of the schematic's (0.517 to 0.536, 1.72 to 1.80 and 0.703 to 0.712 over the corners). With all three on their extractions, the ac bench reads the high-Q section's f0 9.6 to 12.9 % from the others and 1.38 dB of peaking at slow_cold, so the capacitor units must be sized again on the extractions before the version is simulated from them. That stands as a row in ``signoff/pending``, and the figures above are from the schematics.

