* Test copy of a draft of the error amplifier, not the design
* ============================================================================
* ea.spice  Draft error amplifier for the oppoint tests
* ============================================================================

.subckt ea VDD VSS VREF FB A S RST VOUT
* bias core
XMB1 bn bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XMB2 bp bn nr VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=4
XRB nr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20
XMB3 bp bp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 m=1
XMB4 bn bp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 m=1
* start-up
XMS1 z VSS s1 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 m=1
XMS4 s1 VSS s2 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 m=1
XMS5 s2 VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 m=1
XMS2 z bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XMS3 bp z VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
* first stage
XM1 A FB T VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=1
XM2 O1 VREF T VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=1
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1
XM4 O1 O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1
XM5 T bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.6 nf=1 m=1
* second stage
XM6 D7 O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1
XM7 D7 D7 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XM8 S D7 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XML VOUT bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=20
XM9 S A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1
* adaptive tail
XMA1 ad S VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m=5
XMA2 ad ad VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2
XMA3 T ad VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
* regulation detector, reset
XMD1 nd A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1
XMD2 nd bn VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=2 nf=1 m=1
XMD5 nd z VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMD3 RST nd VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XMD4 RST nd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
