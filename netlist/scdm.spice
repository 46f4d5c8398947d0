* ============================================================================
* scdm.spice  SCDM stack with its wells joined on X
* ============================================================================

.subckt scdm P N RST VSS
XM1 X P X X sky130_fd_pr__pfet_01v8 L=8 W=20 nf=1 m=8
XM2 X N X X sky130_fd_pr__pfet_01v8 L=8 W=6.25 nf=1 m=8

* hold and reset of X
XM3 X VSS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
XM4 X RST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
.ends scdm
