pass_leakage: leakage of one pass finger against its length, ff_hot
* ============================================================================
* pass_leakage.spice  Leakage of one pass finger at four lengths, ff_hot
* ============================================================================

* Run with the kit's spinit copied to .spiceinit in the run folder. The
* gate sits on the source, VOUT at 1.2 V and the supply at 1.95 V.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

Vs s 0 dc 1.95
Vd d 0 dc 1.2
Vg g 0 dc 1.95

XL35 d g s s sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1
XL25 d g s s sky130_fd_pr__pfet_01v8 L=0.25 W=5 nf=1
XL18 d g s s sky130_fd_pr__pfet_01v8 L=0.18 W=5 nf=1
XL15 d g s s sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1

.control
set num_threads = 1
op
print @m.xl35.msky130_fd_pr__pfet_01v8[id] @m.xl25.msky130_fd_pr__pfet_01v8[id]
print @m.xl18.msky130_fd_pr__pfet_01v8[id] @m.xl15.msky130_fd_pr__pfet_01v8[id]
.endc
.end
