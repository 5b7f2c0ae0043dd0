* =============================================================================
* hamvari_top.spice   Hamvari macro, blocks wired together
* =============================================================================
* Included by the benches as the level above the leaf cells.  The buffer
* runs in unity gain, so VMID follows VREF.

* isolated p-wells of MC1 and MC2
* The layout extraction has no isolbox device, so the wells of the drawn
* cascodes are instanced here at their drawn size, on D1 and D2 and on the
* deep n-well nodes that hamvari_cascode feeds from VDD.
.subckt hamvari_wells D1 D2 DNW1 DNW2 VSS
XIW1 D1 DNW1 VSS isolbox w=16.47u l=5.9u
XIW2 D2 DNW2 VSS isolbox w=16.47u l=5.9u
.ends hamvari_wells

.subckt hamvari_top IN OUT D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3
+ ICONST VDD VSS

* bias and midpoint
XREF  ICONST VBN VBC VREF VDD VSS hamvari_ref
XOTA  VREF VMID VMID VBN VDD VSS hamvari_ota

* control DAC, bias chain and drawn unit array
XDACB D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 VBN VBC PG
+ DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VMID VCP VCN VDD VSS hamvari_dac_bias
XDAC  PG DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VCP VCN VMID VDD VSS hamvari_dac

* gain core
XQUAD G D1C D2C VSS hamvari_quad
XCASC IN OUT D1C D2C G VCP VCN VBN DNW1 DNW2 VDD VSS hamvari_cascode

XWELL D1C D2C DNW1 DNW2 VSS hamvari_wells

* wire loads of the long nets between blocks
XCW_VBN  VBN  VSS cparasitic c=40f
XCW_VBC  VBC  VSS cparasitic c=25f
XCW_VREF VREF VSS cparasitic c=15f
XCW_VMID VMID VSS cparasitic c=25f
XCW_VCP  VCP  VSS cparasitic c=30f
XCW_VCN  VCN  VSS cparasitic c=30f
XCW_G    G    VSS cparasitic c=10f
XCW_D1   D1C  VSS cparasitic c=8f
XCW_D2   D2C  VSS cparasitic c=8f

.ends hamvari_top
