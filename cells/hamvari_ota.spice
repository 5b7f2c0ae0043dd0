* =============================================================================
* hamvari_ota.spice   Five-transistor midpoint buffer OTA
* =============================================================================

.subckt hamvari_ota INP INN OUT VBN VDD VSS

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------

XM1_1  MIRROR  INP     TAIL  VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ moderate inversion, long for low DIBL
XM1_2  MIRROR  INP     TAIL  VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2_1  OUT     INN     TAIL  VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ same as XM1
XM2_2  OUT     INN     TAIL  VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMD1   VSS     VSS     VSS   VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ row-end dummies
XMD2   VSS     VSS     VSS   VSS  sg13_lv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* -----------------------------------------------------------------------------
* PMOS mirror
* -----------------------------------------------------------------------------
* XM4 is 10% narrower than XM3.  The diode-side input sees from 0.09 V less
* to 0.43 V more VDS than the output side (the most at 1.32 V), and the ratio
* centres the resulting DIBL offset on zero over the corners.

XM3_1  MIRROR  MIRROR  VDD   VDD  sg13_lv_pmos w=13.2u l=2u ng=1 as=4.488p ad=4.488p ps=27.08u pd=27.08u  $ wide for headroom at ss 1.08 V 105 C
XM3_2  MIRROR  MIRROR  VDD   VDD  sg13_lv_pmos w=13.2u l=2u ng=1 as=4.488p ad=4.488p ps=27.08u pd=27.08u
XM4_1  OUT     MIRROR  VDD   VDD  sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ offset-centring ratio
XM4_2  OUT     MIRROR  VDD   VDD  sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMD3   VDD     VDD     VDD   VDD  sg13_lv_pmos w=13.2u l=2u ng=1 as=4.488p ad=4.488p ps=27.08u pd=27.08u  $ row-end dummies
XMD4   VDD     VDD     VDD   VDD  sg13_lv_pmos w=13.2u l=2u ng=1 as=4.488p ad=4.488p ps=27.08u pd=27.08u

* -----------------------------------------------------------------------------
* Tail, 8 VBN units
* -----------------------------------------------------------------------------

XMT1   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit sink, 8 uA at 27 C
XMT2   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT5   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT6   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT7   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT8   TAIL    VBN     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5   VSS     VSS     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ row-end dummies
XMD6   VSS     VSS     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* No compensation cap is placed.  The rppd and filter-cap load gives 107 to
* 113 degrees alone, and a cap at OUT only lowers it.

.ends hamvari_ota
