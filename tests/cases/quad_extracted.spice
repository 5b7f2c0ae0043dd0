* Test input for tests/test_aftertrim.py: a quad in the form that the
* capacitance-only extraction writes, with M2's fingers in both orders of
* their diffusions, a dummy, and a device of another subcircuit on D2.
.subckt hamvari_quad G D1 D2 VSS
X1 D2 G VSS VSS sg13_lv_nmos w=2.5u l=0.13u
X2 VSS G D2 VSS sg13_lv_nmos w=2.5u l=0.13u
X3 D1 G VSS VSS sg13_lv_nmos w=2.5u l=0.13u
X4 VSS G D1 VSS sg13_lv_nmos w=2.5u l=0.13u
X5 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.13u
C1 D2 VSS 1f
.ends
.subckt other D2 VSS
X1 D2 D2 VSS VSS sg13_lv_nmos w=1u l=1u
.ends
