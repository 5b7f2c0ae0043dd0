Hamvari saturation margins at codes 0 and 31
* =============================================================================
* headroom.sp   Saturation margins of the cascodes and DAC units
* =============================================================================
* Margins are VDS less the model's VDS,sat, in mV.  Unit U00 of the DAC
* carries bit 0, so it sits on VCP at code 31 and on VCN at code 0, the
* highest node in each case.  The TC cases load the centre trim at its
* ends on top of the extreme codes.  Run it with --schematic: the DAC's units
* have their schematic names only there, and the margins are DC, which an
* extraction of capacitance leaves unchanged.

.include cells/hamvari_top.spice
.include benches/source_load.inc
.include benches/fixture.inc
.param iconst=10u
.include benches/pins_dc.inc
.include benches/nodeset.inc
.param d0=0 d1=0 d2=0 d3=0 d4=0 ts0=0 ts1=0 ts2=0 ts3=1 tc0=0 tc1=0 tc2=0 tc3=1
IIN   vtia IN dc 40u

.control
set num_threads=1
option method=gear reltol=1e-4

* code 0
op
let mc1 = 1000*(@n.xtop.xcasc.xmc1.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc1.nsg13_lv_nmos[vdss])
let mc2 = 1000*(@n.xtop.xcasc.xmc2.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc2.nsg13_lv_nmos[vdss])
let dac = 1000*(abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vds]) - abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vdss]))
let m1 = 1000*v(xtop.d1c)
let m2 = 1000*v(xtop.d2c)
let vin = v(IN)
echo "mc1_margin_c0_mv = $&mc1"
echo "mc2_margin_c0_mv = $&mc2"
echo "dac_margin_c0_mv = $&dac"
echo "vds_m1_c0_mv = $&m1"
echo "vds_m2_c0_mv = $&m2"
echo "vin_c0 = $&vin"

* code 0 with TC = 0
alterparam tc3 = 0
reset
op
let mc1 = 1000*(@n.xtop.xcasc.xmc1.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc1.nsg13_lv_nmos[vdss])
let mc2 = 1000*(@n.xtop.xcasc.xmc2.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc2.nsg13_lv_nmos[vdss])
let dac = 1000*(abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vds]) - abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vdss]))
let m1 = 1000*v(xtop.d1c)
let m2 = 1000*v(xtop.d2c)
let vin = v(IN)
echo "mc1_margin_c0tc_mv = $&mc1"
echo "mc2_margin_c0tc_mv = $&mc2"
echo "dac_margin_c0tc_mv = $&dac"
echo "vds_m1_c0tc_mv = $&m1"
echo "vds_m2_c0tc_mv = $&m2"
echo "vin_c0tc = $&vin"

* code 31
alterparam tc3 = 1
alterparam d0 = 1
alterparam d1 = 1
alterparam d2 = 1
alterparam d3 = 1
alterparam d4 = 1
reset
op
let mc1 = 1000*(@n.xtop.xcasc.xmc1.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc1.nsg13_lv_nmos[vdss])
let mc2 = 1000*(@n.xtop.xcasc.xmc2.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc2.nsg13_lv_nmos[vdss])
let dac = 1000*(abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vds]) - abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vdss]))
let m1 = 1000*v(xtop.d1c)
let m2 = 1000*v(xtop.d2c)
let vin = v(IN)
echo "mc1_margin_c31_mv = $&mc1"
echo "mc2_margin_c31_mv = $&mc2"
echo "dac_margin_c31_mv = $&dac"
echo "vds_m1_c31_mv = $&m1"
echo "vds_m2_c31_mv = $&m2"
echo "vin_c31 = $&vin"

* code 31 with TC = 15
alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 1
reset
op
let mc1 = 1000*(@n.xtop.xcasc.xmc1.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc1.nsg13_lv_nmos[vdss])
let mc2 = 1000*(@n.xtop.xcasc.xmc2.nsg13_lv_nmos[vds] - @n.xtop.xcasc.xmc2.nsg13_lv_nmos[vdss])
let dac = 1000*(abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vds]) - abs(@n.xtop.xdac.xmu00.nsg13_lv_pmos[vdss]))
let m1 = 1000*v(xtop.d1c)
let m2 = 1000*v(xtop.d2c)
let vin = v(IN)
echo "mc1_margin_c31tc_mv = $&mc1"
echo "mc2_margin_c31tc_mv = $&mc2"
echo "dac_margin_c31tc_mv = $&dac"
echo "vds_m1_c31tc_mv = $&m1"
echo "vds_m2_c31tc_mv = $&m2"
echo "vin_c31tc = $&vin"
.endc
.end
