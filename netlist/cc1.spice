* ============================================================================
* cc1.spice  CC1 pfet MOS capacitor
* ============================================================================

.subckt cc1 G B VSS
XM1 B G B B sky130_fd_pr__pfet_01v8 L=5.5 W=10 nf=1 m=8
.ends cc1
