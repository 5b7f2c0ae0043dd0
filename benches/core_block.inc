* =============================================================================
* core_block.inc   Gain core of the top level, without the control path
* =============================================================================
* The quad, the cascodes, their wells and wire loads as in hamvari_top.  G, D1C and
* D2C are ports, so that the admittance deck can hold them.

.subckt hamvari_core IN OUT G D1C D2C VCP VCN VBN VDD VSS

XQUAD G D1C D2C VSS hamvari_quad
XCASC IN OUT D1C D2C G VCP VCN VBN DNW1 DNW2 VDD VSS hamvari_cascode
XWELL D1C D2C DNW1 DNW2 VSS hamvari_wells

XCW_G    G    VSS cparasitic c=10f
XCW_D1   D1C  VSS cparasitic c=8f
XCW_D2   D2C  VSS cparasitic c=8f

.ends hamvari_core
