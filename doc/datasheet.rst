hydrofilter datasheet
=====================

hydrofilter is a fourth-order Butterworth anti-alias lowpass with a 5 MHz cutoff for the receive channel of a wearable ultrasound patch. It sits between the transducer preamplifier (500 ohm per side) and the sampling capacitors of the ADC (1 pF per side), and it is built on SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. Two mixed-integrator biquads hold their output common mode without a CMFB loop. A constant-gm bias on one res_high_po resistor sets every transconductance, a 4-bit trim of the integrating capacitors sets the cutoff, and a PMOS source follower drives the ADC. Each biquad inverts and the buffer follows, so the filter as a whole does not invert. It draws 0.80 mW from 1.8 V.

Every figure in this datasheet names the run that made it and what was simulated. "Transistors" means the whole filter with biquad2 simulated from its capacitance extraction (Magic) and the bias, biquad1 and buffer from their schematics with estimated wire loads. signoff's own tables label this mix "schematic". "Model" means the behavioural model of ``hydrofilter/model.py``, built at each corner from block simulations on the same netlists. The corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss, 1.62 V, 0 and 70 C, resistors and capacitors at the kit's high corner) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The limits are the specification's.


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
    A beta multiplier whose only resistor is one res_high_po (``xrf``), with its own start-up and an enable driven by the current into ien. It delivers nbias to both biquads and pbias to the buffer. Both lines are decoupled by a MIM capacitor of about 1.3 pF, and pbias returns to vdd.

biquad1
    The low-Q section. Its input is an NMOS differential pair (44/5 a side) on one 100 uA tail, with a res_high_po resistor from each source to the tail. The pair runs at twice the gm it needs and the resistors take it back to half, which buys HD3 at the same current. Because the pair has a tail, the preamplifier's common mode sets no current. Its feedback pair is five PMOS units (25 uA a side) and its x nodes are fed by degenerated PMOS sources.

biquad2
    The high-Q section. Its input pair (six units), feedback pair (eight units) and sink replica (two units) are one PMOS unit (5/3) at one density, so its DC gain is the unit ratio 6/8 at every corner. The x sinks are mirrored 7:1 from the replica. The replica sits on the input common mode, averaged by two 250 kohm resistors and filtered by a 10 pF MOS capacitor to vdd (125 kohm times 10 pF is 1.25 us, about 130 kHz), so the sinks carry no signal but still follow a supply step. This is the drawn block (288 by 334 um), with common-centroid capacitor arrays and interdigitated pairs.

buffer
    One PMOS source follower per side (four 50/0.35 fingers, body on its source in its own n-well), fed by six 5 uA PMOS units from pbias. It runs in weak inversion, and its output sits about 0.44 V below vdd at tt.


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

The paper's cell has n equal to 1 (its equation (5)). Our followers are NMOS in deep n-well with the body on the source, so n is 1 here too, and the model takes it so. The follower bench measures gs/gm3, the follower's gain from x to out at 1 kHz inverted, which lumps n and go/gm3 together. With n near 1 the Q is set by C2/C1 and gm2/gm3, which is why biquad1 has C1 larger than C2 and biquad2 the other way round. The table gives each biquad's Q and f0 from the tt ac run, and Q and gs/gm3 over the four corners.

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
     - 0.539
     - 0.517 to 0.556
     - 4.82 MHz
     - 1.025 to 1.030
   * - biquad2
     - 1.307
     - 1.342
     - 1.276 to 1.401
     - 5.21 MHz
     - 1.014 to 1.019

The DC gains of the two sections in the same run are 1.19 for biquad1 (its gain at f0, 0.642, over its Q) and 0.74 for biquad2 (0.993 over 1.342), close to its unit ratio of 6/8.

Common mode without CMFB
~~~~~~~~~~~~~~~~~~~~~~~~

M2 is pseudo-differential, two separate PMOS devices with their sources on vdd, so it has the same gm for a common-mode move of out as for a differential one. The loop from x through the follower to out and back through M2 to x therefore acts on the output common mode just as it acts on the signal, and no separate CMFB loop is needed. At DC, x is a high-impedance node, and the loop settles where M2 carries the current that the other devices on x leave for it. That current and the size of M2 fix its VSG, and the output common mode is vdd minus that VSG.

In biquad1, each M1 drain takes half the tail, the x sources supply part of it and M2 supplies the remaining 25 uA a side. In biquad2, each x sink takes 14 unit currents, M1 supplies six at its input common mode and M2 supplies the other eight. Because M2 has eight units, it runs at the density of M1, and the output common mode of biquad2 follows its input common mode.

The common-mode loop has the same gm2, gm3, C1 and C2 as the differential path, so it settles like that biquad's differential response. The cmkick bench steps 1 uA into both x nodes of one biquad and measures the overshoot of its output common mode. It reads 0.025 % at most for biquad1 and 12.3 to 16.0 % for biquad2 over the four corners, as expected for Qs of 0.54 and 1.34, against 40 % that we hold as the project's own limit.

The same pseudo-differential devices set the filter's distortion. A square term in one side of M2 or of a follower turns the differential signal into a common-mode second harmonic, and the loop carries it to the output common mode (17 mV at 2 MHz on biquad1's outputs for 500 mVpp in, on transistors at tt). The square term then mixes it back into the difference as a third harmonic. Without this path the behavioural model read -55.3 dBc at 200 mVpp and tt, where the transistors read -52.3 dBc, so the model carries the common mode too.

C1, C2 and pbias all return to vdd. A supply step then moves x, out and the PMOS gates together instead of through the loops. A 50 mV supply step with a 10 ns edge overshoots the output common mode by 3.4 to 6.3 % over the four corners (cmstep bench).


Bias and cutoff trim
--------------------

Constant-gm bias
~~~~~~~~~~~~~~~~

The core is a beta multiplier. A diode ``xmn1`` (seven 2/1 fingers) sits on nbias, and ``xmn2`` (seven 4/1 fingers) has its source on the resistor ``xrf`` to vss. A 1:2 PMOS mirror feeds the diode twice the current of the resistor branch, so ``xmn2`` runs at a quarter of the diode's current density. The only running state then gives the diode a gm of about 1/R. Because ``xmn2`` sits on R with its body on vss, it comes out nearer 0.8/R, so R was sized from the simulated operating point of the block (design review record, case R7). ``xrf`` is one res_high_po resistor 5.73 um wide and 129 um long, about 7.4 kohm, and it sets a core current of 16.9 uA (16.93 uA at the operating point of the tt ac run).

``xmn1`` runs at the density of the NMOS unit (4/1 at about 5 uA) that the biquads use for their tails and sinks, and nbias drives those units directly. Two unit copies feed a PMOS diode onto pbias, which sets the PMOS unit (8/1) of the buffer's sources. Every gm in the filter is therefore set against the one resistor, and since w0 goes as gm/C, the cutoff follows 1/(RC) to first order. The kit's resistor and MIM corners move independently, so RC still spreads with process. At the middle code (8), without trimming, the cutoff reads 4.15 to 5.64 MHz over the four corners, close to both edges of the specification's window, and the trim takes that spread out.

Enable and start-up
~~~~~~~~~~~~~~~~~~~

The current sourced into ien flows into an NMOS diode. It is mirrored 1:2 against a weak PMOS pull-up, and the schematic is sized so the detector switches between 0.08 and 0.3 uA over the corners. While the part is disabled, nbias is held at vss and pbias and the mirror gate at vdd, so the whole filter draws no bias current.

A beta multiplier also has a zero-current state, so the bias has a start-up circuit. When the enable is asserted, a long PMOS pull-up is connected to the node ``kick`` through a short switch. While nbias carries no current, ``kick`` rises and the injector ``xmsi`` pulls current from the mirror gate into nbias. Once the core runs, ``xmsd`` on nbias pulls ``kick`` low and the injector turns off. The pull-up stays on and only the short switch moves, because switching the gates of the long devices pulled their channel charge out of ``kick`` and drove it below vss. The settling time after the enable is set mostly by biquad2's 1.25 us common-mode filter.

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
     - 16 x 17.36 um
     - 9
     - 1, 2, 4, 8
     - 16 units, 9.00 pF
   * - biquad1 C2
     - 10 x 10.85 um
     - 7
     - 1, 2, 4, 8
     - 14 units, 3.10 pF
   * - biquad2 C1
     - 12.5 x 12.5 um
     - 8
     - 1, 2, 4, 8
     - 15 units, 4.77 pF
   * - biquad2 C2
     - 12.5 x 12.5 um
     - 18
     - 2, 4, 8, 16
     - 32 units, 10.15 pF

The values are per side and count the MIM only, at the kit's typical MIM density (see the capacitor sizes below). On the extracted biquad2 the wiring adds 0.86 to 0.87 pF on x and 0.94 to 0.95 pF on out. The fixed parts of both biquads were cut to leave room for that wiring, so that tt lands on code 8.

Trimming at test
~~~~~~~~~~~~~~~~

The code is found once per part at 1.8 V and 27 C, from the -3 dB point of the differential response with the 1 pF loads in place. The search shared by every testbench does it in two steps:

1. A successive approximation over the bits 8, 4, 2 and 1 keeps a bit when the cutoff with it is still under 5 MHz. This gives the highest code under 5 MHz.
2. That code and the next one (at most 15) are measured again, and the one closer to 5 MHz is kept.

In the tt run, for example, code 8 gives 5.05 MHz and is dropped, 4 gives 4.22 MHz, 6 gives 4.59 MHz and 7 gives 4.81 MHz. The search then compares 7 with 8 and keeps 8, whose 5.05 MHz is closer. The codes found are 8 at tt, 10 at both slow corners and 4 at fast_hot, and 2 to 12 over the 38 corners of the crossings record. hydrofilter stores no code, so the integrator must hold it on trim0 to trim3 from a register or fuses.

The trim is done at 27 C, and the cutoff still moves with temperature afterwards. Over the crossings it reads 5.02 to 5.35 MHz at 0 C and 4.58 to 4.81 MHz at 70 C.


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
     - 5 MHz trimmed, -1.25 dB at tt
   * - follower factor n
     - 1
     - 1, body on source (gs/gm3 of 1.014 to 1.030 with the output conductance)
   * - HD3
     - -40 dB at 140 mVpp, 3 MHz
     - -52.3 dBc at 200 mVpp, 1 MHz, at tt
   * - input-referred noise
     - 37.1 uVrms
     - 107.3 uV at tt, 127.3 uV at slow_hot, 1 kHz to 5 MHz
   * - integrating capacitance
     - 6 pF in all
     - 81.8 pF of MIM with every trim group in
   * - power
     - 201 uW
     - 0.797 mW at tt
   * - dynamic range at -40 dB HD3
     - 68.5 dB
     - 61.5 dB at tt, 60.4 dB at worst over the four corners (model, see below)
   * - bias and cutoff setting
     - not described
     - constant-gm bias on one res_high_po resistor, 4-bit capacitor trim

Supply and devices
~~~~~~~~~~~~~~~~~~

The paper sizes its stack for a 1.5 V minimum supply from three saturation voltages, a threshold of 0.5 V and the swing (section 3.3, Minimum supply voltage). Our supply goes down to 1.62 V, but pfet_01v8 needs far more gate-source voltage than nfet_01v8 at the same current density, and a stack of PMOS gate-source drops does not fit. We therefore mix polarities. biquad1 has an NMOS input pair under a PMOS feedback pair. biquad2 has PMOS input and feedback pairs over NMOS sinks. Both use NMOS followers.

With the follower body on vss, gmb/gm3 of 0.21 to 0.33 lowered both Qs (biquad1 to 0.41 to 0.45 and biquad2 to 0.98 to 1.09) and left the slow corners out of the trim's reach (design review record, case R1). The followers therefore sit in a p-well in deep n-well with the body on the source, and gs/gm3 is now 1.014 to 1.030.

The resistors in the signal path are there for linearity and noise. The first cut gave -42.9 dBc of HD3 at tt, with the curves of both of biquad1's pairs adding (design failures, "HD3 of -42.9 dBc at tt on the first cut"). biquad1's input pair now runs at twice the gm it needs with res_high_po source degeneration, and its feedback pair runs at 0.27 V of overdrive. The x sources of biquad1 and the x sinks of biquad2 are degenerated with res_high_po to lower their noise (design review record, case R4).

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
     - codes 2 to 12
     - equation (10) at code 8, 70 C
   * - biquad1
     - 5.28 pF
     - 1.66 times
     - 7.40 to 3.87 pF
     - 82.2 uV
   * - biquad2
     - 6.95 pF
     - 2.19 times
     - 9.64 to 5.16 pF
     - 71.7 uV

At the typical density both biquads are above the minimum at the codes the search lands on, and biquad1 comes closest at the top one (1.22 times at code 12). Together the two give 109.1 uV by equation (10), which integrates over the whole band of each biquad rather than stopping at 5 MHz.

We still size above the minimum because the equation leaves out much of the filter's noise: flicker noise, the sinks and sources at x and at the outputs with their degeneration, the buffer and the source resistance. The noise bench takes the differential output noise from 1 kHz to 5 MHz with the 500 ohm sources and 1 pF loads in place, and divides it by the DC gain. It reads 107.3 uV at tt and 127.3 uV at slow_hot (``signoff run signoff/hydrofilter.toml``, transistors). The model bench splits the same noise by the node where each noise current enters, each block's noise current measured with every node held and shaped by the model's transfer function. At slow_hot it gives the groups below, in uVrms at the input, added in power.

.. list-table::
   :header-rows: 1

   * - where the noise enters, slow_hot
     - uVrms at the input
   * - biquad1 x (input pair, feedback pair, x sources and their degeneration)
     - 55.4
   * - biquad1 output (follower and its sink, biquad2's input resistors)
     - 68.0
   * - biquad2 x (input pair, feedback pair, x sinks, replica)
     - 68.0
   * - biquad2 output (follower and its sink)
     - 53.6
   * - buffer
     - 30.7
   * - source resistance, 2 x 500 ohm
     - 9.1
   * - total (model), against 127.3 on transistors
     - 127.3

With the capacitors as built, the noise row holds at slow_hot with 22.7 uV to spare.

Bias and trim
~~~~~~~~~~~~~

The paper's text describes no bias generator and no way of setting the cutoff. Across the kit's corners res_high_po and cap_mim_m3_1 move independently, so RC spreads with process. We added the constant-gm bias so that all the gms follow one resistor, and the capacitor trim to take out the remaining RC spread. The trim was first placed on the bias resistor. That moved biquad1's gain with the code, because its degeneration resistors were not trimmed with it, and the DC gain left its window where the passives cross the transistors (design review record, case C1). With the trim on the capacitors and a fixed resistor, the DC gain reads -2.01 to -0.64 dB over the 38 corners of the crossings record.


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

The input common mode is what we ask of the preamplifier. In the crossings record the cutoff, DC gain, peaking, HD3 and start-up stay within their limits at 1.20 and 1.30 V of input common mode and at 0.5 and 2 uA of enable current. To keep the filter off, ien must stay under 0.05 uA. At that current the bias block testbench at tt (schematic) finds the core off.


Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the four locked corners, each row from ``signoff run signoff/hydrofilter.toml`` unless it says otherwise. Each corner is trimmed first, as described above. The source column says what was simulated: transistors (biquad2 extracted, the other blocks schematic), biquad2 alone on its extraction (``signoff run signoff/biquad2.toml``), or the model.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - source
   * - -3 dB cutoff, trimmed
     - 4.61
     - 5.05
     - 5.06
     - MHz
     - transistors
   * - -3 dB cutoff at code 8, before trimming
     - 4.15
     - 5.05
     - 5.64
     - MHz
     - transistors
   * - trim code found
     - 4
     - 8
     - 10
     -
     - transistors
   * - DC gain, differential
     - -1.85
     - -1.25
     - -0.75
     - dB
     - transistors
   * - passband peaking above the DC gain
     - 0.00
     - 0.00
     - 0.04
     - dB
     - transistors
   * - Q of biquad1
     - 0.517
     - 0.539
     - 0.556
     -
     - transistors
   * - Q of biquad2 in the filter
     - 1.276
     - 1.342
     - 1.401
     -
     - transistors
   * - Q of biquad2 alone, into the buffer
     - 1.335
     - 1.372
     - 1.395
     -
     - biquad2 extracted
   * - DC gain of biquad2 alone
     - -2.66
     - -2.60
     - -2.55
     - dB
     - biquad2 extracted
   * - 20 MHz rejection against 1 MHz
     - 48.1
     - 48.1
     - 52.2
     - dB
     - transistors
   * - HD3, 200 mVpp differential at 1 MHz
     - -54.3
     - -52.3
     - -50.4
     - dBc
     - transistors
   * - input-referred noise, 1 kHz to 5 MHz
     - 106.0
     - 107.3
     - 127.3
     - uVrms
     - transistors (model bench)
   * - dynamic range, -40 dB HD3 over the input noise
     - 60.4
     - 61.5
     - 62.7
     - dB
     - model
   * - differential output offset, 3 sigma of 30 samples, untrimmed
     -
     - 4.8
     -
     - mV
     - transistors, tt only
   * - power from vdd
     -
     - 0.797
     -
     - mW
     - transistors, tt only
   * - output common mode
     - 1.143
     - 1.358
     - 1.472
     - V
     - transistors
   * - output common-mode overshoot, 50 mV supply step
     - 3.4
     - 5.2
     - 6.3
     - %
     - transistors
   * - start-up, enable to settled output common mode
     - 6.59
     - 7.40
     - 8.41
     - us
     - transistors
   * - bias core current
     - 13.9
     - 16.9
     - 22.0
     - uA
     - transistors

The noise row of the specification is judged at slow_hot only. The other corners' noise comes from the transistor run inside the model bench, which is the same ``.noise`` set-up. The offset is the differential output offset under the kit's mismatch with 30 fixed seeds, before any trim of the code.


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
     - 5.058 MHz
     - 5.050 MHz
     - 0.16 %
     - -1.25 dB
     - -52.4 dBc
     - -52.3 dBc
     - 107.3 uV
     - 107.3 uV
     - 61.5 dB
   * - slow_cold
     - 5.062 MHz
     - 5.055 MHz
     - 0.14 %
     - -1.85 dB
     - -50.6 dBc
     - -50.4 dBc
     - 112.3 uV
     - 112.3 uV
     - 60.4 dB
   * - slow_hot
     - 4.617 MHz
     - 4.609 MHz
     - 0.16 %
     - -1.68 dB
     - -52.9 dBc
     - -52.3 dBc
     - 127.3 uV
     - 127.3 uV
     - 60.4 dB
   * - fast_hot
     - 4.738 MHz
     - 4.729 MHz
     - 0.20 %
     - -0.75 dB
     - -54.9 dBc
     - -54.3 dBc
     - 106.0 uV
     - 106.0 uV
     - 62.7 dB

The model's cutoff is within 0.2 % of the transistors at every corner, against the specification's 3 %. Its DC gain and noise agree to the printed digits because both come from the same small-signal network. The dynamic range is taken where the model's HD3 rises through -40 dB. A sweep of 50 mVpp to 1 Vpp brackets that swing and scipy's root finder solves the model for it (362 mVpp at tt), and the swing's rms over the model's integrated input noise gives the range. It meets the 60 dB stretch goal at every corner, by 0.4 dB at the slow ones. The transistor record of HD3 over amplitude (below) agrees with the model within 0.4 dB at its five amplitudes, but it has no point between 200 and 500 mVpp, so it does not pin the transistors' own crossing.

The bias block is not part of the model's network: nbias and pbias stay where the operating point left them, so the model says nothing about supply or bias disturbances. The model's HD3 is compared with the transistors at 1 MHz, the specification's frequency, at every corner and over amplitude at tt.


Curves
------

.. figure:: response.png

   Differential response at the four corners, transistors, from the ac runs of ``signoff run signoff/hydrofilter.toml`` (drawn by ``doc/plot_response.py``).

.. figure:: hd3_sweep.png

   HD3 at 1 MHz against the differential input amplitude at tt, transistors at five amplitudes and the model at seven, from ``make sweeps`` (tables in ``doc/records/``).

.. figure:: noise_density.png

   Input-referred noise density at tt, transistors and model, from ``make sweeps``. The output density is divided by the DC gain at every frequency.

.. figure:: startup.png

   Start-up at tt on transistors: output common mode and bias core current after the enable current is applied at 1 us, from ``make sweeps``.

.. figure:: biquad2_layout.png

   biquad2 as drawn by ``layout/biquad2.py``, 288 by 334 um (rendered by ``layout/plot_layout.py``).


Crossings and open items
------------------------

``make crossings`` runs every row above at the four locked corners and at 34 crossings of the specification's ranges: slow and cold, fast and hot at low supply, the passives against the transistors (sf and fs with the passives low and high), input common mode 1.20 and 1.30 V, and enable current 0.5 and 2 uA. The record is ``doc/crossings.rst`` (transistors and model, 904 s on 8 cores). Every binding row holds at all 38. The cutoff reads 4.58 to 5.35 MHz, the DC gain -2.01 to -0.64 dB and the HD3 -48.7 dBc at worst, with trim codes 2 to 12. The model's cutoff stays within 0.22 % of the transistors, and its HD3 within 2.0 dB. The model's dynamic range reads 59.3 to 64.2 dB, and it misses the 60 dB stretch goal at four crossings with the passives high: sf at 70 C and 1.62 V (59.3 dB), ff at 70 C and 1.62 V (59.4 dB), sf at 0 C and 1.98 V (59.7 dB) and ff at 0 C and 1.98 V (59.9 dB). The stretch goal gates nothing.

``signoff/pending`` is empty: every row, cell and fault of the specification is built, and ``signoff run`` ends with SIGNOFF PASS on both configurations in ``signoff/``. The design review record keeps four cases open without a change, each with its reason: the DC gain spread of 1.37 dB over the crossings (V2), the first biquad's sink margin of 38 mV at ss, 1.62 V, 0 C with the passives low (V4), its tail margin at 1.20 V of input common mode (V5), and a supply ramp with the enable held on, which drives start-up nodes of the bias below vss in simulation and has no testbench (P1).
