Deck with an unknown subcircuit
* ============================================================================
* syntax_error.spice  Deck that ngspice cannot read
* ============================================================================

V1 a 0 dc 1
R1 a 0 1k
X1 a b nokit_cell

.control
set num_threads=1
op
write syntax_error.raw
.endc
.end
