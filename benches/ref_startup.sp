Hamvari reference alone from a supply ramp
* =============================================================================
* ref_startup.sp   Start-up of the beta multiplier and the VREF loop
* =============================================================================
* The short start-up bench of hamvari_ref: the supply ramps from zero with
* every node at zero, ICONST comes from outside as in the macro's tran
* bench, and the outputs carry capacitors in place of the gates that they
* drive in the macro.  benches/ref_startup_post.py reads how long VBN, VBC
* and VREF take to stay within 2% of the same deck's operating point.

.param iconst=10u
.param ramp_us=10
.param tramp='ramp_us*1u'

VDD    VDD    0  dc 'vdd' pwl(0 0 'tramp' 'vdd')
IICON  0      ICONST 'iconst'
RICON  ICONST 0      1meg
CICON  ICONST 0      100f

* loads in the macro, rounded up: VBN drives the gates of the buffer's
* tail, the level-shift sinks and the DAC bias chain, VBC the DAC bias
* chain, VREF the buffer's input; each with its wire estimate of the top
CVBN   VBN    0  200f
CVBC   VBC    0  100f
CVREF  VREF   0  50f

XREF   ICONST VBN VBC VREF VDD 0 hamvari_ref

.nodeset v(VREF)=0.63 v(VBN)=0.28 v(VBC)=0.28 v(xref.vds0)=0.33

.control
set num_threads=1
option method=gear reltol=1e-4
* the op plot takes its first saved vector as its scale
save v(VDD) v(VBN) v(VBC) v(VREF)

* references of the operating point at full supply
op
set filetype=binary
write ref_op.raw v(VBN) v(VBC) v(VREF)

* all nodes from zero, 30 us after the end of the longest ramp
tran 0.1n 40u 0 20n uic
write ref_tran.raw v(VBN) v(VBC) v(VREF)
.endc
.end
