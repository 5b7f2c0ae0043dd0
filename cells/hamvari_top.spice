* =============================================================================
* hamvari_top.spice   Hamvari macro, blocks wired together
* =============================================================================
* Included by the benches as the level above the leaf cells.  The buffer
* runs in unity gain, so VMID follows VREF.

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
XCASC IN OUT D1C D2C G VCP VCN VBN VDD VSS hamvari_cascode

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
