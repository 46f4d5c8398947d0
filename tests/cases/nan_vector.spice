Deck that writes a vector that is not a number
* ============================================================================
* nan_vector.spice  Raw file holding a NaN vector
* ============================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
op
let huge = v(a) * 1e308 * 10
let undefined = huge - huge
write nan_vector.raw undefined
.endc
.end
