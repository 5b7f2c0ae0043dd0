* =============================================================================
* source_load.inc   TIA source, ICONST source and slicer load
* =============================================================================
* The deck supplies VDD and IIN, the TIA's Norton current from vtia into
* IN.  The TIA's 20 kOhm and 50 fF return to vtia, held at 0.78 V near the
* nominal input voltage, because a return to ground would take the bias;
* IN receives IIN less (V(IN) - 0.78 V)/20 kOhm.

* TIA
VTIA    vtia   0    0.78
RTIA    IN     vtia 20k
CTIA    IN     vtia 50f

* ICONST, 10 uA with 1 MOhm and 100 fF; the deck sets iconst
IICON   0      ICONST 'iconst'
RICON   ICONST 0      1meg
CICON   ICONST 0      100f

* slicer load, Norton current through VIL
XRL     VDD    outl  0 rppd w=0.5u l=2.65u b=0
VIL     outl   OUT   0
XCL     OUT    0     cap_cmim w=5.77u l=5.77u
