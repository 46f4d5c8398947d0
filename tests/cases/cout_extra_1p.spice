* ============================================================================
* cout_extra_1p.spice  Output capacitor unit with 1 pF more on TOP
* ============================================================================

.subckt cout TOP VSS
XM1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=6 m=9
Cextra TOP VSS 1p
.ends cout
