* Hamvari core characterisation: DIBL slope, VGS and input-node capacitance
* =============================================================================
* core.sp   Core characterisation at one corner
* =============================================================================
* The bias here comes from bench sources, because this bench sizes the core
* before the control path exists.  VDS0 follows the law of the reference:
* 0.2466 V constant plus 0.089 V times T/300.15 K.  The node capacitances
* are read as the AC admittance of a second core whose loop nodes are held
* at the fixture's operating point.  Only nodes are named, so the bench runs
* on the extracted quad as well as on the schematic.

.include cells/hamvari_top.spice

.param vc=0 vgs1=0.4 vdsx=0.33
.param vg_held=0.4 vin_held=0.78 vd1_held=0.33 vd2_held=0.33 vout_held=1.0

* alpha fixture: quad with forced drains
VDDA  vdda 0 'vdd'
VGA   ga   0 'vgs1'
VD1A  d1a  0 'vdsx'
VD2A  d2a  0 'vdsx'
XQA   ga d1a d2a 0 hamvari_quad

* core fixture: TIA source, bench bias and the slicer load
VDD   VDD  0 'vdd'
VTIA  vtia 0 0.78
IIN   vtia IN dc 40u ac 1
RTIA  IN   vtia 20k
CTIA  IN   vtia 50f
IBN   0    VBN 1u
XMBN  VBN  VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
BVDS0 vds0 0 V='0.2466 + 0.089*(temper+273.15)/300.15'
IREP  VDD  rep 4.375u
XMREP rep rep vds0 vds0 sg13_lv_nmos w=6.25u l=0.2u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
ECP   VCP  0 rep 0 1
ECN   VCN  0 rep 0 1
VCP   vcpx VCP  'vc'
VCN   VCN  vcnx 'vc'
XQ    G D1 D2 0 hamvari_quad
XC    IN OUTC D1 D2 G vcpx vcnx VBN dnw1 dnw2 VDD 0 hamvari_cascode
XW    D1 D2 dnw1 dnw2 0 hamvari_wells
XRL   VDD  outl 0 rppd w=0.5u l=2.6u b=0
VIL   outl OUTC 0
XCL   OUTC 0 cap_cmim w=5.77u l=5.77u

* held core: loop nodes at the fixture's operating point
VGH   g_held   0 'vg_held'   ac 1
VINH  in_held  0 'vin_held'  ac 1
VD1H  d1_held  0 'vd1_held'
VD2H  d2_held  0 'vd2_held'
VOUTH out_held 0 'vout_held'
XQH   g_held d1_held d2_held 0 hamvari_quad
XCH   in_held out_held d1_held d2_held g_held vcpx vcnx VBN dnwh1 dnwh2 VDD 0 hamvari_cascode
XWH   d1_held d2_held dnwh1 dnwh2 0 hamvari_wells

.nodeset v(G)=0.4 v(IN)=0.78 v(D1)=0.33 v(D2)=0.33

.control
set num_threads=1
option method=gear reltol=1e-4

* VGS of M1 at its working current, VDS at VDS0
op
let vdsq = v(vds0)
set vdsq = $&vdsq
alterparam vdsx = $vdsq
reset
dc VGA 0.15 0.7 0.001
meas dc vgs_m1 when i(VD1A)=-35u
set vgs_m1 = $&vgs_m1
alterparam vgs1 = $vgs_m1
reset

* DIBL slope of M2 along VDS2
dc VD2A 0.05 0.85 0.005
meas dc i015 find i(VD2A) at=0.15
meas dc i030 find i(VD2A) at=0.30
meas dc i050 find i(VD2A) at=0.50
meas dc i080 find i(VD2A) at=0.80
let lo = $vdsq - 0.05
let hi = $vdsq + 0.05
meas dc ilo find i(VD2A) at=$&lo
meas dc ihi find i(VD2A) at=$&hi
let alpha_015_030 = ln(i030/i015)/0.15
let alpha_030_050 = ln(i050/i030)/0.20
let alpha_050_080 = ln(i080/i050)/0.30
let alpha_vds0 = ln(ihi/ilo)/0.10
let vds0 = $vdsq
let vgs_m1 = $vgs_m1
print vds0 vgs_m1 alpha_015_030 alpha_030_050 alpha_050_080 alpha_vds0

* input-node capacitance through the real cascodes
alterparam vc = 0
reset
op
let vgs_mc = v(rep) - v(vds0)
let vin = v(IN)
print vgs_mc vin

* held core at this operating point
let held_g   = v(G)
let held_in  = v(IN)
let held_d1  = v(D1)
let held_d2  = v(D2)
let held_out = v(OUTC)
set held_g   = $&held_g
set held_in  = $&held_in
set held_d1  = $&held_d1
set held_d2  = $&held_d2
set held_out = $&held_out
alterparam vg_held   = $held_g
alterparam vin_held  = $held_in
alterparam vd1_held  = $held_d1
alterparam vd2_held  = $held_d2
alterparam vout_held = $held_out
reset

* G and IN driven together, so CLS carries no current
* IIN is silenced here, because its 1 A reaches the held G through VBN.  The
* frequency sits well above the VBN pole near 10 MHz, below which the sink's
* mirror adds about 37 fF on G at tt.
* cap_g_ff holds M1, M2, the sink, half of RLS and any extracted wiring on
* G, and cap_in_ff MC1's drain, half of RLS and the 15 fF wiring on IN.
* Neither holds CLS or the TIA's 50 fF.
alter @IIN[acmag] = 0
ac lin 1 100e6 100e6
let omega = 2*pi*real(frequency)
let cap_g_ff = -1e15*imag(i(VGH))/omega
let cap_in_ff = -1e15*imag(i(VINH))/omega
print cap_g_ff cap_in_ff
alter @IIN[acmag] = 1

* gain slope through the real cascodes
ac lin 1 1e6 1e6
let division_db = db(i(VIL))
set division_db = $&division_db
print division_db
alterparam vc = 0.2
reset
ac lin 1 1e6 1e6
let gp = db(i(VIL))
set gp = $&gp
alterparam vc = -0.2
reset
ac lin 1 1e6 1e6
let gn = db(i(VIL))
let slope_db_per_v = ($gp - gn)/0.4
print slope_db_per_v
.endc
.end
