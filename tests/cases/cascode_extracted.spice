* Test input for tests/test_aftertrim.py: a cascode cell in the form that
* the capacitance-only extraction writes, with the cascodes' fingers in
* both orders of their diffusions, the sink's two fingers, a sink-like
* device on another gate and another cell's device on G and VBN.
.subckt hamvari_cascode IN OUT D1 D2 G VCP VCN VBN DNW1 DNW2 VDD VSS
X1 IN VCN D1 D1 sg13_lv_nmos w=6.25u l=0.2u
X2 OUT VCP D2 D2 sg13_lv_nmos w=6.25u l=0.2u
X3 D2 VCP OUT D2 sg13_lv_nmos w=6.25u l=0.2u
X4 D1 VCN IN D1 sg13_lv_nmos w=6.25u l=0.2u
X5 G VSS VSS VSS sg13_lv_nmos w=2u l=2u
X6 VSS VBN VSS VSS sg13_lv_nmos w=2u l=2u
X7 G VBN VSS VSS sg13_lv_nmos w=2u l=2u
X8 IN ls1 VSS rppd w=0.5u l=34u
X9 VSS VBN G VSS sg13_lv_nmos w=2u l=2u
C1 G VSS 1f
.ends
.subckt other G VBN VSS
X1 G VBN VSS VSS sg13_lv_nmos w=1u l=1u
.ends
