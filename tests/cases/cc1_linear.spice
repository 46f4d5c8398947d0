* ============================================================================
* cc1_linear.spice  CC1 stand-in with no depletion region
* ============================================================================

.subckt cc1 G B VSS
C1 G B 1p
.ends cc1
