Hamvari midpoint buffer loop gain, loop broken at the buffer output
* =============================================================================
* stability.sp   Phase margin of the VMID buffer loop
* =============================================================================
* The blocks are wired as in hamvari_top, except that a zero-volt source
* and a zero-amp source sit between the buffer output and the VMID net.
* Two ac runs inject a voltage and then a current there, and Middlebrook's
* double-injection formula gives the loop gain with its real load.

.include cells/hamvari_top.spice
.include benches/pins_dc.inc
.param d0=0 d1=0 d2=0 d3=0 d4=1 ts0=0 ts1=0 ts2=0 ts3=1 tc0=0 tc1=0 tc2=0 tc3=1

* TIA, ICONST and slicer load
VTIA    vtia   0    0.78
IIN     vtia   IN   dc 40u
RTIA    IN     vtia 20k
CTIA    IN     vtia 50f
IICON   0      ICONST 10u
RICON   ICONST 0      1meg
CICON   ICONST 0      100f
XRL     VDD    outl  0 rppd w=0.5u l=2.65u b=0
VIL     outl   OUT   0
XCL     OUT    0     cap_cmim w=5.77u l=5.77u

* blocks as in hamvari_top
XREF  ICONST VBN VBC VREF VDD 0 hamvari_ref
XOTA  VREF VMID BUFOUT VBN VDD 0 hamvari_ota
XDACB D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 VBN VBC PG
+ DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VMID VCP VCN VDD 0 hamvari_dac_bias
XDAC  PG DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VCP VCN VMID VDD 0 hamvari_dac
XQUAD G D1C D2C 0 hamvari_quad
XCASC IN OUT D1C D2C G VCP VCN VBN DNW1 DNW2 VDD 0 hamvari_cascode
XWELL D1C D2C DNW1 DNW2 0 hamvari_wells
XCW_VBN  VBN  0 cparasitic c=40f
XCW_VBC  VBC  0 cparasitic c=25f
XCW_VREF VREF 0 cparasitic c=15f
XCW_VMID VMID 0 cparasitic c=25f
XCW_VCP  VCP  0 cparasitic c=30f
XCW_VCN  VCN  0 cparasitic c=30f
XCW_G    G    0 cparasitic c=10f
XCW_D1   D1C  0 cparasitic c=8f
XCW_D2   D2C  0 cparasitic c=8f

* loop break
VINJ  VMID   BUFOUT dc 0 ac 1
IINJ  0      BUFOUT dc 0 ac 0

* start of the operating point
* Without these the isolated well of the VDS0 replica can settle several
* volts below ground at 105 C, and the loop would be measured in that state.
.nodeset v(IN)=0.77 v(G)=0.41 v(D1C)=0.32 v(D2C)=0.36
.nodeset v(VMID)=0.63 v(BUFOUT)=0.63 v(VCP)=0.63 v(VCN)=0.63 v(VREF)=0.63
.nodeset v(VBN)=0.28 v(VBC)=0.28 v(xref.vds0)=0.33
.nodeset v(xref.ngate)=0.18 v(xref.ncasc)=0.38 v(xref.mid2)=0.25
.nodeset v(xref.rtop)=0.06 v(xota.tail)=0.41 v(xdacb.cga)=0.63
.nodeset v(xdacb.snb)=0.24
.nodeset v(xref.pgate)='vdd-0.39' v(PG)='vdd-0.275'
.nodeset v(xdacb.gp)='vdd-0.274' v(xdacb.gc)='vdd-0.275'
.nodeset v(xdacb.gb)='vdd-0.35'

.control
set num_threads=1
option method=gear reltol=1e-4

* operating point window
* A false state fails the run: the phase margin of a wrong loop is no figure.
op
let vref_v = v(VREF)
let vmid_v = v(VMID)
let vds0_v = v(xref.vds0)
let offset_mv = 1000*(v(VMID) - v(VREF))
print vref_v vmid_v vds0_v offset_mv
if (vref_v < 0.4) | (vref_v > 0.9) | (vds0_v < 0.2) | (vds0_v > 0.5) | (abs(offset_mv) > 40)
  echo "error: operating point outside its window"
  quit 1
end

* voltage injection
ac dec 40 10 1e10
let va = v(BUFOUT)
let vb = v(VMID)

* current injection
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 40 10 1e10
let tv = -ac1.va/ac1.vb
let ti = (1 + i(VINJ))/(-i(VINJ))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=10
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg
.endc
.end
