* =============================================================================
* nodeset.inc   Starting point of the Hamvari operating point
* =============================================================================
* Values of a typical operating point at code 16.  They are only a start
* for Newton, but without them the isolated wells of the cascodes and the
* replica can settle several volts below ground at 105 C, and every code
* of a sweep needs gmin stepping.

.nodeset v(IN)=0.77 v(xtop.g)=0.41 v(xtop.d1c)=0.32 v(xtop.d2c)=0.36
.nodeset v(xtop.vmid)=0.63 v(xtop.vcp)=0.63 v(xtop.vcn)=0.63 v(xtop.vref)=0.63
.nodeset v(xtop.vbn)=0.28 v(xtop.vbc)=0.28 v(xtop.xref.vds0)=0.33
.nodeset v(xtop.xref.ngate)=0.18 v(xtop.xref.ncasc)=0.38 v(xtop.xref.mid2)=0.25
.nodeset v(xtop.xref.rtop)=0.06 v(xtop.xota.tail)=0.41 v(xtop.xdacb.cga)=0.63
.nodeset v(xtop.xdacb.snb)=0.24
.nodeset v(xtop.xref.pgate)='vdd-0.39' v(xtop.pg)='vdd-0.275'
.nodeset v(xtop.xdacb.gp)='vdd-0.274' v(xtop.xdacb.gc)='vdd-0.275'
.nodeset v(xtop.xdacb.gb)='vdd-0.35' v(xtop.xota.mirror)='vdd-0.41'

* The start-up pull-up stack of the reference (six 20 um PMOS in series,
* tens of nA) with START held low by the running core (values of tt at
* 27 C).  Without them Newton gave up on the trim decks and went through
* gmin stepping: 1980 iterations against 252 on one at ff.
.nodeset v(xtop.xref.pull1)='vdd-0.075' v(xtop.xref.pull2)='vdd-0.157' v(xtop.xref.pull3)='vdd-0.248'
.nodeset v(xtop.xref.pull4)='vdd-0.355' v(xtop.xref.pull5)='vdd-0.494'

* The deep n-wells of the cascodes sit at VDD through their feeds' 58 to
* 88 kOhm and nothing else; without a guess there the operating point took
* 529 Newton iterations at tt where it takes 35 with one.  The value is a
* number, not 'vdd', so that the decks without the core (control_block.inc)
* ignore it with a warning rather than failing on it.
.nodeset v(xtop.dnw1)=1.2 v(xtop.dnw2)=1.2
