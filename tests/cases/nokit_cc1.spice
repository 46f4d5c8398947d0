* ============================================================================
* nokit_cc1.spice  CC1 netlist naming a device no kit has
* ============================================================================

.subckt cc1 G B VSS
XM1 B G B B nokit_pfet_01v8 L=5.5 W=10 nf=1 m=8
.ends cc1
