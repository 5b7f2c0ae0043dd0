Hamvari whole circuit from a supply ramp, then codes 0, 16 and 31
* =============================================================================
* tran.sp   Start-up and code steps of the whole macro
* =============================================================================
* The supply ramps from zero at code 16 with no signal.  Start-up is read on
* every self-biased loop: the beta multiplier (the PTAT sink of the level
* shift, a copy of VBN), the VREF loop and the VMID buffer.  After the
* start-up window the codes 0, 16 and 31 are applied through the pins with
* a 5 MHz tone of 10% of the input bias on.  benches/tran_post.py turns the
* waveforms into figures.

.include cells/hamvari_top.spice
.include benches/source_load.inc
.include benches/fixture.inc
.param iconst=10u
.include benches/nodeset.inc

.param ramp_us=10
.param tramp='ramp_us*1u'
.param tsig='tramp+25u'
.param t16='tsig+3u'
.param t31='tsig+6u'
.param edge=100p

* supply and input
VDD   VDD  0    dc 'vdd' pwl(0 0 'tramp' 'vdd')
IINB  vtia IN   dc 40u pwl(0 0 'tramp' 40u)
IINS  vtia IN   dc 0 sin(0 4u 5meg 'tsig')

* pins at code 16, TS = TC = 8, then codes 0, 16 and 31
VPD0  pd0  0 pwl(0 0 't31' 0 't31+edge' 'vdd')
VPD1  pd1  0 pwl(0 0 't31' 0 't31+edge' 'vdd')
VPD2  pd2  0 pwl(0 0 't31' 0 't31+edge' 'vdd')
VPD3  pd3  0 pwl(0 0 't31' 0 't31+edge' 'vdd')
VPD4  pd4  0 pwl(0 0 'tramp' 'vdd' 'tsig' 'vdd' 'tsig+edge' 0 't16' 0 't16+edge' 'vdd')
VPS3  ps3  0 pwl(0 0 'tramp' 'vdd')
VPC3  pc3  0 pwl(0 0 'tramp' 'vdd')
RPD0  pd0  D0  1k
RPD1  pd1  D1  1k
RPD2  pd2  D2  1k
RPD3  pd3  D3  1k
RPD4  pd4  D4  1k
RPS0  0    TS0 1k
RPS1  0    TS1 1k
RPS2  0    TS2 1k
RPS3  ps3  TS3 1k
RPC0  0    TC0 1k
RPC1  0    TC1 1k
RPC2  0    TC2 1k
RPC3  pc3  TC3 1k

.control
set num_threads=1
option method=gear reltol=1e-4
save @n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids] vil#branch xtop.vref xtop.vmid

* references of the operating point at full supply
op
set filetype=binary
write op.raw @n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids] v(xtop.vref) v(xtop.vmid)

* all nodes from zero; the first step is 0.1 ns, because a 2 ns first step
* stopped with a time step too small at ff 105 C with wcs passives
tran 0.1n 45u 0 2n uic
write tran.raw @n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids] vil#branch v(xtop.vref) v(xtop.vmid)
.endc
.end
