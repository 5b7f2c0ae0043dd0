* Hamvari core characterisation: DIBL slope, VGS and input-node capacitance
* =============================================================================
* core.sp   Core characterisation at one corner
* =============================================================================
* The bias here comes from bench sources, because this bench sizes the core
* before the control path exists.  VDS0 follows the law of the reference:
* 0.2466 V constant plus 0.089 V times T/300.15 K.  It probes the quad's
* devices by name, so it runs with --schematic; the drawn quad's own bench
* measures the extracted gate node.

.param vc=0 vgs1=0.4 vdsx=0.33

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
XC    IN OUTC D1 D2 G vcpx vcnx VBN VDD 0 hamvari_cascode
XRL   VDD  outl 0 rppd w=0.5u l=2.6u b=0
VIL   outl OUTC 0
XCL   OUTC 0 cap_cmim w=5.77u l=5.77u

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
let cg = @n.xq.xm1a.nsg13_lv_nmos[cgg] + @n.xq.xm1a.nsg13_lv_nmos[cgsol] + @n.xq.xm1a.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm1b.nsg13_lv_nmos[cgg] + @n.xq.xm1b.nsg13_lv_nmos[cgsol] + @n.xq.xm1b.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm1c.nsg13_lv_nmos[cgg] + @n.xq.xm1c.nsg13_lv_nmos[cgsol] + @n.xq.xm1c.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm1d.nsg13_lv_nmos[cgg] + @n.xq.xm1d.nsg13_lv_nmos[cgsol] + @n.xq.xm1d.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm2a.nsg13_lv_nmos[cgg] + @n.xq.xm2a.nsg13_lv_nmos[cgsol] + @n.xq.xm2a.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm2b.nsg13_lv_nmos[cgg] + @n.xq.xm2b.nsg13_lv_nmos[cgsol] + @n.xq.xm2b.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm2c.nsg13_lv_nmos[cgg] + @n.xq.xm2c.nsg13_lv_nmos[cgsol] + @n.xq.xm2c.nsg13_lv_nmos[cgdol]
let cg = cg + @n.xq.xm2d.nsg13_lv_nmos[cgg] + @n.xq.xm2d.nsg13_lv_nmos[cgsol] + @n.xq.xm2d.nsg13_lv_nmos[cgdol]
let cap_g_ff = 1e15*cg + 12
let cap_in_ff = 1e15*(@n.xc.xmc1.nsg13_lv_nmos[cjd] + @n.xc.xmc1.nsg13_lv_nmos[cgdol]) + 50 + 15
let vgs_mc = v(rep) - v(vds0)
let vin = v(IN)
print cap_g_ff cap_in_ff vgs_mc vin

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
