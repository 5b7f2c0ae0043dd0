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

  clk, rst_n, gain, steps, trims ---> hamvari_ctrl ---> D[4:0], TS[3:0], TC[3:0]
  D[4:0], TS[3:0], TC[3:0] ---> hamvari_dac_bias, hamvari_dac ---> VCP, VCN about VMID
  ICONST ---> hamvari_ref ---> VBN, VBC, VREF ---> hamvari_ota (unity gain) ---> VMID
```

The table below lists the leaf cells. Each is one hand-written ngspice subcircuit in `cells/`, except `hamvari_dac.spice` and `hamvari_dac_bias.spice`, which `cells/gen_hamvari_dac.py` and `cells/gen_hamvari_dac_bias.py` write from their device tables. The quad, the cascode cell, the DAC array and the buffer are drawn by one script each in `layout/` and simulated from their extraction in every row. The extraction has no isolbox device, so the cascodes' isolated wells are instanced at their drawn size one level up, in `cells/hamvari_top.spice`. The reference and the DAC's bias chain stay schematics with the kit's wire loads.

| Cell | Contents | Layout |
|---|---|---|
| hamvari_quad | M1 and M2, eight 20 um units at L = 0.13 um in a common-centroid quad with dummies | [drawn](doc/layout_hamvari_quad.png) |
| hamvari_cascode | MC1 and MC2 (50 um, L = 0.2 um) in isolated p-wells with bulk on source and deep n-wells held at VDD by always-on PMOS feeds of 58 to 88 kOhm, the input loop's compensation cap on D1 (170 fF), level shift RLS (eleven rppd segments) with CLS (2.7 pF), the two-unit PTAT sink ILS | [drawn](doc/layout_hamvari_cascode.png) |
| hamvari_dac | the drawn array: 32 PMOS unit sources with their steering switches and the rppd pair RP, RN to VMID | [drawn](doc/layout_hamvari_dac.png) |
| hamvari_dac_bias | the DAC's bias and trim chain: bit drivers, the unit diode, two 16-unit sinks, the filter caps, 4-bit slope trim, 4-bit centre trim whose current (1.44 ICONST/10 less 0.64 of the PTAT unit, halved) follows an offset's 1/T drift, the PTAT code-16 skew | schematic |
| hamvari_ota | five-transistor OTA with an NMOS pair, in unity gain at the top level | [drawn](doc/layout_hamvari_ota.png) |
| hamvari_ref | weak-inversion beta multiplier with start-up, its rppd matched to the DAC's, PTAT biases, VREF with the VDS0 law | schematic |

`cells/hamvari_top.spice` wires them together and is included by the benches. The gain and trim codes are held by `rtl/hamvari_ctrl.sv`, synthesisable SystemVerilog that the kit's stock OpenROAD flow implements (section 3).

The behavioural model, `python/hamvari/model.py`, joins the DAC's binary law to the core's gain law exp(2 alpha VC) with its source division and bow, and adds the input loop's poles from a nodal admittance matrix, the distortion of the core's static transfer and the input noise from the .noise contributions. It takes every parameter from block runs of the transistors that the `model` bench makes at the same corner (design notes, section 7), and it agrees with the transistors within 0.024 to 0.040 dB at every code at the three corners (clean-clone CI run of commit 8494cbc, drawn cells extracted).

## 2 Results

The table below holds every row as the clean-clone CI run of commit 8494cbc measured it (`signoff run signoff/hamvari.toml`). The quad, the DAC array, the buffer and the cascode cell were simulated from their extracted layouts, with the cascodes' isolated wells instanced one level up at their drawn size, and the other cells from their schematics with the kit's wire loads. After-trim rows run the production trim at 27 C and 1.2 V on the same process and mismatch draw first. The rows from `gain_range_mismatch_corners` on are the project's own. Every row is met, and `signoff run` ends with SIGNOFF PASS on each configuration, `hamvari_cascode` among them. `input_voltage` is met with 0.1 mV to spare, on one mismatch sample at ss, 105 C and 42 uA (design notes, section 9). `signoff/pending` holds three items of the project's own: the saturation margins at the ends of the trim codes that `make headroom` shows, where no row fails, the link from the deep n-wells to their tubs, which neither LVS checks, and the gain range of one mismatch sample at the crossing of ss MOS with bcs passives, 11.997 dB at -40 C in `make crossings` (datasheet, section 8). Of the two stretch rows, the untrimmed code-16 sigma is met (0.290 dB against 0.3 dB, 20 samples at tt) and the bandwidth misses, as the plan expected (480.7 MHz against 600 MHz). In that run `.ci/run` took 2095 s on 8 cores with the cores to itself, of which the spec check took 1643 s and the planted faults 224 s, and each run of the whole-circuit `tran` bench took 298 to 371 s. The clean-clone CI run of commit 4f2c081, before the cascode was drawn, took 1760 s, and the 30-minute aim is now missed by 4.9 min (design notes, section 9).

| Row | Worst figure and where | Verdict |
|---|---|---|
| gain_range | 12.5325 dB (at least 12) at ss_1v08_m40c temp=-40; 9 values from 12.5325 to 13.596 | met |
| gain_law_error | 0.3255 dB (at most 0.5) at ss_1v08_m40c temp=-40; 9 values from 0.1209 to 0.3255 | met |
| code16_gain | 0.1897 dB (at least -0.3, at most 0.3) at ss_1v08_m40c temp=27 vdd=1.32; 27 values from -0.1665 to 0.1897 | met |
| gain_range_mismatch | 12.654 dB (at least 12) at tt_1v20_27c temp=-40 sample 1; 15 values from 12.654 to 13.4843 | met |
| gain_law_error_mismatch | 0.3465 dB (at most 0.5) at tt_1v20_27c temp=-40 sample 3; 15 values from 0.0944 to 0.3465 | met |
| code16_gain_mismatch | -0.2322 dB (at least -0.3, at most 0.3) at tt_1v20_27c temp=-40 vdd=1.08 sample 5; 30 values from -0.2322 to 0.0477 | met |
| bandwidth | 480.67 MHz (at least 400) at ss_1v08_m40c temp=105; 6 values from 480.67 to 704.99 | met |
| core_peaking | 0.639 dB (at most 1) at ss_1v08_m40c temp=105; 6 values from 0.189 to 0.639 | met |
| thd | -45.16 dBc (at most -40) at ss_1v08_m40c; 3 values from -53.04 to -45.16 | met |
| input_noise | 4.748 pA/rtHz (at most 15) at ff_1v32_105c; 3 values from 4.596 to 4.748 | met |
| power | 0.1991 mW (at most 0.4) at tt_1v20_27c | met |
| function_tt | 14.029 dB (at least 12) at tt_1v20_27c ramp_us=10 | met |
| function | 5.819 dB (at least 4) at ss_1v08_m40c ramp_us=10; 3 values from 5.819 to 6.668 | met |
| startup | 3.725 us (at most 20) at ss_1v08_m40c ramp_us=1; 6 values from 0.034 to 3.725 | met |
| buffer_stability | 117.57193 deg (at least 60) at ff_1v32_105c temp=105; 6 values from 117.57193 to 122.81886 | met |
| model_agreement | 0.0398 dB (at most 0.3) at ff_1v32_105c; 3 values from 0.0242 to 0.0398 | met |
| logic_failures | 0 (at most 0) at tt_1v20_27c | met |
| logic_checks | 8849 (at least 1000) at tt_1v20_27c | met |
| reset_unknown | 0 (at most 0) at tt_1v20_27c | met |
| reset_checked | 741 (at least 13) at tt_1v20_27c | met |
| flow_violations | 0 (at most 0) at tt_1v20_27c | met |
| flow_setup_slack | 4.6193 ns (at least 0) at tt_1v20_27c | met |
| flow_hold_slack | 0.1144 ns (at least 0) at tt_1v20_27c | met |
| flow_derate | 5 % (at least 5) at tt_1v20_27c | met |
| gain_range_mismatch_corners | 12.1951 dB (at least 12) at ss_1v08_m40c temp=-40 sample 3; 20 values from 12.1951 to 13.8309 | met |
| gain_law_error_mismatch_corners | 0.3867 dB (at most 0.5) at ff_1v32_105c temp=-40 sample 3; 20 values from 0.1196 to 0.3867 | met |
| code16_gain_mismatch_corners | -0.2363 dB (at least -0.3, at most 0.3) at ff_1v32_105c temp=-40 vdd=1.08 sample 1; 40 values from -0.2363 to 0.1163 | met |
| code16_gain_offset | -0.1754 dB (at least -0.3, at most 0.3) at tt_1v20_27c temp=-40 vdd=1.08; 12 values from -0.1754 to 0.1133 | met |
| input_voltage | 0.8999 V (at most 0.9) at ss_1v08_m40c iin=4.2e-05 temp=105 sample 12; 20 values from 0.8463 to 0.8999 | met |
| gain_range_iconst | 12.4715 dB (at least 12) at ss_1v08_m40c iconst=1.1e-05 temp=-40; 12 values from 12.472 to 13.699 | met |
| gain_law_error_iconst | 0.3342 dB (at most 0.5) at ff_1v32_105c iconst=1.1e-05 temp=-40; 12 values from 0.105 to 0.3342 | met |
| gain_range_iin | 12.4026 dB (at least 12) at ss_1v08_m40c iin=3.6e-05 temp=-40; 12 values from 12.403 to 13.555 | met |
| gain_law_error_iin | 0.3329 dB (at most 0.5) at ss_1v08_m40c iin=4.2e-05 temp=-40; 12 values from 0.0992 to 0.3329 | met |
| bandwidth_all_codes | 430.05 MHz (at least 400) at ss_1v08_m40c iin=3.6e-05 temp=105; 2 values from 430.05 to 489.28 | met |
| bandwidth_iin | 444.25 MHz (at least 400) at ss_1v08_m40c iin=3.6e-05 temp=105; 12 values from 444.25 to 723.94 | met |

The datasheet, `doc/datasheet.rst`, gives the operating conditions, the electrical characteristics with minimum, typical and maximum, the curves, the trim procedure, the control registers, the drawn cells and the verification state. The design notes (`doc/design_notes.rst`) hold the characterisation of the core, each design failure with its cause and fix and the recorded attempts, and `doc/design_review.rst` holds the reviews.

## 3 Control registers

`rtl/hamvari_ctrl.sv` holds the gain code d and the trims ts and tc in 13 flip-flops and drives the macro's D, TS and TC pins. Its ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| clk | in | register clock, 100 MHz at most |
| rst_n | in | asynchronous reset, active low: d = 16, ts = 8, tc = 8 |
| gain[4:0] | in | gain code to load |
| gain_load | in | d takes gain on the next rising clock edge |
| gain_up, gain_down | in | d steps up or down by one code on the next rising clock edge, and stops at 31 and 0 |
| trim_slope[3:0], trim_centre[3:0] | in | trim codes to load |
| trim_load | in | ts and tc take trim_slope and trim_centre on the next rising clock edge |
| d[4:0], ts[3:0], tc[3:0] | out | to the macro's D, TS and TC pins |

The reset values put the macro at 0 dB with mid-scale trims, which is also the trim's starting point, and reset is asserted while the supply rises. An AGC loop moves the gain one code at a time with gain_up and gain_down. The steps saturate at 0 and 31, because a wrap from 31 to 0 inside the loop would be a 13 dB jump. A load and a step in the same cycle give the load, since a load is a deliberate write by the host that a loop step must not undo, and up and down together hold the code. The self-checking bench `benches/logic/hamvari_ctrl_tb.sv` tests each of these against a reference model, the reset test in Icarus fails on any unknown output bit after reset, and `flow/run_flow.py` takes the block through the kit's stock OpenROAD flow at slow and fast corners with a 5% derate. In the whole-circuit `tran` bench the registers run in Icarus through `d_cosim` and load codes 0, 16 and 31 into the transistor-level macro.

## 4 Use

Two commands set up and run everything on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make` | the main job: trims the part at 27 C and 1.2 V and prints the trimmed gain table of codes 0 to 31 at -40, 27 and 105 C, at the typical process and 1.2 V, with the trim codes |
| `make check` | the tests: pytest on the measurement and model package, the kit's LVS of the cascode cell, then `signoff run` on each configuration in `signoff/`, and the list in `signoff/pending` |

Both make the Python packages that the project imports (numpy, pytest and klayout, whose module the kit's LVS runner needs) in a venv under `build/`, so an empty HOME will do, and both draw the cells first. `.ci/run` calls both. `make` prints its table at the end, and keeps the run under `build/gaintable/`. The targets in the table below run outside CI, and each records its result in `doc/`.

| Command | What it does |
|---|---|
| `make layout` | the drawn cells' GDS under `build/gds/`; `make layout-png` draws their pictures in `doc/` |
| `make core` | the core characterisation at the three corners and -40, 27 and 105 C |
| `make model` | the behavioural model's records into `doc/model_records.txt`: the gain over supply and temperature, THD against input amplitude, and the trim over 10,000 mismatch draws |
| `make kit-lvs` | the kit's own KLayout LVS of the cascode cell, which extracts the isolated wells, with their drawn size held to the simulated one (also part of `make check`) |
| `make headroom` | the saturation margins of the cascodes and the DAC's top unit into `doc/headroom.txt` |
| `make bandwidth` | the -3 dB frequency at codes 0, 8, 16, 24 and 31 at every corner, three temperatures and three input currents into `doc/bandwidth.txt` |
| `make bow-fit` | the trim's bow against the part's own curvature, at the three corners and the four crossings of process and passives, over the nominal part at the ends and middle of the ICONST and input-current windows and 12 samples of a draw of their own at each corner, into `doc/bow_fit.txt` |
| `make crossings` | the short benches at the crossings of process and passives, with code 16 over the ends of supply, temperature, ICONST and input current, into `doc/crossings.txt` |
| `make trim` | the production trim of 20 fixed-seed mismatch instances, rechecked at every corner, into `doc/trim.txt` |
| `make plots` | the datasheet curves in `doc/` and their figures in `doc/curves.txt`, among them the supply sensitivity and the settling after a supply step (it adds matplotlib to the venv) |

ICONST must be 10 uA within 10%, a Norton current from 1 MOhm and 100 fF to VSS, and the TIA's DC current 36 to 42 uA, a Norton current whose 20 kOhm and 50 fF return to 0.78 V (datasheet, section 3). The part is trimmed at its own ICONST and input current.

The project needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3 with numpy, GNU make and the sign-off command `signoff`. `.ci/run` installs GNU time and the system Python's yaml, which the flow's own scripts call, with apt when they are missing. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
