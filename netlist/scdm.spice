* ============================================================================
* scdm.spice  Serial-compensated depletion-mode MOS capacitor
* ============================================================================

.subckt scdm P N VSS
XM1 P X P P sky130_fd_pr__pfet_01v8 L=8 W=10 nf=1 m=8
XM2 N X N N sky130_fd_pr__pfet_01v8 L=8 W=10 nf=1 m=8

* gate resistor
XR1  X   R1  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR2  R1  R2  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR3  R2  R3  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR4  R3  R4  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR5  R4  R5  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR6  R5  R6  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR7  R6  R7  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR8  R7  R8  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR9  R8  R9  VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR10 R9  R10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR11 R10 R11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR12 R11 R12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
XR13 R12 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20.9 mult=1
.ends scdm
