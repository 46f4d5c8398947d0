* ============================================================================
* oppoint_no_dc.spice  Netlist part whose operating point has no solution
* ============================================================================

* Placed beside a regulator netlist, this puts a node at the top level of the
* op deck that has no DC solution: the source pushes more current into node
* nodc the higher it rises. Stepping is cut short, so the op fails instead of
* settling where ngspice clips the exponential.
.option gminsteps=0 srcsteps=0 itl1=5 noopiter
R1 nodc 0 1k
B1 nodc 0 I = -1e-3 * exp(40 * v(nodc))
