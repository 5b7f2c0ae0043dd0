* =============================================================================
* fixture.inc   Hamvari macro instance
* =============================================================================
* Included after source_load.inc, which holds the source and the load.

XTOP IN OUT D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 ICONST VDD 0 hamvari_top
