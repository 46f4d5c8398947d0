loop: bench that includes a file by its path from the project root
* ============================================================================
* loop_root_include.spice  Include by a path from the project root
* ============================================================================

.include benches/convergence.spice
.include "benches/convergence.spice"
.control
set num_threads = 1
.endc
.end
