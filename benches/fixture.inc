* =============================================================================
* fixture.inc   Hamvari source, load and macro instance
* =============================================================================
* The deck supplies VDD, IIN (the TIA's current into IN) and the pin
* drivers.  The TIA's 20 kOhm return goes to a node held at the
* nominal input voltage, because a return to ground would take the bias.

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

XTOP IN OUT D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 ICONST VDD 0 hamvari_top
