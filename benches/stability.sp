Hamvari midpoint buffer loop gain, loop broken at the buffer output
* =============================================================================
* stability.sp   Phase margin of the VMID buffer loop
* =============================================================================
* The blocks are wired as in hamvari_top, except that a zero-volt source
* and a zero-amp source sit between the buffer output and the VMID net.
* Two ac runs inject a voltage and then a current there, and Middlebrook's
* double-injection formula gives the loop gain with its real load.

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
XCASC IN OUT D1C D2C G VCP VCN VBN VDD 0 hamvari_cascode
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

.control
set num_threads=1
option method=gear reltol=1e-4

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
