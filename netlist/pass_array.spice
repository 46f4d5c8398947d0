* ============================================================================
* pass_array.spice  PMOS pass device of the capless LDO
* ============================================================================
*
* Written apart from the layout.  One sky130_fd_pr__pfet_01v8 of 864 fingers
* (72 per row, 12 rows), each W = 5 um and L = 0.35 um: 4320 um in all.  The
* n-well is tied to S.  VSS is the p+ substrate guard ring around the array.

.subckt pass_array D G S VSS
XM1 D G S S sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m=864
.ends
