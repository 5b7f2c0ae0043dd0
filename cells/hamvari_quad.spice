* =============================================================================
* hamvari_quad.spice   Common-centroid mirror pair M1 and M2
* =============================================================================
* Two rows of four 20 um units, A B B A over B A A B, with a dummy at each
* row end.  Units are 8 fingers of 2.5 um, so junctions follow the kit's
* even-finger formulas (shared inner drains).

.subckt hamvari_quad G D1 D2 VSS

* row 1
XMD1  VSS VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; dummy, same unit as the pair
XM1A  D1  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM2A  D2  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM2B  D2  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM1B  D1  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XMD2  VSS VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; dummy, same unit as the pair

* row 2
XMD3  VSS VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; dummy, same unit as the pair
XM2C  D2  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM1C  D1  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM1D  D1  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XM2D  D2  G   VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; L 0.13 for DIBL, 80 um a side keeps 86 uA near weak inversion
XMD4  VSS VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; dummy, same unit as the pair

.ends hamvari_quad
