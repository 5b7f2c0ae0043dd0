* =============================================================================
* control_block.inc   Control path of the top level, without the core
* =============================================================================
* The blocks and wire loads of hamvari_top up to VCP, VCN and VBN, under the
* same instance and net names, so that nodeset.inc serves an instance XTOP.
* VCP and VCN drive only the cascode gates, so their DC state is the top
* level's.

.subckt hamvari_control D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3
+ ICONST VDD VSS

XREF  ICONST VBN VBC VREF VDD VSS hamvari_ref
XOTA  VREF VMID VMID VBN VDD VSS hamvari_ota
XDACB D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 VBN VBC PG
+ DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VMID VCP VCN VDD VSS hamvari_dac_bias
XDAC  PG DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VCP VCN VMID VDD VSS hamvari_dac

XCW_VBN  VBN  VSS cparasitic c=40f
XCW_VBC  VBC  VSS cparasitic c=25f
XCW_VREF VREF VSS cparasitic c=15f
XCW_VMID VMID VSS cparasitic c=25f
XCW_VCP  VCP  VSS cparasitic c=30f
XCW_VCN  VCN  VSS cparasitic c=30f

.ends hamvari_control
