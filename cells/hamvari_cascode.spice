* =============================================================================
* hamvari_cascode.spice   Tuned cascodes, level shift and its sink
* =============================================================================
* MC1 and MC2 sit each in its own isolated p-well with the bulk on the
* source, so the source follows the gate with no body effect.  Each deep
* n-well is fed from VDD through a high resistance, so that above about
* 35 MHz the well junction on D1 and D2 sits in series with the deep
* n-well's own junction to the substrate.  The wells themselves are
* instanced one level up at their drawn size, on the ports DNW1 and DNW2,
* because the layout extraction has no isolbox device.

.subckt hamvari_cascode IN OUT D1 D2 G VCP VCN VBN DNW1 DNW2 VDD VSS

* cascodes
XMC1  IN  VCN D1 D1 sg13_lv_nmos w=50u l=0.2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u  ; 0.75 uA/um at 38 uA; 12.5 um fingers, whose threshold the VDS0 law carries
XMC2  OUT VCP D2 D2 sg13_lv_nmos w=50u l=0.2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u  ; equal to MC1, L 0.2 against DIBL from OUT

* deep n-well feeds
* Each deep n-well is held at VDD by a PMOS that is always on, rather than
* by rppd segments: with their bodies at VDD over the substrate the rppd
* model left its voltage range and the operating point of some mismatch
* samples failed.
XPW1  DNW1 VSS VDD VDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 58 to 88 kOhm over the corners, the wells' 80 fF float above 35 MHz
XPW2  DNW2 VSS VDD VDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input-loop compensation
* CD1 sets the second pole of the input loop at D1.  170 fF gives about
* 0.6 dB of peaking at codes 16 and 24, the most of any code; 205 fF gave
* 1 dB there.
XCD1  D1  VSS cap_cmim w=10.5u l=10.5u  ; 170 fF, in place of the well junction that no longer loads D1

* level shift, IN sits ILS RLS above G
XRLS1  IN   ls1  VSS rppd w=0.5u l=34u b=0  ; 11 x 17.6 kOhm, 0.41 V at 2 units
XRLS2  ls1  ls2  VSS rppd w=0.5u l=34u b=0
XRLS3  ls2  ls3  VSS rppd w=0.5u l=34u b=0
XRLS4  ls3  ls4  VSS rppd w=0.5u l=34u b=0
XRLS5  ls4  ls5  VSS rppd w=0.5u l=34u b=0
XRLS6  ls5  ls6  VSS rppd w=0.5u l=34u b=0
XRLS7  ls6  ls7  VSS rppd w=0.5u l=34u b=0
XRLS8  ls7  ls8  VSS rppd w=0.5u l=34u b=0
XRLS9  ls8  ls9  VSS rppd w=0.5u l=34u b=0
XRLS10 ls9  ls10 VSS rppd w=0.5u l=34u b=0
XRLS11 ls10 G    VSS rppd w=0.5u l=34u b=0
XCLS   IN   G    cap_cmim w=42u l=42u  ; 2.7 pF, holds G on IN well inside the signal band; bottom plate on G

* level-shift sink, two PTAT units
* The sink's current is taken from the TIA's before it reaches M1, so a
* small sink and a long RLS leave M1 its transconductance.
XMLS1 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bias unit
XMLS2 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hamvari_cascode
