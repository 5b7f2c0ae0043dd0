* =============================================================================
* hamvari_quad.spice   Common-centroid mirror pair M1 and M2
* =============================================================================
* Two rows of four 10 um units, A B B A over B A A B, with a dummy at each
* row end.  Units are 4 fingers of 2.5 um, so junctions follow the kit's
* even-finger formulas (shared inner drains).

.subckt hamvari_quad G D1 D2 VSS

* row 1
XMD1  VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; dummy, same unit as the pair
XM1A  D1  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM2A  D2  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM2B  D2  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM1B  D1  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XMD2  VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; dummy, same unit as the pair

* row 2
XMD3  VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; dummy, same unit as the pair
XM2C  D2  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM1C  D1  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM1D  D1  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XM2D  D2  G   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; L 0.13 for DIBL, 40 um total per side
XMD4  VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  ; dummy, same unit as the pair

* wiring inside the quad
XCW_G   G   VSS cparasitic c=12f
XCW_D1  D1  VSS cparasitic c=6f
XCW_D2  D2  VSS cparasitic c=6f

.ends hamvari_quad
