# =============================================================================
# corners.tcl   Worst slack of each corner in the final metrics
# =============================================================================

# The stock metrics hold the worst slack over both corners only.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -corner $corner -min]
}
