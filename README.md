# Hamvari

Hamvari is a linear-in-dB variable-gain current amplifier for the AGC path of an optical-link receiver, placed between the TIA's current output and the slicer. It gives 13 dB of gain in 32 steps of 0.42 dB after a two-point production trim, on IHP SG13G2 with sg13_lv MOS devices, a 1.08 to 1.32 V supply and -40 to 105 C.

The gain element is the all-NMOS tunable-gain cascode mirror of H. Faraji Baghtash, "A 0.9 V, High-Speed, Low-Power Tunable Gain Current Mirror" (Section II). The mirror pair M1/M2 runs near weak inversion at L = 0.13 um. A differential voltage on the gates of the cascodes MC1/MC2 moves the two drains' VDS in opposite directions, and drain-induced barrier lowering turns that into a mirror ratio exp(2 alpha VC), with no extra device in the signal path.

## 1 Block diagram

```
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
                        +-----------------+   common-centroid quad, L = 0.13 um
                                 VSS

  D[4:0], TS[3:0], TC[3:0] ---> hamvari_dac_bias, hamvari_dac ---> VCP, VCN about VMID
  ICONST ---> hamvari_ref ---> VBN, VBC, VREF ---> hamvari_ota (unity gain) ---> VMID
```

The table below lists the leaf cells. Each is one hand-written ngspice subcircuit in `cells/`, except `hamvari_dac.spice` and `hamvari_dac_bias.spice`, which `cells/gen_hamvari_dac.py` and `cells/gen_hamvari_dac_bias.py` write from their device tables. The quad, the DAC array and the buffer are drawn (section 3) and simulated from their extraction in every row; hamvari_cascode stays a schematic, because Magic cannot extract the kit's isolbox, and the reference and the DAC's bias chain stay schematics with the kit's wire loads.

| Cell | Contents |
|---|---|
| hamvari_quad | M1 and M2, eight 20 um units at L = 0.13 um in a common-centroid quad with dummies |
| hamvari_cascode | MC1 and MC2 (50 um, L = 0.2 um) in isolated p-wells with bulk on source, the input loop's compensation cap on D1, level shift RLS with CLS (2.7 pF), the PTAT sink ILS |
| hamvari_dac | the drawn array: 32 PMOS unit sources with their steering switches and the rppd pair RP, RN to VMID |
| hamvari_dac_bias | the DAC's bias and trim chain: bit drivers, the unit diode, two 16-unit sinks, the filter caps, 4-bit slope trim, 4-bit centre trim whose current (1.44 ICONST/10 less 0.64 of the PTAT unit, halved) follows an offset's 1/T drift, the PTAT code-16 skew |
| hamvari_ota | five-transistor OTA with an NMOS pair, in unity gain at the top level |
| hamvari_ref | weak-inversion beta multiplier with start-up, its rppd matched to the DAC's, PTAT biases, VREF with the VDS0 law |

`cells/hamvari_top.spice` wires them together and is included by the benches.

## 2 Results

The table below holds the specification's rows as the clean-clone CI run of 2026-12-25 measured them (`signoff run signoff/hamvari.toml`). Every figure comes from the schematic with junction areas and the kit's wire loads; nothing has been drawn, extracted or modelled yet. After-trim rows run the production trim at 27 C and 1.2 V on the same process and mismatch draw first.

| Row | Quantity | Limit | Worst figure | Where |
|---|---|---|---|---|
| gain_range | Gain range, codes 0 to 31, after trim | at least 12 dB | 12.43 dB | ss, 1.08 V, -40 C |
| gain_law_error | Gain-law error from the best-fit dB line | at most 0.5 dB | 0.30 dB | ss, 1.08 V, -40 C |
| code16_gain | Code 16 over supply and temperature | -0.3 to 0.3 dB | -0.17 dB | ff, 1.08 V, 105 C |
| gain_range_mismatch | Gain range, five mismatch seeds, tt | at least 12 dB | 12.72 dB | 105 C |
| gain_law_error_mismatch | Gain-law error, five mismatch seeds, tt | at most 0.5 dB | 0.34 dB | -40 C |
| code16_gain_mismatch | Code 16, five mismatch seeds, tt | -0.3 to 0.3 dB | -0.27 dB | 1.08 V, 105 C |
| code16_sigma_untrimmed | Untrimmed code-16 sigma, 20 seeds (stretch) | at most 0.3 dB | 0.38 dB, missed | tt |
| bandwidth | -3 dB bandwidth at code 31 | at least 400 MHz | 430 MHz | ss, 1.08 V, 105 C |
| bandwidth_stretch | -3 dB bandwidth at code 31 (stretch) | at least 600 MHz | 430 MHz, missed | ss, 1.08 V, 105 C |
| core_peaking | Peaking at codes 0 and 31 | at most 1 dB | 0.61 dB | ss, 1.08 V, 105 C |
| thd | THD at 10 MHz, 8 uA peak, code 31 | at most -40 dBc | -44.1 dBc | ss, 1.08 V, -40 C |
| input_noise | Input noise at 10 MHz, code 31 | at most 15 pA/rtHz | 5.8 pA/rtHz | ff, 1.32 V, 105 C |
| power | Power at code 31 | at most 0.4 mW | 0.185 mW | tt, 1.2 V, 27 C |
| function_tt | Whole circuit, untrimmed range from a supply ramp | at least 12 dB | 14.17 dB | tt, 1.2 V, 27 C |
| function | Whole circuit, smaller of the two half-range steps | at least 4 dB | 5.95 dB | ss, 1.08 V, -40 C |
| startup | Start-up after a 1 or 10 us supply ramp | at most 20 us | 2.2 us | ss, 1.08 V, -40 C |
| buffer_stability | Phase margin of the VMID buffer loop | at least 60 deg | 118 deg | ff, 1.32 V, 105 C |
| gain_range_mismatch_corners | Gain range, five mismatch seeds, ss and ff (project row) | at least 12 dB | 12.16 dB | ss, 1.08 V, -40 C |
| gain_law_error_mismatch_corners | Gain-law error, five mismatch seeds, ss and ff (project row) | at most 0.5 dB | 0.34 dB | ss, 1.08 V, -40 C |
| code16_gain_mismatch_corners | Code 16, five mismatch seeds, ss and ff (project row) | -0.3 to 0.3 dB | 0.28 dB | ss, 1.32 V, -40 C |

The two curves below come from `make plots` on the schematic: the trimmed gain law of codes 0 to 31 at tt and 1.2 V with its distance from the best-fit line (the `gainlaw` bench), and the current gain against frequency at codes 0 and 31 at ss and 1.08 V (the `ac` bench).

![Trimmed gain law](doc/gain_law.png)

![Gain against frequency](doc/ac_response.png)

## 3 Layout

The quad, the DAC's unit array with its resistor pair and the buffer are drawn by one klayout.db script each under `layout/` (`make layout` writes `build/gds/CELL.gds`), from the kit's own PCells. The quad is a common-centroid pair of rows, A B B A over B A A B, with a dummy unit at each end. The DAC's 32 units are placed so that every bit's units share the array's centre, inside a ring of dummy units, and RP and RN are interdigitated with a dummy segment at each end. The buffer's input pair and mirror are each drawn as D A B B A D. Each cell has its own configuration of kind analog with one row on the block alone, and every row of the macro simulates its capacitance extraction. The table below holds the layout figures of the CI run named in section 2; the last two columns are printed by the layout scripts for this datasheet and are not a DRC.

| Cell | Size (um) | DRC | LVS | Extracted wiring (fF) | Own row | Largest distance from N+ outside a well to a substrate tie (um) | Smallest space beside a wide Metal1 line (um) |
|---|---|---|---|---|---|---|---|
LAYOUT_ROWS

No cell has a wide line on Metal2 to Metal5 or TopMetal2. The DAC array has no N+ area outside a well, since all its transistors are PMOS. hamvari_cascode stays a schematic because Magic cannot extract the kit's isolbox, and the reference and the DAC's bias chain stay schematics with the kit's wire loads.

![hamvari_quad](doc/layout_hamvari_quad.png)

![hamvari_dac](doc/layout_hamvari_dac.png)

![hamvari_ota](doc/layout_hamvari_ota.png)

## 4 Open items

The model, logic, reset and flow rows have no bench yet. They, the parts that are not built (the behavioural model, the control logic and its flow, and their planted faults), the full run of `make trim` and two saturation margins that `make headroom` shows at the trim codes' ends are listed with their reasons in `signoff/pending`. Design notes, with the characterisation of the core, the drawn cells, each design failure and the recorded attempts, are in `doc/design_notes.rst`, and the reviews are in `doc/design_review.rst`.

## 5 Use

Two commands set up and run everything on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make` | the main job: the trimmed gain table of codes 0 to 31 at the typical corner and -40, 27 and 105 C |
| `make check` | the tests: pytest on the measurement package, then `signoff run` on each configuration in `signoff/`, and the list in `signoff/pending` |

Both make the Python packages that the project imports (numpy and pytest) in a venv under `build/`, so an empty HOME will do, and `.ci/run` calls `make check`, which also draws the cells first. The targets in the table below run outside CI, and each records its result in `doc/`.

| Command | What it does |
|---|---|
| `make layout` | the drawn cells' GDS under `build/gds/`; `make layout-png` draws their pictures in `doc/` |
| `make core` | the core characterisation at the three corners and -40, 27 and 105 C |
| `make headroom` | the saturation margins of the cascodes and the DAC's top unit into `doc/headroom.txt` |
| `make crossings` | the short benches at the crossings of process and passives into `doc/crossings.txt` |
| `make trim` | the production trim of 20 fixed-seed mismatch instances, rechecked at every corner, into `doc/trim.txt` |
| `make plots` | the datasheet curves in `doc/` (it adds matplotlib to the venv) |

ICONST must be 10 uA within 10%; the benches drive it from 1 MOhm and 100 fF. The part is trimmed at its own ICONST, and the gain law meets its rows at 9 and 11 uA.

The project needs ngspice 45, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, GNU make and the sign-off command `signoff`. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
