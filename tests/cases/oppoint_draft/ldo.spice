* Test copy of a draft of the regulator, not the design
* ============================================================================
* ldo.spice  Draft regulator for the oppoint tests
* ============================================================================

.subckt ldo VDD VSS VREF VOUT VSENSE
xea VDD VSS VREF FB A S RST VOUT ea
xpass VOUT S VDD VSS pass_array
XRC1 S n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1
xcc1 n1 A VSS cc1
XRC2 S n2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=0.8
xscdm n2 VOUT RST VSS scdm
xscdm1 n2 VOUT RST VSS scdm
xscdm2 n2 VOUT RST VSS scdm
xscdm3 n2 VOUT RST VSS scdm
xc1 VOUT VSS cout
xc2 VOUT VSS cout
xc3 VOUT VSS cout
xc4 VOUT VSS cout
xc5 VOUT VSS cout
xc6 VOUT VSS cout
xc7 VOUT VSS cout
xc8 VOUT VSS cout
xc9 VOUT VSS cout
xc10 VOUT VSS cout
XRF1 VSENSE FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.5
XRF2 FB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=31.5
.ends
