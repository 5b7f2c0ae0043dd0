======================
Hamvari design notes
======================

1. Core characterisation
========================

The core bench (``make core``) measures the mirror pair and cascodes of
the schematic before the control path is involved.  Its bias comes from
bench sources, VDS0 follows the law of the reference (0.1955 V plus
0.1345 V times T/300.15 K) and M1 runs at its working current of 35 to
40 uA.  The table below sets its figures for the final quad (80 um a
side, L = 0.13 um) beside the device sweep of the plan, which used one
40 um device at 2 uA.  Alpha is d ln(ID)/dVDS of M2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity, tt
     - -40 C
     - 27 C
     - 105 C
   * - alpha at VDS 0.15 to 0.30 V, plan (1/V)
     - 2.59
     - 2.43
     - 2.25
   * - alpha at VDS 0.15 to 0.30 V, core bench (1/V)
     - 2.44
     - 2.39
     - 2.30
   * - alpha at VDS 0.30 to 0.50 V, plan (1/V)
     - 1.92
     - 1.79
     - 1.63
   * - alpha at VDS 0.30 to 0.50 V, core bench (1/V)
     - 1.81
     - 1.76
     - 1.66
   * - alpha at VDS 0.50 to 0.80 V, plan (1/V)
     - 1.31
     - 1.23
     - 1.13
   * - alpha at VDS 0.50 to 0.80 V, core bench (1/V)
     - 1.24
     - 1.20
     - 1.14
   * - alpha over VDS0 +-50 mV, core bench (1/V)
     - 2.15
     - 1.98
     - 1.75
   * - VGS of M1, core bench (V)
     - 0.434
     - 0.381
     - 0.310
   * - slope through the cascodes, core bench (dB/V of VC)
     - 31.1
     - 29.4
     - 26.5

Alpha is a little lower than the plan's at every VDS, because M1 and M2
carry 35 to 86 uA rather than 2 uA, and it falls with temperature along
the VDS0 law by 18% from -40 to 105 C at tt.  The capacitance from the
operating point is 162 to 182 fF on G and 159 to 164 fF on IN over the
three corners and both temperature ends, against 0.25 pF budgeted for
the two nodes together; the TIA's 50 fF comes on top.  The core bench's
gain at VC = 0 (``division_db``) is -0.65 to -1.05 dB over the corners.
It holds the source division and MC2's VGS step, because MC2 is half the
width of MC1 (Section 2).

2. Design choices that differ from the plan
===========================================

The measured kit overruled the plan in the places below.  The technique
is kept: DIBL sets the mirror ratio, and the control voltage reaches the
pair only through the cascode gates.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Item
     - Plan
     - Design and reason
   * - M1, M2
     - 40 um a side
     - 80 um a side (W L = 10.4 um^2).  At 40 um the pair ran at an
       inversion coefficient near 0.7; gm/ID of M2 fell from 29 to
       21 1/V between codes 0 and 31 at -40 C, which bowed the law by
       0.36 dB and made code 16 sit 0.26 dB above the chord.  At 80 um
       the nominal law error is 0.29 dB at worst over the three corners.
   * - MC1, MC2
     - 75 um each
     - MC1 160 um, MC2 80 um, L = 0.2 um.  MC1 at 80 um lowered the
       bandwidth at ss 105 C from 401 to 386 MHz (pair at 60 um), because
       the input loop's peaking went with it.  MC2 at 80 um raised it
       from 401 to 443 MHz.  The VGS step between them (n UT ln 2, PTAT)
       is cancelled by the code-16 skew.
   * - unit current
     - PTAT
     - one PTAT and seven constant sixteenth units in the blend, because
       alpha along the VDS0 law does not fall as 1/T.
   * - code-16 skew
     - PTAT units
     - five PTAT half units into VCP and five PTAT half sinks on VCN.
       A constant skew let code 16 fall by 0.37 dB from -40 to 105 C at
       ss; the PTAT one keeps it within 0.07 dB at tt and at ss.
   * - trim
     - one pass, 13 dB
     - two passes (the second corrects TC with the step observed on the
       part), a target of 13.3 dB at 27 C and 1.2 V, and the chord aimed
       0.18 dB below 0 dB to allow for the law's bow at code 16.  The
       trimmed range falls by up to 0.6 dB at -40 C and by about 0.2 dB
       at 1.08 V.
   * - isolated wells
     - none on D1, D2
     - the kit's isolbox at 14 um by 18 um on D1 and 14 um by 10 um on
       D2, the size of each cascode's well.

3. Design failures
==================

Each failure below was seen in a simulation of the schematic, and the fix
was checked with the bench named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``function_tt`` gave 11.1 dB at tt (``tran``).
     - The DAC's unit gate net and sink net settled over microseconds
       after each code step, so the 3 us windows saw a half-settled VC.
     - The unit diode runs 16 times the trim current and the sink diode
       4 times; VC settles to 0.1% within 2 us.  ``function_tt`` now
       reads 14.4 dB.
   * - The range moved by 0.33 dB and Iu by 4.9% between 1.08 and
       1.32 V at 27 C (scratch run of the top level at tt).
     - The blend subs at L = 0.5 um copy into drains that do not follow
       VDD, and their drain conductance alone moved the blend by 1.5%
       (chain currents read from the operating point at both supplies).
     - The PTAT and constant families at L = 1 um.  The same run then
       gave 0.24 dB and 4.1%; the rest is spread over the other mirrors.
   * - Trim codes TS spread from 0 to 13 over five seeds at ss, and the
       trimmed range of the same seeds spread from 11.5 to 13.7 dB at
       -40 C (``gainlaw``).
     - The current chain into the unit diode used 2 um^2 devices in
       moderate inversion.  Their mismatch changes with temperature as
       exp(dVT / n UT), so a trim at 27 C leaves it at both ends.
     - Chain devices at four times the area.  With the later changes TS
       spreads over 7 codes at each corner and the range at ss from
       12.05 to 13.33 dB.
   * - A 4 um by 4 um reference feed ran 50% above the 2 um by 2 um
       diode that it copies.
     - Narrow- and short-channel threshold shifts between the two sizes.
     - The feed is a two-by-two stack of the diode's own unit.
   * - At ss -40 C the top codes turned up by 0.7 dB and mismatch seeds
       reached a law error of 1.7 dB (``gainlaw``).
     - VDS of M1 at code 31 fell to 25 to 77 mV (``make headroom``),
       because the VDS span that the law needs grew to 0.85 V with the
       pair in moderate inversion.
     - The wider pair raised alpha, so the span and the lowest VDS
       recovered; the law error is 0.30 dB at worst over the mismatch
       seeds.
   * - At 105 C the operating point sometimes landed in a false state
       with the isolated wells forward-biased.
     - The isolbox junction allows a second DC solution from a zero
       start.
     - Node sets from ``benches/nodeset.inc`` on every deck.
   * - Reference and OTA currents read differently under the default
       integration method.
     - Not traced further.
     - Gear integration in every deck.

4. Open risks
=============

The bandwidth at code 31 is 411 MHz at ss 105 C on the schematic, 3%
above the specification's 400 MHz, and the row is judged on an extracted
layout.  The levers left are the load resistor, IIN and the width of
MC1.  The supply moves code 16 by up to 0.2 dB between 1.08 and 1.32 V,
probably through DIBL of MC2 at L = 0.2 um, which lets D2 follow OUT;
this is not yet confirmed.  One mismatch seed at ff, -40 C and 1.08 V
reads -0.34 dB.  ``make headroom`` (``doc/headroom.txt``, TS = 8, TC = 8 and the TC ends)
shows two margins below zero that no row catches yet.  MC1 leaves
saturation at code 0 when hot (-25 mV at tt 105 C, -67 mV at ff 105 C,
-110 mV with TC = 0), because VIN sits only 0.08 to 0.12 V above D1 there.
The DAC units on VCP reach the edge of saturation at ss 105 C and code 31
(15 mV, and -20 mV with TC = 15).  The gain-law rows still pass at those
points, because the input loop holds M1's current whatever MC1 does and
only the top unit loses a little current.  Both want a level shift that
rises faster with temperature, within the TIA's 0.90 V ceiling at ss
-40 C, where VIN already reaches 0.82 V.  The kit's rppd gives thermal
noise in ``.noise``
(a single 1.49 kOhm rppd gave 4.96 nV/rtHz against 4.96 nV/rtHz for an
ideal resistor, scratch run at 27 C).
