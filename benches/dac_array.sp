Hamvari DAC unit array, codes 0, 16 and 31 into the resistor pair
* =============================================================================
* dac_array.sp   Mid-scale integral error of the DAC unit array
* =============================================================================
* A bit is 1 when DTk is high: its P switch (gate DBk, then low) steers the
* bit's units to VCP. Without the bias cell's 16-unit sinks, every unit's
* current flows into RP or RN, so code 0 lifts VCN about 0.46 V above VMID.

* code bits
.param code=0
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16)'

* supply, bias and midpoint
VDD   VDD  0    'vdd'
VSS   VSS  0    0
XMD   PG   PG   VDD  VDD  sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
IREF  PG   0    1u
VMID  VMID 0    0.63

* code pins
VT0   DT0  0    'b0*vdd'
VT1   DT1  0    'b1*vdd'
VT2   DT2  0    'b2*vdd'
VT3   DT3  0    'b3*vdd'
VT4   DT4  0    'b4*vdd'
VB0   DB0  0    '(1-b0)*vdd'
VB1   DB1  0    '(1-b1)*vdd'
VB2   DB2  0    '(1-b2)*vdd'
VB3   DB3  0    '(1-b3)*vdd'
VB4   DB4  0    '(1-b4)*vdd'

XDAC  PG DT0 DT1 DT2 DT3 DT4 DB0 DB1 DB2 DB3 DB4 VCP VCN VMID VDD VSS hamvari_dac

.control
set num_threads=1
option method=gear reltol=1e-4

* codes 0, 16 and 31
* Each op leaves a new plot, so the results are kept in variables.
alterparam code=0
reset
op
let vc = 500*(v(VCP) - v(VCN))
set vc00 = "$&vc"
alterparam code=16
reset
op
let vc = 500*(v(VCP) - v(VCN))
set vc16 = "$&vc"
alterparam code=31
reset
op
let vc = 500*(v(VCP) - v(VCN))
set vc31 = "$&vc"

* distance of code 16 from the line through the end codes
let vc_code00_mv = $vc00
let vc_code16_mv = $vc16
let vc_code31_mv = $vc31
let lsb_mv = (vc_code31_mv - vc_code00_mv)/31
let inl_code16_lsb = (vc_code16_mv - vc_code00_mv)/lsb_mv - 16
print vc_code00_mv vc_code16_mv vc_code31_mv inl_code16_lsb
.endc
.end
