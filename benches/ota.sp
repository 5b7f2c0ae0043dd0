Hamvari midpoint buffer offset in unity gain
* =============================================================================
* ota.sp   Systematic offset of the midpoint buffer
* =============================================================================
* OUT carries its load in hamvari_top: the DAC's two 11-segment rppd
* strings, whose far ends sit near the midpoint, and 25 fF of VMID wiring.

VDD   VDD  0  'vdd'

* reference input
VREF  INP  0  0.63

* bias diode, 1 uA
IBN   VDD    VBN  1u
XMB   VBN    VBN  0  0  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer in unity gain
XOTA  INP OUT OUT VBN VDD 0 hamvari_ota

* DAC string load
VEND  far  0  0.63
XRP0  OUT   rp1   0  rppd w=1u l=5u b=0
XRP1  rp1   rp2   0  rppd w=1u l=5u b=0
XRP2  rp2   rp3   0  rppd w=1u l=5u b=0
XRP3  rp3   rp4   0  rppd w=1u l=5u b=0
XRP4  rp4   rp5   0  rppd w=1u l=5u b=0
XRP5  rp5   rp6   0  rppd w=1u l=5u b=0
XRP6  rp6   rp7   0  rppd w=1u l=5u b=0
XRP7  rp7   rp8   0  rppd w=1u l=5u b=0
XRP8  rp8   rp9   0  rppd w=1u l=5u b=0
XRP9  rp9   rp10  0  rppd w=1u l=5u b=0
XRP10 rp10  far   0  rppd w=1u l=5u b=0
XRN0  OUT   rn1   0  rppd w=1u l=5u b=0
XRN1  rn1   rn2   0  rppd w=1u l=5u b=0
XRN2  rn2   rn3   0  rppd w=1u l=5u b=0
XRN3  rn3   rn4   0  rppd w=1u l=5u b=0
XRN4  rn4   rn5   0  rppd w=1u l=5u b=0
XRN5  rn5   rn6   0  rppd w=1u l=5u b=0
XRN6  rn6   rn7   0  rppd w=1u l=5u b=0
XRN7  rn7   rn8   0  rppd w=1u l=5u b=0
XRN8  rn8   rn9   0  rppd w=1u l=5u b=0
XRN9  rn9   rn10  0  rppd w=1u l=5u b=0
XRN10 rn10  far   0  rppd w=1u l=5u b=0

* VMID wire load
XCL   OUT  0  cap_cmim w=4.03u l=4.03u

.control
set num_threads=1
option method=gear reltol=1e-4

op
let offset_mv = 1000*(v(OUT) - v(INP))
print offset_mv
.endc
.end
