* =============================================================================
* hamvari_cascode.spice   Tuned cascodes, level shift and its sink
* =============================================================================
* MC1 and MC2 sit each in its own isolated p-well with the bulk on the
* source, so the source follows the gate with no body effect.  The well
* junction to the deep n-well lands on D1 and D2 and is modelled by the
* kit's isolbox at the planned well size.

.subckt hamvari_cascode IN OUT D1 D2 G VCP VCN VBN VDD VSS

* cascodes
XMC1  IN  VCN D1 D1 sg13_lv_nmos w=50u l=0.2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u  ; 0.8 uA/um at 40 uA, the replica's density; small drain on IN
XMC2  OUT VCP D2 D2 sg13_lv_nmos w=50u l=0.2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u  ; equal to MC1, L 0.2 against DIBL from OUT
XIW1  D1  VDD VSS isolbox w=9u l=12.5u  ; p-well around 4 fingers of 12.5 um
XIW2  D2  VDD VSS isolbox w=9u l=12.5u

* input-loop compensation
* CD1 sets the second pole of the input loop at D1 for up to 0.6 dB of
* peaking at code 31, which carries the -3 dB point 10% higher than a
* bare D1 node does.
XCD1  D1  VSS cap_cmim w=8.2u l=8.2u  ; 100 fF

* level shift, IN sits ILS RLS above G
XRLS1 IN   ls1  VSS rppd w=0.5u l=35u b=0  ; 4 x 18 kOhm, 0.41 V at 5.5 uA
XRLS2 ls1  ls2  VSS rppd w=0.5u l=35u b=0
XRLS3 ls2  ls3  VSS rppd w=0.5u l=35u b=0
XRLS4 ls3  G    VSS rppd w=0.5u l=35u b=0
XCLS  IN   G    cap_cmim w=42u l=42u  ; 2.7 pF, holds G on IN well inside the signal band

* level-shift sink, five and a half PTAT units
XMLS1 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bias unit
XMLS2 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS3 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS4 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS5 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS6 G VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half unit, lifts VIN for MC1 at code 0 when hot

* wiring
XCW_IN  IN  VSS cparasitic c=15f
XCW_OUT OUT VSS cparasitic c=15f
XCW_D1  D1  VSS cparasitic c=8f
XCW_D2  D2  VSS cparasitic c=8f

.ends hamvari_cascode
