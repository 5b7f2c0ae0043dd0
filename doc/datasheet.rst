=================
Hamvari datasheet
=================

1. Description
==============

Hamvari is a current-in, current-out variable-gain amplifier for the AGC
path of an optical-link receiver, placed between the TIA's current output
and the slicer.  Its gain is linear in dB: 32 codes span 13 dB in steps of
0.42 dB, with code 16 at 0 dB, after a two-point production trim at 27 C
and 1.2 V.  It is a hard macro in IHP SG13G2 with sg13_lv MOS devices for
a supply of 1.08 to 1.32 V and a junction temperature of -40 to 105 C,
with a synthesised register block that holds the gain and trim codes.

The gain element is the all-NMOS tunable-gain cascode mirror of H. Faraji
Baghtash, "A 0.9 V, High-Speed, Low-Power Tunable Gain Current Mirror"
(Section II).  The mirror pair M1/M2 runs near weak inversion at
L = 0.13 um.  A differential control voltage VC on the gates of the
cascodes MC1/MC2 moves the two drains' VDS in opposite directions, and
drain-induced barrier lowering turns that into a mirror ratio
exp(2 alpha VC), with no device added to the signal path.  A 5-bit
current-steering DAC sets VC = (k - 16) Iu R about a midpoint held by a
unity-gain buffer, and a beta-multiplier reference makes Iu a blend of a
PTAT current and ICONST, so that the step in dB holds over temperature.

The block diagram below shows the signal path on the first lines and the
control path below it.

::

                   VDD                                   VDD
                    |                                     |
    TIA ---> IN --+-+---------------+            RL (rppd, 1.5 kOhm)
    (20k||50f)    |                 |                     |
                  |  RLS || CLS     MC1 (gate VCN)        +----> OUT (slicer, CL 50 fF)
                  |  level shift    |                     |
                  +-----> G         D1                    MC2 (gate VCP)
                          |         |                     |
                          +------- M1       M2 ----------D2
                          |                 |
                          +-----------------+   common-centroid quad
                                   VSS

    clk, rst_n, gain, steps, trims ---> hamvari_ctrl ---> D[4:0], TS[3:0], TC[3:0]
    D, TS, TC ---> hamvari_dac_bias, hamvari_dac ---> VCP, VCN about VMID
    ICONST ---> hamvari_ref ---> VBN, VBC, VREF ---> hamvari_ota (unity gain) ---> VMID

2. Pins
=======

The analog macro has the pins in the table below.  Digital pins are
driven rail to rail by hamvari_ctrl (section 6).

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - IN
     - analog in
     - signal current from the TIA with its DC bias, sits at 0.65 to 0.90 V
   * - OUT
     - analog out
     - output current into the slicer input (RL to VDD, CL to VSS)
   * - D0 to D4
     - digital in
     - gain code k, D4 the most significant bit
   * - TS0 to TS3
     - digital in
     - slope trim, scales the DAC's unit current by 1 + (TS - 8)/40
   * - TC0 to TC3
     - digital in
     - centre trim, adds (TC - 8) steps of a differential current to VC
   * - ICONST
     - analog in
     - constant reference current of 10 uA into the pin
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate and return

3. Operating conditions
=======================

Every figure of section 4 holds within the conditions of the table
below.  The windows of supply, temperature, ICONST and input current have
rows at both of their ends in the sign-off configuration, and the input
pin voltage has a row at its ceiling.  The part is trimmed at 27 C and
1.2 V with its own ICONST and input current.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - ICONST, a Norton current from 1 MOhm and 100 fF to VSS
     - 9
     - 10
     - 11
     - uA
   * - DC input current from the TIA (a Norton current, with the 20 kOhm
       and 50 fF returned to 0.78 V)
     - 36
     - 40
     - 42
     - uA
   * - TIA source impedance (in parallel)
     -
     - 20 kOhm, 50 fF
     -
     -
   * - input pin voltage within which the TIA holds its current
     - 0.65
     -
     - 0.90
     - V
   * - load RL (rppd) to VDD, CL (cap_cmim) to VSS
     -
     - 1.5 kOhm, 50 fF
     -
     -
   * - digital pin drive, through 1 kOhm with 100 ps edges
     - 0
     -
     - VDD
     - V
   * - hamvari_ctrl clock
     -
     -
     - 100
     - MHz

The input-current window is set by two rows.  Its lower end holds the
bandwidth at ss and 105 C, where 36 uA gives 430.1 MHz at code 0, the
narrowest code, and 444.3 MHz at code 31.  Its upper end keeps the input
pin below the TIA's 0.90 V ceiling at ss, 1.08 V and 105 C over 20
mismatch samples, where a Norton current of 42 uA reads 0.8999 V on
sample 12, 0.1 mV below it (clean-clone CI run of commit 8494cbc, drawn
cells extracted; design notes, section 9).  A TIA that holds 42 uA into
IN instead puts IN above 0.90 V on some mismatch samples at ss, 1.08 V
and 105 C.

4. Electrical characteristics
=============================

The figures below come from the clean-clone CI run of commit 8494cbc
(``signoff run signoff/hamvari.toml``), in which the quad, the DAC array,
the buffer and the cascode cell were simulated from their extracted
layouts, with the cascodes' isolated wells instanced one level up at
their drawn size, and the reference and the DAC's bias chain from their
schematics with the kit's wire loads.  After-trim rows trim each part at 27 C and
1.2 V on its own process and mismatch draw first.  Min and max are taken
over the three corners of the table below and the conditions named in
each row, and typ is the typical corner at 27 C where a row has it.  A
row may set its own temperature or supply at a corner's process and
passives, as the bandwidth does at ss and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
   * - tt_1v20_27c
     - tt MOS, typical passives
     - 1.20
     - 27
   * - ss_1v08_m40c
     - ss MOS, wcs passives
     - 1.08
     - -40
   * - ff_1v32_105c
     - ff MOS, bcs passives
     - 1.32
     - 105

The rows of the specification and the whole-circuit rows are listed in
the table below, each with its limit.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 8 8 12 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - gain range, codes 0 to 31
     - -40, 27 and 105 C at each corner
     - 12.53
     - 13.60
     - 13.60
     - at least 12
     - dB
   * - gain-law error from the best-fit dB line
     - -40, 27 and 105 C at each corner
     - 0.121
     - 0.192
     - 0.326
     - at most 0.5
     - dB
   * - code-16 gain
     - 1.08, 1.20 and 1.32 V at -40, 27 and 105 C, each process
     - -0.167
     - 0.029
     - 0.190
     - -0.3 to 0.3
     - dB
   * - bandwidth (-3 dB) at code 31, extracted
     - -40 and 105 C at each corner
     - 480.7
     - 
     - 705.0
     - at least 400
     - MHz
   * - THD at 10 MHz, code 31, peak 20% of the input bias
     - each corner
     - -53.0
     - -53.0
     - -45.2
     - at most -40
     - dBc
   * - input noise at 10 MHz, code 31, from .noise
     - each corner
     - 4.60
     - 4.60
     - 4.75
     - at most 15
     - pA/rtHz
   * - power of the macro and its load at code 31
     - typical corner
     - 
     - 0.199
     - 
     - at most 0.4
     - mW
   * - untrimmed code-16 sigma (stretch)
     - 20 mismatch samples, typical corner
     - 
     - 0.290
     - 
     - at most 0.3
     - dB
   * - bandwidth at code 31, extracted (stretch)
     - -40 and 105 C at each corner
     - 480.7
     - 
     - 705.0
     - at least 600
     - MHz
   * - peaking of the input loop, codes 0 and 31
     - -40 and 105 C at each corner
     - 0.189
     - 
     - 0.639
     - at most 1
     - dB
   * - whole circuit, range of codes 0 to 31 from the pins, untrimmed
     - 10 us supply ramp, typical corner
     - 
     - 14.03
     - 
     - at least 12
     - dB
   * - whole circuit, smaller step of codes 0 to 16 and 16 to 31
     - 10 us supply ramp, each corner
     - 5.82
     - 6.67
     - 6.67
     - at least 4
     - dB
   * - start-up after the supply ramp, every self-biased loop
     - 1 and 10 us ramps, each corner
     - 0.03
     - 2.51
     - 3.73
     - at most 20
     - us
   * - phase margin of the midpoint buffer loop
     - -40 and 105 C at each corner
     - 117.6
     - 
     - 122.8
     - at least 60
     - deg
   * - model against transistors, largest gain difference
     - each corner
     - 0.024
     - 0.024
     - 0.040
     - at most 0.3
     - dB

The 600 MHz stretch row is missed (480.7 MHz at ss and 105 C), as the
plan expected.  The input node's capacitance, set by the pair's overlap,
limits it, and the levers tried on scratch copies of the design of
commit 64c8310 gave at most 483 MHz at a cost to the gain range or the
input window (design notes, section 5).
The typical start-up figure is the 1 us ramp's.

The same rows under mismatch and at the ends of the operating window are
listed in the table below.  Mismatch rows use fixed seeds, five samples a
corner unless stated.  They bound those samples only.  No trimmed yield
is stated, and trimmed parts outside them fail the code-16 row at 1.08 V
and -40 C at tt and ff.

.. list-table::
   :header-rows: 1
   :widths: 24 38 10 10 10 8

   * - Parameter
     - Conditions
     - Min
     - Max
     - Limit
     - Unit
   * - gain range
     - mismatch at tt, -40, 27 and 105 C
     - 12.65
     - 13.48
     - at least 12
     - dB
   * - gain range
     - mismatch at ss and ff, -40 and 105 C
     - 12.20
     - 13.83
     - at least 12
     - dB
   * - gain range
     - ICONST 9 and 11 uA, -40 and 105 C, each corner
     - 12.47
     - 13.70
     - at least 12
     - dB
   * - gain range
     - input current 36 and 42 uA, -40 and 105 C, each corner
     - 12.40
     - 13.56
     - at least 12
     - dB
   * - gain-law error
     - mismatch at tt, -40, 27 and 105 C
     - 0.094
     - 0.346
     - at most 0.5
     - dB
   * - gain-law error
     - mismatch at ss and ff, -40 and 105 C
     - 0.120
     - 0.387
     - at most 0.5
     - dB
   * - gain-law error
     - ICONST 9 and 11 uA, -40 and 105 C, each corner
     - 0.105
     - 0.334
     - at most 0.5
     - dB
   * - gain-law error
     - input current 36 and 42 uA, -40 and 105 C, each corner
     - 0.099
     - 0.333
     - at most 0.5
     - dB
   * - code-16 gain
     - mismatch at tt, 1.08 and 1.32 V, -40, 27 and 105 C
     - -0.232
     - 0.048
     - -0.3 to 0.3
     - dB
   * - code-16 gain
     - mismatch at ss and ff, 1.08 and 1.32 V, -40 and 105 C
     - -0.236
     - 0.116
     - -0.3 to 0.3
     - dB
   * - code-16 gain
     - planted two-sigma M1/M2 offset, 1.08 and 1.32 V, -40 and 105 C, each corner
     - -0.175
     - 0.113
     - -0.3 to 0.3
     - dB
   * - code-16 gain
     - ss MOS with bcs and ff MOS with wcs passives, ICONST 9 and 11 uA,
       input current 36 and 42 uA, 1.08 and 1.32 V, -40 and 105 C
       (``make crossings``, commit a918d4e, drawn cells extracted)
     - -0.235
     - 0.135
     - -0.3 to 0.3
     - dB
   * - bandwidth at code 31, extracted
     - input current 36 and 42 uA, -40 and 105 C, each corner
     - 444.3
     - 723.9
     - at least 400
     - MHz
   * - bandwidth, lowest of codes 0, 8, 16, 24 and 31, extracted
     - input current 36 and 42 uA, ss, 1.08 V, 105 C
     - 430.1
     - 489.3
     - at least 400
     - MHz
   * - highest input pin voltage, codes 0, 16 and 31
     - 20 mismatch samples, input current 42 uA, ss, 105 C
     - 0.846
     - 0.8999
     - at most 0.90
     - V

The -3 dB frequency falls with the output current, so code 0 is the
narrowest code at every point, and the peaking of the input loop is
largest at codes 16 and 24.  The table below gives the bandwidth at five
codes and the largest peaking of the five at both ends of the
input-current window, from ``make bandwidth`` (``doc/bandwidth.txt``,
which also holds 40 uA) on commit d8330eb, drawn cells
extracted.  Each row keeps the process, passives and supply of its
corner and sets its own temperature.  The project row
``bandwidth_all_codes`` holds the lowest of the five codes at 400 MHz or
more at ss, 1.08 V and 105 C with 36 and 42 uA.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Process, supply, temperature, input (MHz, peaking dB)
     - code 0
     - code 8
     - code 16
     - code 24
     - code 31
     - peaking
   * - tt, 1.20 V, -40 C, 36 uA
     - 618.0
     - 656.1
     - 669.8
     - 667.0
     - 649.4
     - 0.37
   * - tt, 1.20 V, -40 C, 42 uA
     - 685.0
     - 725.9
     - 739.1
     - 735.5
     - 708.9
     - 0.34
   * - tt, 1.20 V, 27 C, 36 uA
     - 524.1
     - 557.3
     - 569.6
     - 566.0
     - 547.5
     - 0.39
   * - tt, 1.20 V, 27 C, 42 uA
     - 587.4
     - 624.0
     - 636.6
     - 631.4
     - 605.3
     - 0.36
   * - tt, 1.20 V, 105 C, 36 uA
     - 435.5
     - 462.6
     - 472.5
     - 468.0
     - 450.1
     - 0.39
   * - tt, 1.20 V, 105 C, 42 uA
     - 493.0
     - 523.1
     - 533.4
     - 527.1
     - 502.7
     - 0.37
   * - ss, 1.08 V, -40 C, 36 uA
     - 622.5
     - 659.2
     - 672.8
     - 671.4
     - 660.1
     - 0.64
   * - ss, 1.08 V, -40 C, 42 uA
     - 694.4
     - 731.5
     - 743.2
     - 740.5
     - 718.6
     - 0.57
   * - ss, 1.08 V, 27 C, 36 uA
     - 519.6
     - 553.0
     - 566.0
     - 563.2
     - 549.1
     - 0.67
   * - ss, 1.08 V, 27 C, 42 uA
     - 587.7
     - 622.9
     - 634.7
     - 629.9
     - 607.1
     - 0.62
   * - ss, 1.08 V, 105 C, 36 uA
     - 428.2
     - 455.1
     - 465.3
     - 461.6
     - 446.2
     - 0.66
   * - ss, 1.08 V, 105 C, 42 uA
     - 489.3
     - 518.3
     - 528.2
     - 522.1
     - 499.1
     - 0.63
   * - ff, 1.32 V, -40 C, 36 uA
     - 635.5
     - 679.2
     - 695.4
     - 693.6
     - 664.0
     - 0.20
   * - ff, 1.32 V, -40 C, 42 uA
     - 705.9
     - 750.8
     - 766.2
     - 763.8
     - 723.9
     - 0.18
   * - ff, 1.32 V, 27 C, 36 uA
     - 540.2
     - 578.0
     - 592.4
     - 589.3
     - 564.2
     - 0.21
   * - ff, 1.32 V, 27 C, 42 uA
     - 606.5
     - 645.6
     - 659.6
     - 655.3
     - 622.9
     - 0.19
   * - ff, 1.32 V, 105 C, 36 uA
     - 442.0
     - 476.4
     - 487.2
     - 483.2
     - 461.4
     - 0.21
   * - ff, 1.32 V, 105 C, 42 uA
     - 503.2
     - 537.4
     - 548.3
     - 542.8
     - 515.4
     - 0.20

The gain's dependence on the supply is given in the table below from the
``supply`` bench, which trims the part, reads code 31 at 1.08, 1.20 and
1.32 V at the corner's temperature, and then steps the supply by 60 mV
with a 100 ns edge, up and back 5 us later, with a 20 MHz tone of 10% of
the bias on.  The tone's amplitude is fitted period by period, and the
settling time runs from the start of the step until the amplitude stays
within 0.05 dB of its settled value.  The figures come from ``make
plots`` on commit ae69a41 (``doc/curves.txt``), drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at code 31
     - tt_1v20_27c
     - ss_1v08_m40c
     - ff_1v32_105c
   * - supply sensitivity, 1.08 to 1.32 V (dB/V)
     - 0.91
     - 1.22
     - 0.67
   * - gain change for a 60 mV step (dB)
     - 0.054
     - 0.083
     - 0.037
   * - largest excursion after the step up (dB)
     - 0.19
     - 0.15
     - 0.22
   * - largest excursion after the step down (dB)
     - 0.20
     - 0.19
     - 0.21
   * - settling within 0.05 dB, step up (us)
     - 1.15
     - 1.10
     - 1.15
   * - settling within 0.05 dB, step down (us)
     - 1.15
     - 1.10
     - 1.15

After a step up at tt the gain follows the supply within the edge, then
rises by up to 0.17 dB about 0.6 us after the step and decays to its new
value with a time constant of about 0.5 us.  The slow part was not traced
to a block.  The largest excursions in the table include the periods
within the 100 ns edge, where the fit also takes in the output's own
ramp.  The code-16 rows hold over the whole supply range, and a supply
that moves by 60 mV within a microsecond moves the gain by up to about
0.2 dB for about 1 us.

The curves below are drawn by ``make plots`` (``scripts/plots.py``) on
commit ae69a41, with the quad, the DAC array and the buffer extracted
and the other cells as schematics, and ``doc/curves.txt`` holds the
numbers behind each of them.  The first shows the trimmed gain law at the
three corners with each line's distance from its best fit.

.. image:: gain_law.png

The current gain against frequency at codes 0 and 31 is shown next at
ss and 1.08 V, the corner of the lowest bandwidth, at both temperature
ends.

.. image:: ac_response.png

THD at 10 MHz and code 31 rises with the input amplitude as shown below.
The specification's point is a peak of 20% of the bias, and at ss the
curve passes -40 dBc between 30% (-40.7 dBc) and 40% (-38.3 dBc).

.. image:: thd_amplitude.png

The input-referred noise density at code 31 comes from .noise, because
ngspice's devices are silent in a transient.  It is about 4 to
5 pA/rtHz from 10 to 300 MHz.  It rises below about 3 MHz, to about
300 pA/rtHz at 1 kHz, and above 500 MHz, where the gain rolls off.

.. image:: noise_spectrum.png

The 20 MHz tone's amplitude through the supply steps of the table above
is drawn below.

.. image:: supply_step.png

5. Trim procedure and codes
===========================

The trim runs once per part at 27 C and 1.2 V and measures the gain at
codes 0 and 31 only.  ``python/hamvari/trim.py`` holds the procedure,
which serves both the transistors and the behavioural model.

1. Load TS = TC = 8 and measure the gains G0 and G31.
2. Solve TS for a range of 13.3 dB from the nominal 2.5% a code, rounded
   up, and load it.  The target sits 0.3 dB above 13 dB, because the
   trimmed range falls by up to 1 dB from 27 C to -40 C at slow process.
3. Measure again and correct TS with the part's own range per code.
4. Solve TC so that code 16 of the line through codes 0 and 31, plus a
   first-pass bow of 0.13 dB, sits at 0 dB, load it (TC = 9 where this
   leaves TC at 8) and measure.
5. Take the bow from the part's own curvature: the range's change between
   TC = 8 and the loaded TC, over the chord's shift at code 16, gives a
   bow of 0.186 dB less 0.44 times that ratio.  Correct TC with the
   part's own step and this bow.

The procedure takes four measurements at most.  The bow's line was fitted
by ``make bow-fit`` (``doc/bow_fit.txt``, commit 73e57c0, drawn cells
extracted) at 27 C and 1.2 V over the three corners of section 4 and the
four crossings of MOS and passives (ss MOS with bcs passives, ff MOS with
wcs passives, sf and fs), on the nominal part at ICONST of 9, 10 and
11 uA against input currents of 36, 40 and 42 uA, and on twelve mismatch
samples a corner of a draw that no sign-off row uses.  Over those 147
parts it predicts the bow within 0.043 dB rms and 0.091 dB at worst.

A code outside 0 to 15 is clamped and reported.  The trim codes that the
20 fixed-seed mismatch instances of ``make trim`` took (``doc/trim.txt``,
commit d429e13, drawn cells extracted, with the fixed bow) spread from 3
to 11 for TS and from 1 to 11 for TC, and none was clamped.  The
histograms below come from the behavioural model's 10,000 trimmed
mismatch draws a corner (``make model`` on commit 8f01918,
``doc/model_records.txt``, also with the fixed bow).  Neither record has
been run again since the bow was taken from the curvature.

.. image:: trim_histogram.png

6. Control registers
====================

hamvari_ctrl (``rtl/hamvari_ctrl.sv``) holds the three codes that drive
the macro's digital pins.  Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - register clock, 100 MHz at most
   * - rst_n
     - in
     - asynchronous reset, active low: d = 16, ts = 8, tc = 8
   * - gain[4:0], gain_load
     - in
     - d takes gain on a clock edge with gain_load high
   * - gain_up, gain_down
     - in
     - d steps by one code on a clock edge, saturating at 0 and 31
   * - trim_slope[3:0], trim_centre[3:0], trim_load
     - in
     - ts and tc take the trim codes on a clock edge with trim_load high
   * - d[4:0], ts[3:0], tc[3:0]
     - out
     - register outputs to the macro's D, TS and TC pins

A load and a step in the same cycle give the load, because a load is a
deliberate write that a step of the AGC loop must not disturb.  Up and
down together hold the code.  Steps saturate rather than wrap, because a
wrap from 31 to 0 inside the AGC loop would be a 13 dB jump.  The reset
value is the trim's starting point and puts the macro at 0 dB, so the
macro sits at code 16 with mid-scale trims from the moment the supply
rises.

The registers are verified and implemented by three command benches of
``signoff/hamvari.toml``, whose figures in the CI run of section 4 are
given in the table below.  The self-checking bench
(``benches/logic/hamvari_ctrl_tb.sv``) runs the RTL in Icarus beside a
reference model of the registers with random and directed loads, steps
at both ends, loads and steps in the same cycle and resets in mid-run.
The reset test (``benches/logic/hamvari_ctrl_reset_tb.sv``) asserts
rst_n at time zero and in mid-run with every other input unknown or
random and counts the output bits that are unknown.  The flow script
(``flow/run_flow.py``) takes the RTL through the kit's stock OpenROAD
flow for ihp-sg13g2 with a 10 ns clock, 3 ns input and output budgets and
a derate of 5% early and late, and times the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners of the standard-cell library together.

.. list-table::
   :header-rows: 1
   :widths: 50 15 20 15

   * - Figure
     - Value
     - Limit
     - Unit
   * - mismatches against the reference model
     - 0
     - at most 0
     -
   * - comparisons of all 13 outputs
     - 8849
     - at least 1000
     -
   * - unknown output bits after reset
     - 0
     - at most 0
     -
   * - output bits examined after reset
     - 741
     - at least 13
     -
   * - routing DRC, antenna, slew, capacitance, fanout and timing violations
     - 0
     - at most 0
     -
   * - worst setup slack, slow corner, 5% derate
     - 4.619
     - at least 0
     - ns
   * - worst hold slack, fast corner, 5% derate
     - 0.114
     - at least 0
     - ns
   * - derate applied early and late
     - 5
     - at least 5
     - %

The routed block is 102.5 um square (10,512 um^2) with 149 standard
cells, of which 13 are flip-flops and 67 are buffers of the flow's
repair.  Among them are a buffer on each input and output port and 28
hold buffers, which the 0 ns minimum input delay against the clock
tree's own delay brings in.
The flow's own power estimate at its default activity is 0.16 mW at a
free-running 100 MHz clock.  The clock only needs to run for a load or a
step.

In the whole-circuit transient of section 4 the registers run in Icarus
through ``d_cosim`` with a 100 MHz clock of the digital domain, drive the
macro's pins through the output bridges at the corner's supply with
100 ps edges and 1 kOhm, and hold code 16 with mid-scale trims from time
zero until their reset is released after the supply ramp.

7. Drawn cells
==============

The quad, the cascode cell, the DAC's unit array with its resistor pair
and the buffer are drawn by one klayout.db script each under ``layout/``
from the kit's own PCells, and every row of the macro simulates their
capacitance extraction.  The quad is a common-centroid pair of rows,
A B B A over B A A B, with a dummy unit at each end.  In the cascode cell
MC1 and MC2 are drawn alike side by side, each in its own isolbox with a
p+ tie to its source, and D1 and D2, and IN and OUT, leave by equal
wires.  The extraction has no isolbox device, so the two wells are
instanced at their drawn size (5.90 um by 16.47 um) one level up, and
``make kit-lvs`` checks them with the kit's own LVS.  The DAC's 32 units
are placed so that every bit's units share the array's centre, inside a
ring of dummy units, and RP and RN are interdigitated with a dummy
segment at each end.  The buffer's input pair and mirror are each drawn
as D A B B A D.  The table below holds each cell's figures from its own
configuration in the CI run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 16 14 30

   * - Cell
     - Size (um)
     - DRC
     - LVS
     - Extracted wiring (fF)
     - Own row
   * - hamvari_quad
     - 26.84 x 7.72
     - 0 errors
     - 12 devices, 4 ports
     - 39.4
     - gate capacitance 179.2 to 180.5 fF (at most 200)
   * - hamvari_dac
     - 99.55 x 86.43
     - 0 errors
     - 147 devices, 16 ports
     - 929.9
     - mid-scale INL -0.132 to -0.005 LSB (within 0.5)
   * - hamvari_ota
     - 37.08 x 49.03
     - 0 errors
     - 22 devices, 6 ports
     - 88.1
     - offset -1.87 to 2.71 mV (within 30)

The reference and the DAC's bias chain stay schematics with the kit's
wire loads.  The reference has a configuration of its own
with one row, its start-up alone within 5 us (1.56 us at ss and -40 C
with a 1 us ramp in the same CI run).  Two of the kit's rules are also
measured by the layout scripts.  The largest distance from N+ outside a
well to a substrate tie is 3.0 um in the quad and 12.0 um in the buffer,
against 20 um (LU.b), and the DAC has no N+ outside a well.  The smallest
space beside a wide Metal1 line is 0.570, 0.655 and 0.770 um against
0.22 um, and no cell has a wide line on Metal2 to Metal5 or TopMetal2.

.. image:: layout_hamvari_quad.png

.. image:: layout_hamvari_cascode.png

.. image:: layout_hamvari_dac.png

.. image:: layout_hamvari_ota.png

8. Verification state
=====================

``.ci/run`` draws the cells, runs the main job (``make``) and then ``make
check``, which runs the pytest suite, the kit's own LVS of the cascode
cell (``make kit-lvs``) and ``signoff run`` on each configuration in
``signoff/``.  The verdicts of the clean-clone CI run of commit 8494cbc
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 48 20

   * - Configuration
     - Kind
     - Checks
     - Verdict
   * - hamvari
     - models
     - 35 rows on the whole macro, its blocks, the model, the logic and the flow, the lock, 2 planted faults
     - SIGNOFF PASS
   * - hamvari_quad
     - analog
     - DRC, LVS, extraction, gate capacitance, 1 planted fault
     - SIGNOFF PASS
   * - hamvari_cascode
     - analog
     - DRC, LVS, extraction, capacitance on D2
     - SIGNOFF PASS
   * - hamvari_dac
     - analog
     - DRC, LVS, extraction, mid-scale INL
     - SIGNOFF PASS
   * - hamvari_ota
     - analog
     - DRC, LVS, extraction, offset
     - SIGNOFF PASS
   * - hamvari_ref
     - models
     - start-up of the reference alone, 1 planted fault
     - SIGNOFF PASS

That run had the machine's 8 cores to itself and took 2095 s for the
whole of ``.ci/run``, against the 30 minutes that CI aims at.  Its spec
check took 1643 s and its planted faults 224 s.  The whole-circuit
``tran`` bench, with the registers in Icarus through ``d_cosim``, took
the times in the table below (from each run folder's first and last
file), each in one ngspice thread beside the other runs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Supply ramp
     - tt_1v20_27c (s)
     - ss_1v08_m40c (s)
     - ff_1v32_105c (s)
   * - 1 us
     - 332
     - 349
     - 298
   * - 10 us
     - 344
     - 371
     - 345

The clean-clone CI run of commit 4f2c081, before the cascode cell was
drawn, took 1760 s, and that of commit 60fe5d6 took 1590 s with
``tran`` runs of 316 to 332 s.  The one of commit 897fa8b, with the
cascode drawn, took 3623 s, because every operating point of the
after-trim benches needed gmin stepping until the deep n-wells were
given a starting point (design notes, section 3).  At ss and ff the
after-trim runs still take gmin stepping at most codes: the 32 codes of
a ``gainlaw`` run took 30 s at tt and 27 C against 126 s at ss and
-40 C in the run of commit 8cf1c2a.

Four deliberate test bugs are kept as patches in ``tests/faults/``, and
``signoff run`` applies each to a copy of the project and requires the
named check to fail there.  Each was caught in the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 47 25

   * - Patch
     - Slip
     - Check that fails
   * - quad_m1_unit_on_d2
     - one M1 unit of the quad's layout script drains into D2
     - LVS of hamvari_quad
   * - ref_no_core_kick
     - the reference's start-up device has its gate on NGATE
     - ref_startup of hamvari_ref
   * - dac_d1_drivers_crossed
     - the drivers of gain bit D1 are crossed in the DAC's bias chain
     - model_agreement
   * - ctrl_tc_outside_reset
     - tc of hamvari_ctrl is left out of the reset
     - reset_unknown

``signoff/pending`` holds three items.  ``headroom-tc-ends``: ``make
headroom`` (commit 8cf1c2a, drawn cells extracted) finds MC1 7.2 mV below its saturation voltage at code 0 at ff
and 105 C (41.3 mV below with TC = 0), and the DAC unit of bit 0 3.5 mV
below at ss and 105 C with code 31 and TC = 15.  Three recorded attempts
(design notes, section 5) found no room for both within VIN's 0.90 V
ceiling at ss and the bandwidth's cascode width, and no row fails there.
``cascode-well-lvs`` is the link from the deep n-wells to their tubs,
which neither LVS checks (below).  ``crossing-range-ss-bcs``: at ss MOS
with bcs passives, outside the lock's corners, ``make crossings``
(commit a918d4e, drawn cells extracted) reads the gain range of mismatch
sample 1 at 11.997 dB at -40 C, and no attempt has been made on it
yet.  The 600 MHz stretch row is missed, as
section 4 says.

Some checks are not run, and they are listed here with their reasons.

* The drawn cells' DRC runs without the antenna and density rules, and
  their own rows simulate no mismatch.  The macro's rows carry the
  mismatch.
* Signoff's LVS of hamvari_cascode does not see the isolated wells,
  because Magic has no isolbox device.  The kit's KLayout LVS (``make
  kit-lvs``) extracts them and their size is held to the simulated
  wells, but the installed deck never joins the nBuLay tub to the n-well
  ring, so the link from DNW1 and DNW2 to the tubs is checked by neither
  LVS.  The item is listed in ``signoff/pending``.
* The OpenROAD flow's KLayout DRC is not run on hamvari_ctrl, because on
  the bare block it reports only the whole-chip density rules, and the
  flow's ``make lvs`` fails as installed.  The routed block's violations
  are read from the flow's own routing and timing reports.
* Two synthetic cases of ``tests/test_trim.py`` on one strongly concave
  part are listed misses, which pytest reports as expected failures.
  That part's bow holds its value as TC moves, while the trim takes
  0.025 dB a TC code off it, so at TC = 11 the trim aims 0.075 dB high,
  and code 16 lands 0.132 dB from its aim against the 0.116 dB that the
  cases allow.
* Records too long for CI are make targets whose results are kept in
  ``doc/``: ``make trim`` (commit d429e13, no instance missed a limit),
  ``make crossings`` (commit a918d4e, one miss, listed above), ``make
  model``
  (commit 8f01918, block runs of 7f8f935), ``make plots`` (commit
  ae69a41), ``make bandwidth`` (commit d8330eb), ``make bow-fit``
  (commit 73e57c0) and ``make headroom`` (commit 8cf1c2a).  ``make
  trim``, ``make model`` and ``make plots`` were not run again with the
  cascode drawn or with the trim's bow taken from the curvature.
