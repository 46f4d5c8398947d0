* ============================================================================
* cout.spice  Output capacitor unit, nfet_01v8 MOSCAP
* ============================================================================

.subckt cout TOP VSS
XM1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=6 m=9
.ends cout
