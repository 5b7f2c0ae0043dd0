* Hamvari mirror quad: mirror error and gate capacitance at equal VDS
* =============================================================================
* quad.sp   Mirror quad alone with forced drains
* =============================================================================
* The gate voltage is searched in two DC sweeps so that M1 carries 40 uA.

.param vgate=0.35 vdrain=0.33

VG    G   0 dc 'vgate' ac 1
VD1   D1  0 'vdrain'
VD2   D2  0 'vdrain'
XQ    G D1 D2 0 hamvari_quad

.control
set num_threads=1
option method=gear reltol=1e-4

* gate voltage for 40 uA in M1, coarse then fine
dc VG 0.05 0.80 0.002
meas dc vg_coarse when i(VD1)=-40u
let low = vg_coarse - 0.004
let high = vg_coarse + 0.004
dc VG $&low $&high 0.00005
meas dc vg_fine when i(VD1)=-40u
set vg_fine = $&vg_fine
alterparam vgate = $vg_fine
reset

* mirror error at equal VDS
op
let id1_ua = -1e6*i(VD1)
let id2_ua = -1e6*i(VD2)
let mirror_error_pct = 100*(i(VD2)/i(VD1) - 1)
let vg_mv = 1000*v(G)
print vg_mv id1_ua id2_ua mirror_error_pct

* gate capacitance at 10 MHz, drains held
ac lin 1 10meg 10meg
let gate_cap_ff = 1e15*imag(-i(VG))/(2*pi*10e6)
print gate_cap_ff
.endc
.end
