=====================
Hamvari design review
=====================

1. Findings
===========

The plan was reviewed before any circuit existed, and again by reading the
plan and the specification a second time.  Each finding that held for the
plan is kept in the table below, with the answer in the design and the test
or run that covers it.  Severity is that of the failing case on the plan as
it was reviewed.  Figures in the failing-case column are hand analysis of
the plan, not simulations.  Figures in the fix column are from the schematic: core
capacitances from ``make core``, margins from ``make headroom``, the
bandwidth and the mismatch rows from the clean-clone CI run of
2026-12-25, and the 0.37 dB drift of a constant skew from an earlier
``signoff sim`` run of the ``gainlaw`` bench at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Code 31 at 105 C with M1 and M2 at 16 um^2 puts 0.3 to 0.45 pF on
       the gate node, so the input pole and the -3 dB frequency fall below
       400 MHz.
     - serious
     - M1 and M2 at W L = 10.4 um^2 (eight 20 um units at L = 0.13 um),
       wider than the plan's 5.2 um^2 to keep the pair near weak
       inversion; MC1 and MC2 at 80 um, with a 100 fF cap on D1 that
       sets the input loop's second pole.  The core bench measures 162
       to 181 fF on G and 113 to 115 fF on IN over the three corners and
       both temperature ends, and the bandwidth at code 31 is 430 MHz
       at worst on the schematic.
     - ``core`` bench (``make core``), ``bandwidth`` row at -40 and 105 C
   * - R2
     - Code 31 at ss 1.08 V: MC2's body effect, its full current and the
       DAC compliance overflow the gate stack, so the DAC units leave
       saturation and the range compresses.
     - serious
     - MC1 and MC2 in isolboxes with the bulk on the source, weak-inversion
       PMOS DAC units, and a VDS0 law of 0.316 V cold to 0.359 V hot.
       The DAC unit of bit 0 keeps 41 mV at ss 105 C and code 31, and
       1 mV with TC = 15, which is listed as open.
     - ``gain_range`` and ``gain_law_error`` rows at ss 1.08 V, -40 and
       105 C; ``make headroom``
   * - R3
     - Code 16 at ss 1.08 V 105 C drifts by the source division, VIN, the
       supply through MC2 and the TC rounding, giving -0.31 dB before
       mismatch.
     - serious
     - A fixed code-16 skew sized on the measured division, TC centred on
       mismatch with steps near 0.2 dB, MC length 0.2 um.
     - ``code16_gain`` over nine supply and temperature points at every
       corner, ``code16_gain_mismatch``
   * - R4
     - The 27 C trim at tt clamps TS at 15 because the gain law was
       written without the source gain and MC2's VGS growth.
     - serious
     - Iu R is set from the measured slope of the real core (dB per volt
       of VC through the cascodes), with TS centred on it.
     - every after-trim bench prints ``trim_ts`` and ``trim_tc``;
       ``gain_range`` at every corner; the trim solver's pytest cases
   * - R5
     - The PTAT and constant blend fitted at a fixed VDS loses range at
       ff 105 C, because alpha falls along the rising VDS0.
     - moderate
     - The blend is fitted to the slope measured along the VDS0 law.
     - ``gain_range`` at -40, 27 and 105 C at every corner
   * - R6
     - A start-up time taken from a run that also steps codes can never
       settle, and a reference held in a false state passes against its
       own value.
     - moderate
     - The tran bench settles at code 16 with no signal and compares the
       reference current with the same deck's operating point.
     - ``startup`` row, ramps of 1 and 10 us at every corner
   * - R7
     - VGS1 spreads 0.11 V from ss to ff, so VIN leaves the planned window.
     - moderate
     - Input window of 0.65 to 0.90 V, with a PTAT level shift that
       cancels most of VGS1's temperature drift.
     - ``make headroom`` prints VIN at every corner and at the crossings
   * - S1
     - A 2-sigma centre trim adds its VC shift at every code, which the
       gate-stack and lowest-VDS budgets did not reserve.
     - serious
     - The stack is checked with the trim codes loaded, and the project
       adds mismatch runs of all codes at ss and ff at both temperature
       ends; they pass.  With TC at its ends, MC1 at code 0 when hot and
       the top DAC unit at ss 105 C lose their saturation margin, and
       both stay listed as open.
     - project rows ``gain_law_error_mismatch_corners`` and
       ``gain_range_mismatch_corners`` at ss and ff, -40 and 105 C;
       ``make headroom``
   * - S2
     - A one-pass trim with nominal step sizes leaves up to 0.28 dB at
       code 16 on a part with a smaller TC step.
     - serious
     - The trim measures codes 0 and 31 again with the first-pass codes
       loaded and corrects TC with the observed step.
     - the refine case of the trim solver's pytest cases; project row
       ``code16_gain_mismatch_corners`` at ss and ff
   * - S3
     - The code-16 budget counted half of the TC rounding, and the PTAT
       skew law falls short of the division's drift.
     - serious
     - TC steps of about 0.2 dB.  The skew was first made from the
       constant current, and code 16 then fell by 0.37 dB from -40 to
       105 C at ss, so it is now PTAT.  The trim allows for the law's bow
       at code 16 and corrects TS and TC each with the step that the part
       shows.
     - ``code16_gain`` and ``code16_gain_mismatch``
   * - S4
     - The reference has no constant current, so a PTAT VDS0 drop rises
       62% over temperature instead of 22%.
     - serious
     - hamvari_ref takes the ICONST pin and forms VDS0 from a constant
       share and a PTAT share.
     - ``make headroom``; ``gain_range`` at both temperature ends
   * - S5
     - The isolated p-well of each cascode adds its junction to the deep
       n-well on D1 and D2, and no budget lists it.
     - moderate
     - The kit's isolbox is instantiated on D1 and D2 at the size of each
       cascode's well (14 um by 10 um), so every schematic run carries
       it.
     - ``bandwidth`` and ``core_peaking`` rows

2. Review of the first built circuit
====================================

The first whole circuit was reviewed again by reading its netlists, benches
and notes, and two crossings were simulated for it.  The findings are in the
table below.  The failing cases are the review's hand analysis, except where
a run is named.  The fixes were checked on the drawn and extracted core with
``signoff sim`` of the named benches, in the runs of 2026-12-25 recorded in
``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R8
     - A part with a two-sigma M1/M2 offset is trimmed at 27 C.  The
       offset in dB grows as 1/T, but a constant centre-trim current gives
       a correction that is almost flat over temperature, so up to a
       quarter of the offset returns at -40 C and 105 C.  With TC rounding,
       the bow and the supply term the code-16 error could reach 0.44 dB.
     - serious
     - The centre-trim cell current follows the offset.  It is half of
       1.44 Ic less 0.64 Ip, which reads 0.45, 0.41 and 0.37 uA at -40, 27
       and 105 C (tt operating point).  The trim also models how the
       law's bow at code 16 shrinks as TC moves VC (0.025 dB a code).  The
       offset part reads -0.255 to +0.022 dB over both temperature ends
       and both supply ends at all three corners (``signoff sim`` of
       ``code16_offset`` at each corner, quad, DAC array and buffer
       extracted).  It sits below 0 dB at both temperature ends, so its
       worst point, tt 105 C 1.08 V, lies 0.005 dB outside the 0.25 dB
       design target and inside the row's 0.3 dB.  The untrimmed
       code-16 sigma (stretch row) read 0.302 dB at tt over 20 samples in
       the clean-clone CI runs of commits 3747a82 and 7915aef, against
       0.38 dB before the R8 and R9 repairs, and 0.297 dB, inside the
       stretch row's 0.3 dB, in that of commit 18c13f3 after the DAC's
       sinks were enlarged.
     - project row ``code16_gain_offset`` (planted +3.42 mV on every unit
       of M2 in the bench's own runs); ``make trim``
   * - R9
     - VDS0 is ICONST times the absolute rppd, copied by one small sink
       from a ten-unit diode (about 10 mV sigma), and no run crosses the
       slow and fast MOS corners with the other resistor corner.
     - serious
     - The VDS0 sink is a two-by-two stack of the VBC unit (four times the
       area).  The replica keeps MC1's current density (6.25 um at 5 uA),
       because a wider one would shift D1 against D2.  The macro accepts
       ICONST within 10% of 10 uA, and the gain law meets its rows at both
       ends of that tolerance.  The crossings are run by ``make
       crossings``.  Over 20 samples at ff -40 C VDS0 itself spread by
       19 mV, but VMID, on which D1 and D2 ride, spread from 24 mV below
       to 26 mV above VREF, from the mismatch of the DAC's sinks against
       its units; each sink is now four times the area and their diode
       eight times, and VMID sits 0 to 21 mV above VREF (scratch
       ``signoff sim`` runs of ``gainlaw``, drawn cells extracted;
       design notes, section 3).
     - project rows ``gain_range_iconst`` and ``gain_law_error_iconst``
       (9 and 11 uA, -40 and 105 C, every corner); ``make crossings``
   * - R10
     - VIN reaches 0.871 V at ss 1.08 V 105 C code 31, and the level
       shift's mismatch puts some parts above the 0.90 V ceiling of the
       input window, while the benches accepted VIN up to 1.10 V.
     - serious
     - Every after-trim run fails outside the input window of 0.65 to
       0.90 V.  Over 20 seeds at ss 1.08 V 105 C the highest VIN is
       0.8917 V in the clean-clone CI run of commit 18c13f3; the
       0.895 V (sigma 11.8 mV) given here before came from an earlier
       state of the design.  The level-shift sink was not enlarged,
       because its drains sit on G, whose capacitance sets the bandwidth.
     - project row ``input_voltage`` (20 seeds, after trim)
   * - R11
     - The start-up figure probed only the beta multiplier's branch, so a
       VREF loop held in its zero state would still pass.
     - moderate
     - The tran bench reads the VBN branch, VREF and VMID, and
       ``settle_us`` is the slowest of the three.  VMID is the slowest,
       3.25 us at ss -40 C with the 1 us ramp in the clean-clone CI run
       of commit 7915aef.  The ``startup`` row read 3.01 us in that of
       commit 18c13f3.
     - ``startup`` row at both ramps; the reference's own start-up row
       (``signoff/hamvari_ref.toml``), which catches the planted fault
       ``ref_no_core_kick``
   * - R12
     - The stability deck had no node sets and no operating-point check,
       so a phase margin could be printed for a false state of the
       isolated wells.
     - moderate
     - The deck sets the nodes as the other benches do and quits with an
       error when VREF leaves 0.4 to 0.9 V, VDS0 leaves 0.2 to 0.5 V or
       VMID is more than 40 mV from VREF.
     - ``buffer_stability`` row, ff 1.32 V 105 C among its points

3. Review before the model and the control logic
================================================

The drawn core was reviewed again before the behavioural model and the
control logic were built, because both attach to what is now drawn.  The
failing cases below are the review's hand computations on the trimmed gain
tables of a clean-clone CI run, and its timing of two small decks.  The
model's figures in the fix column come from ``signoff sim`` of the
``model`` bench at the three locked corners, with the quad, the DAC array
and the buffer simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R13
     - A model built from the core bench's figures is straight, because
       its slope is the central difference of VC = +-0.2 V, and the bench
       biases the drains from a typed-in VDS0 law 9 to 12 mV above the
       circuit's own.  Against the trimmed table at ss 1.08 V -40 C that
       law is 0.50 dB off at code 0, and codes 0 to 2 and 30 to 31 lie
       outside the sweep.  The bench's capacitance probes name schematic
       devices that the extracted quad does not have.
     - serious
     - The model's law is a sweep of VC from -0.40 to +0.40 V in 20 mV
       steps through the real cascodes, about the common mode of the
       cascode gates that the control path gives at the corner, and a
       second sweep 10 mV lower gives the gain's slope against that
       common mode.  The DAC is fitted at codes 0, 16 and 31 and carries
       the common mode's sag with the code.  The model is evaluated at the
       transistors' own trim codes, and node capacitances come from an AC
       admittance matrix of the core's nodes.  ``core.sp`` reads its
       capacitances the same way and runs on the extraction.  The model
       agrees with the transistors within 0.023 to 0.040 dB at the three
       corners.
     - ``model_agreement`` at every corner; the model's pytest cases with
       a known law and a known pole pair
   * - R14
     - A DAC unit left out of a bit does not reach ``model_agreement``,
       because every row simulates the DAC array from its extraction, and
       one MSB unit moves a model read at codes 0 and 31 by only 0.2 dB.
     - serious
     - The planted fault crosses the drivers of gain bit D1 in the DAC's
       bias chain, which every row simulates as a schematic.  On a patched
       copy the model bench read 2.9 to 3.1 dB at the three corners.
     - ``[[fault]]`` ``dac_d1_drivers_crossed`` with ``fails =
       "spec:model_agreement"`` in ``signoff/hamvari.toml``
   * - R15
     - A free-running 100 MHz clock fed to the logic as an analog source
       with 100 ps edges multiplies the tran bench's time points by 5.5,
       so each whole-circuit transient grows from about 5 to 28 minutes.
     - serious
     - The clock is an XSPICE ``d_osc`` inside the digital domain, and
       the register inputs are PWL sources with edges only at the reset
       release, the trim load and the three code loads.  The transients
       took 22,846 to 22,857 time points against 22,672 to 22,689 before
       (design notes, section 8).
     - the tran bench's run time in the CI record (datasheet, section 8)
   * - R16
     - ``dac_bridge`` defaults to 1.0 V high and 0.5 V unknown, so at ff
       1.32 V a bit driver draws 6.3 uA and an unknown output reads as 0,
       and before reset the macro sits at code 0 with TS = TC = 0.
     - moderate
     - The output bridges drive the pins at the corner's supply with
       100 ps edges through 1 kOhm, an unknown bit drives half the
       supply, and reset is asserted from time zero.
     - ``startup`` with the logic in the loop, and the tran bench's check
       that every pin sits at a logic level and holds the loaded codes at
       the end of the ramp, after the trim load and in each code window,
       which fails the run otherwise

4. Review before drawing the signal path
========================================

The drawn core was reviewed again before the cascode cell was drawn,
because its isolated wells, its capacitor plates and the benches' probes
all change once every row simulates its extraction.  The failing cases
below are the review's hand computations and a ``signoff sim`` run of the
``ac`` bench at five codes on commit 4f2c081, except R23's, which is a
``signoff sim`` run of the ``code16`` bench on commit d1f0358 with the
drawn cells extracted.  The figures in the fix column come from
``signoff sim`` runs with the cascode cell extracted (design notes,
section 9), and R23's from its ``make crossings`` run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R20
     - At ss, 1.08 V and 105 C with 36 uA in, code 0 reads 359 MHz and
       code 8 393 MHz, so the lower third of the range sits below
       400 MHz, and only code 31 has a row.  Drawing the cascode cell
       adds CLS's Metal5 plate (about 17 fF) on the input node, where
       19 fF cost 4% of the bandwidth, so code 31 would fall near
       388 MHz.
     - serious
     - The cell is drawn first, and the bandwidth is designed on its
       extraction: wells drawn at the size that four 12.5 um fingers
       need, the deep n-wells held at VDD by always-on PMOS feeds, a
       two-unit sink with an eleven-segment RLS that leaves M1 11% more
       current, and CD1 at 170 fF.  The lowest of five codes reads
       428.3 MHz at 36 uA and 489.3 MHz at 42 uA (clean-clone CI run of
       commit 8cf1c2a, cascode extracted).  The smaller sink moved code 16 at -40 C, and
       the trim now takes its bow from the part's curvature.
     - ``bandwidth_all_codes`` at ss, 1.08 V and 105 C with 36 and
       42 uA; ``make bandwidth``; the code-16 rows and ``make bow-fit``
   * - R21
     - Magic's extraction has no isolbox device and puts no capacitance
       on a well, so the 83 fF of each well junction on D1 and D2 would
       leave every simulated netlist.  The netlist's 9 um by 12.5 um box
       cannot hold a 12.5 um finger with its spacings.
     - serious
     - The wells are instanced in ``hamvari_top`` at the drawn size
       (5.90 um by 16.47 um) on D1, D2 and the cell's ports DNW1 and
       DNW2, so every netlist, schematic or extracted, carries them.
       Signoff's LVS matches the cell without them.  The kit's KLayout
       LVS extracts them and ``make kit-lvs`` holds their drawn area and
       perimeter to the simulated size.  Neither LVS checks the link
       from DNW1 and DNW2 to the tubs, which stays listed.
     - ``hamvari_cascode`` analog configuration (DRC, LVS, ``d2_cap``
       row); ``make kit-lvs`` in ``make check``
   * - R22
     - The after-trim benches read the output current from MC2 by name,
       the tran bench the reference current from MLS1, and the headroom
       deck MC1 and MC2, so with the cell extracted every after-trim row,
       the model's agreement and the start-up row stop with a missing
       device.
     - serious
     - The output current is read from the load's own source VIL.  The
       sink's fingers (drain G, gate VBN) and the cascodes' and the DAC
       bit-0 unit's fingers are found in ``$SIGNOFF_NETLIST`` by their
       terminals, and a probe that finds none fails the run.  The
       headroom bench became a command bench and runs on the extraction.
     - every after-trim row, ``startup`` and ``model_agreement`` with the
       cascode cell extracted; pytest cases on an extracted cascode
   * - R23
     - Trimmed code 16 reads -0.344 dB at ff MOS, wcs passives, 1.08 V,
       -40 C, 11 uA ICONST, 36 uA in.
     - moderate
     - Bow line refitted over crossings and window ends: -0.235 dB.
     - ``code16_gain_crossings`` (``make crossings``, commit a918d4e,
       extracted)
   * - R24
     - Section 3 left the sources' DC returns unstated, and the mismatch
       table read as bounds of every trimmed part.
     - minor
     - Returns named as Norton sources; the table bounds its fixed samples
       only.
     - datasheet, sections 3 and 4; README, section 4
