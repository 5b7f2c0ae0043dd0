* Hamvari cascode cell: capacitance on D2 at the code-0 current
* =============================================================================
* cascode.sp   Cascode cell alone with held nodes
* =============================================================================
* MC2 carries the output current of code 0 at 36 uA in, fed into D2 by a
* bench sink with its gate at the code-0 level.  The capacitance on D2 is
* read from the AC admittance at 300 MHz, near the output pole, where the
* deep n-well's feed PMOS has let the well float.  The wells are
* instanced as in hamvari_top.

.include cells/hamvari_top.spice

.param vcp=0.45 vcn=0.80 iout=16u

VDD   VDD  0 'vdd'
VOUT  OUT  0 'vdd-0.05'
VIN   IN   0 0.85
VG    G    0 0.44
VD1   D1   0 0.30
VCP   VCP  0 'vcp'
VCN   VCN  0 'vcn'
IBN   0    VBN 1u
XMBN  VBN  VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IOUT  D2   0 dc 'iout' ac 1

XC    IN OUT D1 D2 G VCP VCN VBN DNW1 DNW2 VDD 0 hamvari_cascode
XW    D1 D2 DNW1 DNW2 0 hamvari_wells

.nodeset v(D2)=0.15 v(DNW1)='vdd' v(DNW2)='vdd'

.control
set num_threads=1
option method=gear reltol=1e-4

op
let d2_v = v(D2)
let dnw2_v = v(DNW2)
print d2_v dnw2_v

* admittance of D2 well below the wells' float and near the output pole
ac lin 1 10meg 10meg
let d2_cap_10m_ff = 1e15*imag(-1/v(D2))/(2*pi*10e6)
print d2_cap_10m_ff
ac lin 1 300meg 300meg
let y = -1/v(D2)
let gd2_us = 1e6*real(y)
let d2_cap_ff = 1e15*imag(y)/(2*pi*300e6)
let d2_pole_mhz = 1e-6*real(y)/(2*pi*d2_cap_ff*1e-15)
print gd2_us d2_cap_ff d2_pole_mhz
.endc
.end
