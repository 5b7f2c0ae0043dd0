* =============================================================================
* hamvari_ref.spice   Beta-multiplier reference and bias outputs
* =============================================================================

.subckt hamvari_ref ICONST VBN VBC VREF VDD VSS

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------
* The 1x side is a stack of two diodes and the 8x side has 8x cascodes on the
* same gate, so both bottom devices see the same VDS.  The lv NMOS has a DIBL
* slope near 1/V even at L = 1 um, and a plain diode leaves 0.5 V of VDS
* difference, which adds a supply-dependent term to UT ln(8).

* 1x side
XMCORE1    NGATE  NGATE  VSS    VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ weak inversion at 1 uA
XMCASC1    NCASC  NCASC  NGATE  VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ same as XMCORE1

* 8x side
XMCORE2_1  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ K = 8 units of XMCORE1
XMCORE2_2  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_3  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_4  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_5  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_6  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_7  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCORE2_8  MID2   NGATE  RTOP   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_1  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 8x, lifts MID2 by UT ln(8)
XMCASC2_2  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_3  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_4  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_5  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_6  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_7  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCASC2_8  PGATE  NCASC  MID2   VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS mirror, 0.5 uA a unit
XMMIR1_1   NCASC  PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit PMOS, low CLM at L = 2 um
XMMIR1_2   NCASC  PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIR2_1   PGATE  PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIR2_2   PGATE  PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PTAT resistor, 50 unit segments
* 50 segments give Ip = 1.00 uA at 27 C (VS of the 8x side is 62 mV).
XRP1       RTOP    PTAT1   VSS  rppd w=1u l=5u b=0
XRP2       PTAT1   PTAT2   VSS  rppd w=1u l=5u b=0
XRP3       PTAT2   PTAT3   VSS  rppd w=1u l=5u b=0
XRP4       PTAT3   PTAT4   VSS  rppd w=1u l=5u b=0
XRP5       PTAT4   PTAT5   VSS  rppd w=1u l=5u b=0
XRP6       PTAT5   PTAT6   VSS  rppd w=1u l=5u b=0
XRP7       PTAT6   PTAT7   VSS  rppd w=1u l=5u b=0
XRP8       PTAT7   PTAT8   VSS  rppd w=1u l=5u b=0
XRP9       PTAT8   PTAT9   VSS  rppd w=1u l=5u b=0
XRP10      PTAT9   PTAT10  VSS  rppd w=1u l=5u b=0
XRP11      PTAT10  PTAT11  VSS  rppd w=1u l=5u b=0
XRP12      PTAT11  PTAT12  VSS  rppd w=1u l=5u b=0
XRP13      PTAT12  PTAT13  VSS  rppd w=1u l=5u b=0
XRP14      PTAT13  PTAT14  VSS  rppd w=1u l=5u b=0
XRP15      PTAT14  PTAT15  VSS  rppd w=1u l=5u b=0
XRP16      PTAT15  PTAT16  VSS  rppd w=1u l=5u b=0
XRP17      PTAT16  PTAT17  VSS  rppd w=1u l=5u b=0
XRP18      PTAT17  PTAT18  VSS  rppd w=1u l=5u b=0
XRP19      PTAT18  PTAT19  VSS  rppd w=1u l=5u b=0
XRP20      PTAT19  PTAT20  VSS  rppd w=1u l=5u b=0
XRP21      PTAT20  PTAT21  VSS  rppd w=1u l=5u b=0
XRP22      PTAT21  PTAT22  VSS  rppd w=1u l=5u b=0
XRP23      PTAT22  PTAT23  VSS  rppd w=1u l=5u b=0
XRP24      PTAT23  PTAT24  VSS  rppd w=1u l=5u b=0
XRP25      PTAT24  PTAT25  VSS  rppd w=1u l=5u b=0
XRP26      PTAT25  PTAT26  VSS  rppd w=1u l=5u b=0
XRP27      PTAT26  PTAT27  VSS  rppd w=1u l=5u b=0
XRP28      PTAT27  PTAT28  VSS  rppd w=1u l=5u b=0
XRP29      PTAT28  PTAT29  VSS  rppd w=1u l=5u b=0
XRP30      PTAT29  PTAT30  VSS  rppd w=1u l=5u b=0
XRP31      PTAT30  PTAT31  VSS  rppd w=1u l=5u b=0
XRP32      PTAT31  PTAT32  VSS  rppd w=1u l=5u b=0
XRP33      PTAT32  PTAT33  VSS  rppd w=1u l=5u b=0
XRP34      PTAT33  PTAT34  VSS  rppd w=1u l=5u b=0
XRP35      PTAT34  PTAT35  VSS  rppd w=1u l=5u b=0
XRP36      PTAT35  PTAT36  VSS  rppd w=1u l=5u b=0
XRP37      PTAT36  PTAT37  VSS  rppd w=1u l=5u b=0
XRP38      PTAT37  PTAT38  VSS  rppd w=1u l=5u b=0
XRP39      PTAT38  PTAT39  VSS  rppd w=1u l=5u b=0
XRP40      PTAT39  PTAT40  VSS  rppd w=1u l=5u b=0
XRP41      PTAT40  PTAT41  VSS  rppd w=1u l=5u b=0
XRP42      PTAT41  PTAT42  VSS  rppd w=1u l=5u b=0
XRP43      PTAT42  PTAT43  VSS  rppd w=1u l=5u b=0
XRP44      PTAT43  PTAT44  VSS  rppd w=1u l=5u b=0
XRP45      PTAT44  PTAT45  VSS  rppd w=1u l=5u b=0
XRP46      PTAT45  PTAT46  VSS  rppd w=1u l=5u b=0
XRP47      PTAT46  PTAT47  VSS  rppd w=1u l=5u b=0
XRP48      PTAT47  PTAT48  VSS  rppd w=1u l=5u b=0
XRP49      PTAT48  PTAT49  VSS  rppd w=1u l=5u b=0
XRP50      PTAT49  VSS     VSS  rppd w=1u l=5u b=0

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* START is held high by a pull-up of 20 to 90 nA and is pulled low by a copy
* of XMCORE1 once the core conducts.  While high, XMKICK draws current from
* PGATE into the 1x stack.  Without it the core stays off at ss -40 C.

XMPULL1    PULL1  VSS    VDD    VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 120 um stack, 20 to 90 nA
XMPULL2    PULL2  VSS    PULL1  VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPULL3    PULL3  VSS    PULL2  VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPULL4    PULL4  VSS    PULL3  VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPULL5    PULL5  VSS    PULL4  VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPULL6    START  VSS    PULL5  VDD   sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSENSE    START  NGATE  VSS    VSS   sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ copy of XMCORE1, sinks about Ip
XMKICK     PGATE  START  NCASC  VSS   sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long, so off-state leakage is pA

* -----------------------------------------------------------------------------
* VBN output
* -----------------------------------------------------------------------------

XMPBN1     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 units, 4 uA at 27 C
XMPBN2     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN3     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN4     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN5     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN6     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN7     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBN8     VBN    PGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDBN1     VBN    VBN    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 unit sinks as the diode
XMDBN2     VBN    VBN    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBN3     VBN    VBN    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBN4     VBN    VBN    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* VBC output
* -----------------------------------------------------------------------------
* One segment joins the pin to the gate net, so ICONST and VBC stay separate
* nets.  No DC current flows in it.

XRPIN      ICONST VBC    VSS  rppd w=1u l=5u b=0
XMDBC1     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 unit sinks, Ic = ICONST / 10
XMDBC2     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC3     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC4     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC5     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC6     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC7     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC8     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC9     ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBC10    ICONST VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* Constant current into the replica
* -----------------------------------------------------------------------------
* The sink that sets VDS0 is a two-by-two stack of the VBC unit, so that
* its mismatch to the 10-unit diode moves VDS0 by about 5 mV rather than 10.
* The sink is cascoded from VREF, so its VDS stays near 0.3 V instead of
* following VDD through CGATE.  That loop has a false state with VREF at zero
* (seen at ss -40 C).  XMRKICK pulls CGATE down until VREF turns XMRSENSE on,
* and XMRPULL is a 1/32 copy of a mirror unit, so it draws 13 to 30 nA.

XMCSINKA1  CSINK  VBC    CSA    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 x 2 stack of the VBC unit, 1 uA at 4x area
XMCSINKA2  CSA    VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCSINKB1  CSINK  VBC    CSB    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCSINKB2  CSB    VBC    VSS    VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCCASC    CGATE  VREF   CSINK  VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets CSINK 0.29 to 0.34 V
XMCDIODE1  CGATE  CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit PMOS, 0.5 uA each
XMCDIODE2  CGATE  CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT1    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 units, 5 uA into the replica
XMCOUT2    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT3    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT4    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT5    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT6    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT7    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT8    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT9    VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCOUT10   VREF   CGATE  VDD    VDD   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VREF start-up
XMRPULL    RSTART PGATE  VDD    VDD   sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ W/L 1/32 of a unit PMOS
XMRSENSE   RSTART VREF   VSS    VSS   sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, trips well below VREF
XMRKICK    CGATE  RSTART VSS    VSS   sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, leaks under 5 nA when off

* -----------------------------------------------------------------------------
* Cascode replica and VDS0
* -----------------------------------------------------------------------------
* A direct Newton operating point at 105 C can land on a false solution with
* the isolbox p-well near -6 V.  Benches must use .option noopiter or a
* nodeset on VDS0.

XMREPLICA  VREF   VREF   VDS0   VDS0  sg13_lv_nmos w=6.25u l=0.2u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u  $ MC1's 0.8 uA/um at 5 uA
XIREPLICA  VDS0   VDD    VSS  isolbox w=14u l=6u

* PTAT share, 3 half units
XMPDS1     VDS0   PGATE  VDD    VDD   sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half unit, 0.25 uA at 27 C
XMPDS2     VDS0   PGATE  VDD    VDD   sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPDS3     VDS0   PGATE  VDD    VDD   sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VDS0 resistor, 43 unit segments
* The replica current rises 8% from -40 to 105 C through the output
* conductance of the VBC copies, so the PTAT share here is small.  VDS0 is
* about 0.32, 0.34 and 0.36 V at -40, 27 and 105 C: M1 at code 31 is
* lowest when cold, and MC1 at code 0 has no room to spare when hot.
XRV1       VDS0    DROP1   VSS  rppd w=1u l=5u b=0
XRV2       DROP1   DROP2   VSS  rppd w=1u l=5u b=0
XRV3       DROP2   DROP3   VSS  rppd w=1u l=5u b=0
XRV4       DROP3   DROP4   VSS  rppd w=1u l=5u b=0
XRV5       DROP4   DROP5   VSS  rppd w=1u l=5u b=0
XRV6       DROP5   DROP6   VSS  rppd w=1u l=5u b=0
XRV7       DROP6   DROP7   VSS  rppd w=1u l=5u b=0
XRV8       DROP7   DROP8   VSS  rppd w=1u l=5u b=0
XRV9       DROP8   DROP9   VSS  rppd w=1u l=5u b=0
XRV10      DROP9   DROP10  VSS  rppd w=1u l=5u b=0
XRV11      DROP10  DROP11  VSS  rppd w=1u l=5u b=0
XRV12      DROP11  DROP12  VSS  rppd w=1u l=5u b=0
XRV13      DROP12  DROP13  VSS  rppd w=1u l=5u b=0
XRV14      DROP13  DROP14  VSS  rppd w=1u l=5u b=0
XRV15      DROP14  DROP15  VSS  rppd w=1u l=5u b=0
XRV16      DROP15  DROP16  VSS  rppd w=1u l=5u b=0
XRV17      DROP16  DROP17  VSS  rppd w=1u l=5u b=0
XRV18      DROP17  DROP18  VSS  rppd w=1u l=5u b=0
XRV19      DROP18  DROP19  VSS  rppd w=1u l=5u b=0
XRV20      DROP19  DROP20  VSS  rppd w=1u l=5u b=0
XRV21      DROP20  DROP21  VSS  rppd w=1u l=5u b=0
XRV22      DROP21  DROP22  VSS  rppd w=1u l=5u b=0
XRV23      DROP22  DROP23  VSS  rppd w=1u l=5u b=0
XRV24      DROP23  DROP24  VSS  rppd w=1u l=5u b=0
XRV25      DROP24  DROP25  VSS  rppd w=1u l=5u b=0
XRV26      DROP25  DROP26  VSS  rppd w=1u l=5u b=0
XRV27      DROP26  DROP27  VSS  rppd w=1u l=5u b=0
XRV28      DROP27  DROP28  VSS  rppd w=1u l=5u b=0
XRV29      DROP28  DROP29  VSS  rppd w=1u l=5u b=0
XRV30      DROP29  DROP30  VSS  rppd w=1u l=5u b=0
XRV31      DROP30  DROP31  VSS  rppd w=1u l=5u b=0
XRV32      DROP31  DROP32  VSS  rppd w=1u l=5u b=0
XRV33      DROP32  DROP33  VSS  rppd w=1u l=5u b=0
XRV34      DROP33  DROP34  VSS  rppd w=1u l=5u b=0
XRV35      DROP34  DROP35  VSS  rppd w=1u l=5u b=0
XRV36      DROP35  DROP36  VSS  rppd w=1u l=5u b=0
XRV37      DROP36  DROP37  VSS  rppd w=1u l=5u b=0
XRV38      DROP37  DROP38  VSS  rppd w=1u l=5u b=0
XRV39      DROP38  DROP39  VSS  rppd w=1u l=5u b=0
XRV40      DROP39  DROP40  VSS  rppd w=1u l=5u b=0
XRV41      DROP40  DROP41  VSS  rppd w=1u l=5u b=0
XRV42      DROP41  DROP42  VSS  rppd w=1u l=5u b=0
XRV43      DROP42  VSS     VSS  rppd w=1u l=5u b=0

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

XCW_VBN    VBN    VSS  cparasitic c=20f
XCW_VBC    VBC    VSS  cparasitic c=20f
XCW_VREF   VREF   VSS  cparasitic c=10f
XCW_PGATE  PGATE  VSS  cparasitic c=20f
XCW_NGATE  NGATE  VSS  cparasitic c=10f
XCW_NCASC  NCASC  VSS  cparasitic c=10f
XCW_VDS0   VDS0   VSS  cparasitic c=10f

.ends hamvari_ref
