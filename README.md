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

The behavioural model, `python/hamvari/model.py`, joins the DAC's binary law to the core's gain law exp(2 alpha VC) with its source division and bow, and adds the input loop's poles from a nodal admittance matrix, the distortion of the core's static transfer and the input noise from the .noise contributions. It takes every parameter from block runs of the transistors that the `model` bench makes at the same corner (design notes, section 7), and it agrees with the transistors within 0.023 to 0.040 dB at every code at the three corners.

## 2 Results

The table below holds every row as the clean-clone CI run of 2026-12-26 on commit 7e8fdd7 measured it (`signoff run signoff/hamvari.toml`, whose spec check took 1136 s and whose planted fault 118 s; the whole of `.ci/run`, the main job included, took 1415 s on 8 cores with the cores to itself). Every transistor row reads as in the earlier clean-clone run on commit 18c13f3, which came before the model. The quad, the DAC array and the buffer were simulated from their extracted layouts and the other cells from their schematics with the kit's wire loads. After-trim rows run the production trim at 27 C and 1.2 V on the same process and mismatch draw first. The rows below the locked ones are the project's own. The logic, reset and flow rows have no bench yet and are pending. Of the two stretch rows, the untrimmed code-16 sigma is met (0.297 dB against 0.3 dB, 20 samples at tt) and the bandwidth misses, as the plan expected (441 MHz against 600 MHz).

| Row | Worst figure and where | Verdict |
|---|---|---|
| gain_range | 12.3215 dB (at least 12) at ss_1v08_m40c temp=-40; 9 values from 12.322 to 13.536 | met |
| gain_law_error | 0.3 dB (at most 0.5) at ss_1v08_m40c temp=-40; 9 values from 0.0988 to 0.3 | met |
| code16_gain | -0.2147 dB (at least -0.3, at most 0.3) at ff_1v32_105c temp=-40 vdd=1.08; 27 values from -0.2147 to 0.1276 | met |
| gain_range_mismatch | 12.7606 dB (at least 12) at tt_1v20_27c temp=-40 sample 1; 15 values from 12.761 to 13.559 | met |
| gain_law_error_mismatch | 0.3133 dB (at most 0.5) at tt_1v20_27c temp=-40 sample 3; 15 values from 0.1042 to 0.3133 | met |
| code16_gain_mismatch | 0.1522 dB (at least -0.3, at most 0.3) at tt_1v20_27c temp=27 vdd=1.32 sample 4; 30 values from -0.133 to 0.1522 | met |
| bandwidth | 440.55 MHz (at least 400) at ss_1v08_m40c temp=105; 6 values from 440.55 to 667.5 | met |
| core_peaking | 0.5 dB (at most 1) at ss_1v08_m40c temp=105; 6 values from 0.124 to 0.5 | met |
| thd | -44.16 dBc (at most -40) at ss_1v08_m40c; 3 values from -53.27 to -44.16 | met |
| input_noise | 5.276 pA/rtHz (at most 15) at ff_1v32_105c; 3 values from 4.887 to 5.276 | met |
| power | 0.186 mW (at most 0.4) at tt_1v20_27c | met |
| function_tt | 14.094 dB (at least 12) at tt_1v20_27c ramp_us=10 | met |
| function | 5.893 dB (at least 4) at ss_1v08_m40c ramp_us=10; 3 values from 5.893 to 6.714 | met |
| startup | 3.009 us (at most 20) at ss_1v08_m40c ramp_us=1; 6 values from 0.031 to 3.009 | met |
| buffer_stability | 117.5607 deg (at least 60) at ff_1v32_105c temp=105; 6 values from 117.56 to 122.81 | met |
| model_agreement | 0.0398 dB (at most 0.3) at ff_1v32_105c; 3 values from 0.0225 to 0.0398 | met |
| gain_range_mismatch_corners | 12.0957 dB (at least 12) at ss_1v08_m40c temp=-40 sample 1; 20 values from 12.096 to 13.998 | met |
| gain_law_error_mismatch_corners | 0.3219 dB (at most 0.5) at ss_1v08_m40c temp=-40 sample 3; 20 values from 0.0938 to 0.3219 | met |
| code16_gain_mismatch_corners | -0.2298 dB (at least -0.3, at most 0.3) at ff_1v32_105c temp=105 vdd=1.08 sample 2; 40 values from -0.2298 to 0.2261 | met |
| code16_gain_offset | -0.2532 dB (at least -0.3, at most 0.3) at tt_1v20_27c temp=105 vdd=1.08; 12 values from -0.2532 to 0.0242 | met |
| input_voltage | 0.8917 V (at most 0.9) at ss_1v08_m40c temp=105 sample 12; 20 values from 0.8498 to 0.8917 | met |
| gain_range_iconst | 12.323 dB (at least 12) at ss_1v08_m40c iconst=9e-06 temp=-40; 12 values from 12.323 to 13.813 | met |
| gain_law_error_iconst | 0.3223 dB (at most 0.5) at ss_1v08_m40c iconst=1.1e-05 temp=-40; 12 values from 0.1129 to 0.3223 | met |

The curves below come from `make plots` at commit 18c13f3, with the quad, the DAC array and the buffer simulated from their extraction and the other cells from their schematics: the trimmed gain law at tt and 1.2 V with its distance from the fitted line, and the current gain against frequency at codes 0 and 31 at ss and 1.08 V.

![Trimmed gain law](doc/gain_law.png)

![Gain against frequency](doc/ac_response.png)

## 3 Layout

The quad, the DAC's unit array with its resistor pair and the buffer are drawn by one klayout.db script each under `layout/` (`make layout` writes `build/gds/CELL.gds`), from the kit's own PCells. The quad is a common-centroid pair of rows, A B B A over B A A B, with a dummy unit at each end. The DAC's 32 units are placed so that every bit's units share the array's centre, inside a ring of dummy units, and RP and RN are interdigitated with a dummy segment at each end. The buffer's input pair and mirror are each drawn as D A B B A D. Each cell has its own configuration of kind analog with one row on the block alone, and every row of the macro simulates its capacitance extraction. The table below holds the layout figures of the CI run named in section 2; the last two columns are printed by the layout scripts for this datasheet and are not a DRC.

| Cell | Size (um) | DRC | LVS | Extracted wiring (fF) | Own row | Largest distance from N+ outside a well to a substrate tie (um) | Smallest space beside a wide Metal1 line (um) |
|---|---|---|---|---|---|---|---|
| hamvari_quad | 26.84 x 7.72 | 0 errors | 12 devices, 4 ports match | 39.4 | gate capacitance 180.5 fF (at most 200) | 3.0 | 0.570 |
| hamvari_dac | 99.55 x 86.43 | 0 errors | 147 devices, 16 ports match | 929.9 | mid-scale INL -0.132 LSB (within 0.5) | no N+ outside a well | 0.655 |
| hamvari_ota | 37.08 x 49.03 | 0 errors | 22 devices, 6 ports match | 88.1 | offset 2.71 mV (within 30) | 12.0 | 0.770 |

No cell has a wide line on Metal2 to Metal5 or TopMetal2. The DAC array has no N+ area outside a well, since all its transistors are PMOS. hamvari_cascode stays a schematic because Magic cannot extract the kit's isolbox, and the reference and the DAC's bias chain stay schematics with the kit's wire loads.

![hamvari_quad](doc/layout_hamvari_quad.png)

![hamvari_dac](doc/layout_hamvari_dac.png)

![hamvari_ota](doc/layout_hamvari_ota.png)

The reference stays a schematic, but it has its own configuration, `signoff/hamvari_ref.toml`, with one row: the short start-up bench of the reference alone (`benches/ref_startup.sp`), which must settle within 5 us, a quarter of the macro's 20 us.

## 4 Planted faults

Three deliberate test bugs live as patches in `tests/faults/`, and `signoff run` applies each to a copy of the project and requires the named check to fail there. `quad_m1_unit_on_d2.patch` wires the drain of one M1 unit of the quad's layout script to D2, which LVS in `signoff/hamvari_quad.toml` must catch. `ref_no_core_kick.patch` wires the gate of the reference's start-up device to NGATE, so that the kick never conducts, which the reference's start-up row in `signoff/hamvari_ref.toml` must catch. `dac_d1_drivers_crossed.patch` crosses the outputs of the two inverters that drive gain bit D1 in the DAC's bias chain, so that bit 1's units steer to the wrong resistor at every code while the model's DAC, fitted at codes 0, 16 and 31, stays binary, which the locked `model_agreement` row that `signoff/hamvari.toml` includes must catch. The logic fault comes with the control logic.

## 5 Open items

The logic, reset and flow rows have no bench yet. They, the parts that are not built (the control logic, its flow and its planted fault) and two saturation margins that `make headroom` shows at the trim codes' ends are listed with their reasons in `signoff/pending`. The last `make model` (`doc/model_records.txt`, commit 8f01918, block runs of commit 7f8f935) trimmed 10,000 mismatch draws a corner on the model. Its share of draws that miss a limit is highest at ff (15.5% for code 16 and 8.5% for the law error), but the 20 block samples that the draws take their spread from carry an M1/M2 offset about 1.5 times the kit's figure, so those shares are an upper estimate (design notes, section 7). The last `make trim` (`doc/trim.txt`: 20 fixed-seed instances at each locked corner) and `make crossings` (`doc/crossings.txt`) runs, on commit d429e13, found no instance and no crossing that misses a limit; their margins against the design targets are in the design notes, section 5. Design notes, with the characterisation of the core, the drawn cells, each design failure and the recorded attempts, are in `doc/design_notes.rst`, and the reviews are in `doc/design_review.rst`.

## 6 Use

Two commands set up and run everything on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make` | the main job: trims the part at 27 C and 1.2 V and prints the trimmed gain table of codes 0 to 31 at -40, 27 and 105 C, at the typical process and 1.2 V, with the trim codes |
| `make check` | the tests: pytest on the measurement and model package, then `signoff run` on each configuration in `signoff/`, and the list in `signoff/pending` |

Both make the Python packages that the project imports (numpy and pytest) in a venv under `build/`, so an empty HOME will do, and both draw the cells first. `.ci/run` calls both. `make` prints its table at the end, and keeps the run under `build/gaintable/`. The targets in the table below run outside CI, and each records its result in `doc/`.

| Command | What it does |
|---|---|
| `make layout` | the drawn cells' GDS under `build/gds/`; `make layout-png` draws their pictures in `doc/` |
| `make core` | the core characterisation at the three corners and -40, 27 and 105 C |
| `make model` | the behavioural model's records into `doc/model_records.txt`: the gain over supply and temperature, THD against input amplitude, and the trim over 10,000 mismatch draws |
| `make headroom` | the saturation margins of the cascodes and the DAC's top unit into `doc/headroom.txt` |
| `make crossings` | the short benches at the crossings of process and passives into `doc/crossings.txt` |
| `make trim` | the production trim of 20 fixed-seed mismatch instances, rechecked at every corner, into `doc/trim.txt` |
| `make plots` | the datasheet curves in `doc/` (it adds matplotlib to the venv) |

ICONST must be 10 uA within 10%; the benches drive it from 1 MOhm and 100 fF. The part is trimmed at its own ICONST, and the gain law meets its rows at 9 and 11 uA.

The project needs ngspice 45, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, GNU make and the sign-off command `signoff`. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
