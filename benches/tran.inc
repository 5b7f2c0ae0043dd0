* =============================================================================
* tran.inc   Supply ramp, control registers and code steps
* =============================================================================
* The supply ramps from zero at code 16 with no signal.  The deck's
* operating point is at full supply with powered=1, and at zero supply
* with powered=0, where the transient starts.  Start-up is read on
* every self-biased loop: the beta multiplier (the PTAT sink of the level
* shift, a copy of VBN), the VREF loop and the VMID buffer.  After the
* start-up window the codes 0, 16 and 31 are applied through the pins with
* a 5 MHz tone of 10% of the input bias on.  benches/tran.py runs it and
* benches/tran_post.py turns the waveforms into figures.

.param tramp='ramp_us*1u'
.param tsig='tramp+25u'
.param t16='tsig+3u'
.param t31='tsig+6u'
.param edge=100p

* supply and input
VDD   VDD  0    dc 'powered*vdd' pwl(0 0 'tramp' 'vdd')
IINB  vtia IN   dc 'powered*40u' pwl(0 0 'tramp' 40u)
IINS  vtia IN   dc 0 sin(0 4u 5meg 'tsig')

* -----------------------------------------------------------------------------
* Control registers in the loop
* -----------------------------------------------------------------------------
* hamvari_ctrl runs in Icarus through d_cosim, with its 100 MHz clock kept
* digital, because an analog clock with real edges multiplies the run's
* time points several times.  Reset is asserted from time zero, so the
* pins sit at code 16, TS = 8 and TC = 8 through the ramp.  After reset the
* trims are loaded at mid-scale, then the codes 0, 16 and 31, each on the
* clock edge at tsig, t16 and t31.
.param trelease='tramp+1u'
.param ttrim='tramp+2u'

VCLK  clkctl 0 0
ACLK  clkctl clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] duty_cycle=0.5 init_phase=180

* register inputs
VRST   prst   0 pwl(0 0 'trelease' 0 'trelease+edge' 'vdd')
VGHIGH pghigh 0 pwl(0 0 't16-5n' 0 't16-5n+edge' 'vdd')
VGLOW  pglow  0 pwl(0 0 't31-5n' 0 't31-5n+edge' 'vdd')
VGLOAD pgload 0 pwl(0 0 'tsig-5n' 0 'tsig-5n+edge' 'vdd' 'tsig+5n' 'vdd' 'tsig+5n+edge' 0
+                    't16-5n' 0 't16-5n+edge' 'vdd' 't16+5n' 'vdd' 't16+5n+edge' 0
+                    't31-5n' 0 't31-5n+edge' 'vdd' 't31+5n' 'vdd' 't31+5n+edge' 0)
VTLOAD ptload 0 pwl(0 0 'ttrim-5n' 0 'ttrim-5n+edge' 'vdd' 'ttrim+5n' 'vdd' 'ttrim+5n+edge' 0)
VTMSB  ptmsb  0 'vdd'
VLOW   plow   0 0
AIN [prst pghigh pglow pglow pglow pglow pgload plow plow ptmsb plow plow plow ptmsb plow plow plow ptload]
+   [rst_n gain4 gain3 gain2 gain1 gain0 gain_load gain_up gain_down
+    slope3 slope2 slope1 slope0 centre3 centre2 centre1 centre0 trim_load] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

ACTRL [clk rst_n gain4 gain3 gain2 gain1 gain0 gain_load gain_up gain_down
+      slope3 slope2 slope1 slope0 centre3 centre2 centre1 centre0 trim_load]
+     [d4 d3 d2 d1 d0 ts3 ts2 ts1 ts0 tc3 tc2 tc1 tc0] hamvari_ctrl
.model hamvari_ctrl d_cosim simulation="ivlng" sim_args=["hamvari_ctrl_cosim.vvp"] delay=200p

* output drivers at the supply with the pins' own edges; an unknown bit
* drives half the supply, which tran_post.py rejects after the ramp
AOUT [d4 d3 d2 d1 d0 ts3 ts2 ts1 ts0 tc3 tc2 tc1 tc0]
+    [pd4 pd3 pd2 pd1 pd0 ps3 ps2 ps1 ps0 pc3 pc2 pc1 pc0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={edge} t_fall={edge}

* pins through 1 kOhm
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
