* =============================================================================
* pins_dc.inc   Static supply and pin levels of the Hamvari benches
* =============================================================================
* Levels come from .params d0..d4, ts0..ts3 and tc0..tc3 (0 or 1), and each
* pin is driven through 1 kOhm.

VDD   VDD  0 'vdd'

VPD0  pd0  0 'd0*vdd'
VPD1  pd1  0 'd1*vdd'
VPD2  pd2  0 'd2*vdd'
VPD3  pd3  0 'd3*vdd'
VPD4  pd4  0 'd4*vdd'
VPS0  ps0  0 'ts0*vdd'
VPS1  ps1  0 'ts1*vdd'
VPS2  ps2  0 'ts2*vdd'
VPS3  ps3  0 'ts3*vdd'
VPC0  pc0  0 'tc0*vdd'
VPC1  pc1  0 'tc1*vdd'
VPC2  pc2  0 'tc2*vdd'
VPC3  pc3  0 'tc3*vdd'
RPD0  pd0  D0  1k
RPD1  pd1  D1  1k
RPD2  pd2  D2  1k
RPD3  pd3  D3  1k
RPD4  pd4  D4  1k
RPS0  ps0  TS0 1k
RPS1  ps1  TS1 1k
RPS2  ps2  TS2 1k
RPS3  ps3  TS3 1k
RPC0  pc0  TC0 1k
RPC1  pc1  TC1 1k
RPC2  pc2  TC2 1k
RPC3  pc3  TC3 1k
