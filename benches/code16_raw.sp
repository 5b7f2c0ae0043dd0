Hamvari untrimmed code-16 gain
* =============================================================================
* code16_raw.sp   Code-16 gain with both trims at mid-scale
* =============================================================================

.include cells/hamvari_top.spice
.include benches/source_load.inc
.include benches/fixture.inc
.param iconst=10u
.include benches/pins_dc.inc
.include benches/nodeset.inc
.param d0=0 d1=0 d2=0 d3=0 d4=1 ts0=0 ts1=0 ts2=0 ts3=1 tc0=0 tc1=0 tc2=0 tc3=1
IIN   vtia IN dc 40u ac 1

.control
set num_threads=1
option method=gear reltol=1e-4
op
let iout_dc = i(VIL)
let vin_dc = v(IN)
print iout_dc vin_dc
ac lin 1 1e6 1e6
let gain_db = db(i(VIL))
print gain_db
.endc
.end
