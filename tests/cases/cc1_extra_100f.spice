* ============================================================================
* cc1_extra_100f.spice  CC1 schematic with 100 fF more from G to B
* ============================================================================

.subckt cc1 G B VSS
XM1 B G B B sky130_fd_pr__pfet_01v8 L=5.5 W=10 nf=1 m=8
Cextra G B 100f
.ends cc1
